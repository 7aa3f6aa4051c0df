Error budget
============

B1 has the highest pole of the filter, 2.053 times the edge, and its highest
qp, 1.13, so every error that moves a section's pole is largest there. This
document measures each such error on B1 alone, with a copy of B1 that lacks
that one term, and relates it to the group delay, step overshoot and edge of
the whole filter. The allowances are those of the error budget in the Brivel
architecture (section Budgets). Every figure comes from ngspice on the
schematic netlists with their estimated wire loads, since no block is drawn
yet.

Running the budget
------------------

You make every figure of this document with::

   make budget

The target runs the benches b1_terms, gd40 and step at tt, ss_hot and
ff_cold through ``signoff sim``, two ngspice runs at a time, and then
``scripts/budget.py`` prints the tables below. It takes about 2.5 minutes.
Set ``BUDGET_CORNERS`` to run other corners, which must include tt, the
reference. When gd40 or step misses its row, the tables are still printed and
the target fails.

Each run leaves its folder under ``build/budget/spec/BENCH/CORNER/``. The
b1_terms folder holds every deck that the bench wrote, with its log and its
response files, so you can rerun one copy by hand with ``ngspice -b``, or read
fp and qp from one response with ``python3 scripts/response.py FILE``.

The bench builds its copies from the netlist that signoff hands it. New
capacitor sizes, amplifier widths and switch sizes, and later an extracted
B1, therefore reach every copy without an edit. The bench finds its way by
names: brivel_bq1 with one brivel_amp and one brivel_sk, four brivel_cbank
instances in brivel_sk with their bottom plates at X or vss, switches that are
kit MOSFETs gated by range0 to range2, and one brivel_bq1 in the top cell
brivel. When one of these changes, the bench stops with an error that names
it.

The tables in this document are the output of ``make budget`` at commit
bd71d1e.

How B1 is measured
------------------

B1 alone is driven by an ideal differential current at X, and its R1 ends on
the next section's amplifier, as in the bq1 bench (``benches/b1_budget.inc``
holds that setup for the copies). fp is where B1's current transfer, taken
against its value at 1 kHz, crosses -90 degrees, and qp is the gain there over
the 1 kHz gain. Because fp is read from the phase, a phase lag of the
amplifier moves fp even where it leaves the poles alone.

The bench measures B1 at these points, at each corner:

- code 0 and code 7, each at vc = 1.2, 1.4 and 1.6 V and at vdd (points
  c0_v12 to c7_vdd),
- the 40 MHz setting of the corner (point set40), whose code and vc come from
  the trim search of gd40, run on the whole filter.

For each point and term the bench prints the term's effect as
``POINT_TERM_fp_pct``, which is 100 (fp of B1 / fp of the copy - 1), and as
``POINT_TERM_qp_pct`` for qp. A switch copy runs only at the codes where it
differs from B1, so the ron copies need a closed switch and the open copies an
open one.

The terms
---------

.. list-table::
   :header-rows: 1
   :widths: 12 48 40

   * - Term
     - Copy of B1 that lacks it
     - Figure of the term itself
   * - phase
     - The amplifier keeps its X, so the network still sees its input
       resistance. Its Z outputs are held at va, a second amplifier without
       input gives Z its output admittance and DC current, and F sources carry
       the amplifier's 1 kHz current gain into Z.
     - ``phase_deg``, the lag of the amplifier's current gain at the point's
       fp, from the amplifier alone with X driven by a current and Z held at
       va
   * - rin
     - The network's X, the bottom plates of C1, is held at va, and F sources
       carry its current into the amplifier's X, where the section input
       still arrives.
     - ``rin_ohm``, the real part of the X impedance at fp
   * - rin_next
     - R1 ends on a node held at va, and F sources carry its current into the
       next section's X.
     - the next amplifier's input, the same as ``rin_ohm``
   * - cout
     - Minus Cout at each Z, with Cout from the amplifier alone at the point's
       fp.
     - ``cout_ff``, and ``cout_c2_pct`` against one half's C2 at that code,
       measured on a C2 bank alone at 1 MHz
   * - gout
     - Minus Rout at each Z. It ends on a copy of va, where Z sits, so that it
       carries almost no DC current.
     - ``rout_kohm``
   * - ron_c1, ron_c2
     - Every closed switch of the C1 banks (X side) or of the C2 banks (ground
       side) is a 1 mohm resistor.
     - none
   * - open_a, open_z
     - Every open switch of the C1 banks (load on A) or of the C2 banks (load
       on Z) is taken out with its unit.
     - none
   * - match
     - One half's C1 bank, or its C2 bank, is 1% larger.
     - ``sigma_c1_pct`` and ``sigma_c2_pct``, the kit's MIM mismatch of one
       bank (sw_mm_cmim over the square root of one unit's area, over the
       square root of the number of units switched in)

The amplifier's figures are differential and per side. The matching term is a
one-sigma spread, not a shift. The bench takes the sensitivity of fp and qp to
each bank from the 1% copies and treats the four banks (C1 and C2 of both
halves) as independent, so ``match_fp_pct`` is the square root of the sum of
the four squared products of sensitivity and sigma.

Budget against measurement
--------------------------

The capacitors are fitted on the whole filter at the tt 40 MHz setting (code
2, vc = 1.573 V), so whatever a term does there is absorbed by the fit. The
error that a term leaves elsewhere is its change from that setting, which
``budget.py`` prints as (1 + effect here) / (1 + effect at the tt 40 MHz
setting) - 1. A switch copy that matches B1 at a code counts as no effect, so
the 1.5% of fp that the closed C1 switches take at the tt 40 MHz setting
returns at code 0. B1's whole error is its fp over the whole filter's edge,
and its qp, against the same setting.

The table below sets the measured figures against the budget. The last column
is the change that B1's own term makes in the whole filter, from the AC runs
of b1_terms. Every figure comes from the schematic, from the bench and at the
corner that the table names, and "top" means code 0 at vc = vdd.

.. list-table::
   :header-rows: 1
   :widths: 20 14 36 30

   * - Item
     - Allowance
     - Measured (b1_terms unless named)
     - In the whole filter
   * - fp of each section against the others
     - within 3%
     - B1's fp over the edge moves by -1.54% (ss_hot) and +3.13% (ff_cold)
       at the 40 MHz setting, and by -9.21%, -7.63% and -10.03% at the top at
       tt, ss_hot and ff_cold
     - group delay and edge, below
   * - B1's qp
     - within 8%
     - -1.07% (ss_hot) and -3.63% (ff_cold) at the 40 MHz setting, and
       -5.72%, -2.13% and -9.36% at the top at tt, ss_hot and ff_cold
     - step overshoot and group delay, below
   * - B2's and B3's qp
     - within 5%
     - not measured by these benches
     -
   * - Excess phase at B1's highest pole
     - at most 10 degrees
     - 19.0 degrees at fp = 237.3 MHz, ff_cold top (12.9 degrees at ss_hot
       top)
     - +1.44 points of step overshoot at ff_cold top, +1.89 points of group
       delay deviation at the ff_cold 40 MHz setting
   * - Rin and the Rin C1 zero, drift over the range
     - absorbed by the fit
     - B1's own X raises qp by 12.75% at ss_hot top and the next X lowers it
       by 4.41%, against the tt 40 MHz setting
     - +0.72 and +1.22 points of step overshoot at ss_hot top
   * - Cout
     - under 10% of C2
     - 12.2% at code 0 (98.8 fF, ff_cold), 11.1% at ss_hot and 11.6% at tt,
       and 2.6% to 2.9% at code 7
     - -0.94% of edge and +0.12 points of overshoot at ff_cold top
   * - Capacitor matching
     - under 0.3%
     - 0.0225% one sigma for a C2 bank at code 0, which spreads fp by at most
       0.0063% at every corner
     - not run on the filter, and held by the edge_sigma row
   * - Closed switches
     - no pole moved by more than 1% (about 10 ohm in B1)
     - closed C1 switches move fp by -4.14% and qp by +2.77%, closed C2
       switches by +0.53% and -1.51%, at ff_cold code 7, vc = vdd
     - +0.39 points of group delay deviation at the ff_cold 40 MHz setting
       (code 4)
   * - Open switches
     - top of the range at least 55 MHz at ss_hot, code 0 (Design review
       of the Brivel plan, finding G4)
     - open C1 units lower fp by 4.73% and qp by 4.24%, open C2 units by
       1.47% and 2.58%, at ss_hot top
     - -0.85% and -0.52% of edge at ss_hot top, which is 57.6 MHz
   * - Group delay deviation, 40 MHz setting
     - 5%, against the specification's 10%
     - 1.32% (tt), 2.41% (ss_hot), 3.72% (ff_cold), from gd40
     -
   * - Step overshoot at vc = vdd
     - 5%, against the specification's 10%
     - 2.42% (tt), 1.52% (ss_hot), 3.09% (ff_cold), from step
     -
   * - Edge at the top of the range
     - at least 52 MHz at ss_hot
     - 57.6 MHz at ss_hot
     -

Three allowances are exceeded (the excess phase, Cout and the closed C1
switches), and at the top of the range B1's fp and qp leave their 3% and 8%.
The group delay and overshoot rows still hold, because the fit absorbs most of
each term at the 40 MHz setting, and because the phase lag and the input
resistance move qp in opposite directions.

Largest term at the top of the range
------------------------------------

At ff_cold the amplifier's phase lag is the largest term at the top of the
range. B1's pole sits at 237 MHz there, where the current gain lags by 19.0
degrees, and against the tt 40 MHz setting the lag moves B1's fp by -26.04%
and its qp by +21.79%.

At ss_hot the largest term is B1's own input impedance (rin). At code 0 C1 is
small, so the Rin C1 zero takes 25% of B1's qp where it takes 34% at the tt 40
MHz setting, and B1's qp is 12.75% higher than the fit expects. The phase lag
comes next there, with -9.56% of fp and +4.89% of qp.

In the whole filter the order differs. B1's phase lag adds 1.03 to 1.44
points of step overshoot at the top of the range, but the next section's input
resistance at the end of B1's R1 adds 1.22 to 1.82 points, because it lowers
B1's fp and raises its qp together.

B1 alone
--------

The table below gives B1's fp and qp at every point, with the whole filter's
edge at the same code and vc, and the amplifier's own figures at B1's fp
(bench b1_terms, schematic).

=======  ======  ====  =====  ======  =====  ========  =======  =========  =======  =======  ===========  =========  ============  ============
corner   point   code  vc_v   fp_mhz  qp     edge_mhz  fp_edge  phase_deg  rin_ohm  cout_ff  cout_c2_pct  rout_kohm  sigma_c1_pct  sigma_c2_pct
=======  ======  ====  =====  ======  =====  ========  =======  =========  =======  =======  ===========  =========  ============  ============
tt       c0_v12  0     1.200  73.3    1.011  27.5      2.661    6.5        115.4    106.7    11.6         14.4       0.0145        0.0225
tt       c0_v14  0     1.400  124.0   1.060  52.7      2.353    11.0       115.3    106.7    11.6         14.2       0.0145        0.0225
tt       c0_v16  0     1.600  156.0   1.048  69.7      2.237    13.9       115.2    106.7    11.6         14.1       0.0145        0.0225
tt       c0_vdd  0     1.800  177.5   1.031  80.9      2.195    15.8       115.2    106.6    11.6         14.0       0.0145        0.0225
tt       c7_v12  7     1.200  21.9    1.168  7.6       2.889    1.9        115.4    106.8    2.7          14.4       0.0068        0.0106
tt       c7_v14  7     1.400  39.9    1.168  14.9      2.678    3.6        115.4    106.8    2.7          14.4       0.0068        0.0106
tt       c7_v16  7     1.600  52.7    1.100  20.2      2.609    4.7        115.4    106.8    2.7          14.4       0.0068        0.0106
tt       c7_vdd  7     1.800  62.1    1.043  23.9      2.599    5.5        115.4    106.8    2.7          14.4       0.0068        0.0106
tt       set40   2     1.573  96.8    1.094  40.1      2.418    8.6        115.3    106.7    6.0          14.3       0.0102        0.0159
ss_hot   c0_v12  0     1.200  61.1    1.031  23.2      2.632    6.1        130.5    115.6    11.1         13.5       0.0145        0.0225
ss_hot   c0_v14  0     1.400  95.8    1.082  40.1      2.387    9.6        130.5    115.6    11.1         13.4       0.0145        0.0225
ss_hot   c0_v16  0     1.600  118.9   1.077  52.5      2.265    11.9       130.4    115.5    11.1         13.3       0.0145        0.0225
ss_hot   c0_vdd  0     1.710  128.6   1.070  57.6      2.233    12.9       130.4    115.5    11.1         13.3       0.0145        0.0225
ss_hot   set40   0     1.397  95.3    1.082  40.0      2.380    9.6        130.5    115.6    11.1         13.4       0.0145        0.0225
ss_hot   c7_v12  7     1.200  18.0    1.193  6.3       2.850    1.8        130.6    115.6    2.6          13.5       0.0068        0.0106
ss_hot   c7_v14  7     1.400  29.9    1.206  11.2      2.669    3.0        130.6    115.6    2.6          13.5       0.0068        0.0106
ss_hot   c7_v16  7     1.600  38.6    1.151  14.9      2.596    3.9        130.6    115.6    2.6          13.5       0.0068        0.0106
ss_hot   c7_vdd  7     1.710  42.5    1.121  16.5      2.580    4.3        130.6    115.6    2.6          13.5       0.0068        0.0106
ff_cold  c0_v12  0     1.200  84.6    0.983  31.5      2.685    6.8        105.0    98.9     12.2         14.3       0.0145        0.0225
ff_cold  c0_v14  0     1.400  158.3   1.039  68.4      2.313    12.7       104.9    98.9     12.2         14.1       0.0145        0.0225
ff_cold  c0_v16  0     1.600  201.4   1.021  91.3      2.206    16.2       104.8    98.8     12.2         13.9       0.0145        0.0225
ff_cold  c0_vdd  0     1.890  237.3   0.991  109.1     2.175    19.0       104.7    98.8     12.2         13.7       0.0145        0.0225
ff_cold  c7_v12  7     1.200  25.6    1.134  8.8       2.928    2.1        105.0    99.0     2.9          14.4       0.0068        0.0106
ff_cold  c7_v14  7     1.400  52.8    1.133  19.7      2.672    4.3        105.0    99.0     2.9          14.4       0.0068        0.0106
ff_cold  c7_v16  7     1.600  71.1    1.054  27.2      2.610    5.7        105.0    99.0     2.9          14.3       0.0068        0.0106
ff_cold  c7_vdd  7     1.890  88.2    0.972  33.6      2.626    7.1        105.0    98.9     2.9          14.3       0.0068        0.0106
ff_cold  set40   4     1.623  100.0   1.054  40.1      2.493    8.1        105.0    98.9     4.3          14.3       0.0084        0.0130
=======  ======  ====  =====  ======  =====  ========  =======  =========  =======  =======  ===========  =========  ============  ============

The next two tables give each term's effect on B1's fp and on its qp at every
point, in percent, with the one-sigma spread of the matching term (bench
b1_terms, schematic). n/a marks a switch copy that equals B1 at that code.

=======  ======  ======  ======  ========  =====  ======  ======  ======  ======  ======  ===========
corner   point   phase   rin     rin_next  cout   gout    ron_c1  ron_c2  open_a  open_z  match_sigma
=======  ======  ======  ======  ========  =====  ======  ======  ======  ======  ======  ===========
tt       c0_v12  -14.28  -4.27   -5.98     -3.92  +8.29   n/a     n/a     -4.39   -1.86   0.0063
tt       c0_v14  -24.10  -7.60   -9.30     -3.37  +3.76   n/a     n/a     -4.62   -1.60   0.0056
tt       c0_v16  -30.31  -9.10   -12.43    -3.07  +2.54   n/a     n/a     -4.74   -1.53   0.0052
tt       c0_vdd  -34.58  -9.90   -14.91    -2.89  +2.14   n/a     n/a     -4.82   -1.44   0.0050
tt       c7_v12  -4.72   -5.19   -6.37     -1.17  +9.21   -1.40   +0.19   n/a     n/a     0.0039
tt       c7_v14  -9.06   -9.78   -10.52    -1.06  +4.47   -2.43   +0.35   n/a     n/a     0.0037
tt       c7_v16  -12.52  -12.01  -14.80    -1.01  +3.36   -3.06   +0.48   n/a     n/a     0.0035
tt       c7_vdd  -15.40  -13.14  -18.74    -0.97  +2.89   -3.50   +0.57   n/a     n/a     0.0034
tt       set40   -20.95  -10.43  -13.05    -1.94  +3.05   -1.48   +0.41   -2.17   -0.66   0.0045
ss_hot   c0_v12  -13.59  -4.64   -5.36     -3.82  +9.36   n/a     n/a     -4.43   -1.99   0.0063
ss_hot   c0_v14  -21.25  -7.58   -8.39     -3.38  +4.98   n/a     n/a     -4.54   -1.64   0.0058
ss_hot   c0_v16  -26.34  -9.11   -11.10    -3.13  +3.54   n/a     n/a     -4.68   -1.52   0.0055
ss_hot   c0_vdd  -28.51  -9.66   -12.49    -3.03  +3.15   n/a     n/a     -4.73   -1.47   0.0054
ss_hot   set40   -21.15  -7.55   -8.35     -3.39  +5.01   n/a     n/a     -4.54   -1.64   0.0058
ss_hot   c7_v12  -4.41   -5.41   -5.69     -1.13  +10.71  -1.39   +0.24   n/a     n/a     0.0039
ss_hot   c7_v14  -7.64   -9.41   -9.45     -1.04  +5.80   -2.21   +0.41   n/a     n/a     0.0037
ss_hot   c7_v16  -10.25  -11.58  -13.05    -0.99  +4.44   -2.73   +0.55   n/a     n/a     0.0036
ss_hot   c7_vdd  -11.51  -12.35  -14.92    -0.98  +4.05   -2.96   +0.61   n/a     n/a     0.0035
ff_cold  c0_v12  -14.89  -3.94   -7.51     -4.07  +8.18   n/a     n/a     -4.44   -1.88   0.0062
ff_cold  c0_v14  -27.57  -7.59   -10.60    -3.36  +3.07   n/a     n/a     -4.64   -1.56   0.0054
ff_cold  c0_v16  -34.98  -9.04   -13.97    -3.02  +2.11   n/a     n/a     -4.74   -1.40   0.0050
ff_cold  c0_vdd  -41.53  -9.90   -17.53    -2.77  +1.63   n/a     n/a     -4.84   -1.29   0.0046
ff_cold  c7_v12  -4.97   -4.80   -8.06     -1.23  +9.19   -1.40   +0.14   n/a     n/a     0.0039
ff_cold  c7_v14  -10.87  -10.22  -12.09    -1.09  +3.78   -2.70   +0.30   n/a     n/a     0.0036
ff_cold  c7_v16  -15.49  -12.47  -17.11    -1.02  +2.78   -3.47   +0.41   n/a     n/a     0.0034
ff_cold  c7_vdd  -20.72  -13.68  -23.74    -0.98  +2.29   -4.14   +0.53   n/a     n/a     0.0032
ff_cold  set40   -20.85  -11.92  -16.65    -1.41  +2.52   -2.61   +0.42   -1.05   -0.29   0.0038
=======  ======  ======  ======  ========  =====  ======  ======  ======  ======  ======  ===========

=======  ======  ======  ======  ========  =====  ======  ======  ======  ======  ======  ===========
corner   point   phase   rin     rin_next  cout   gout    ron_c1  ron_c2  open_a  open_z  match_sigma
=======  ======  ======  ======  ========  =====  ======  ======  ======  ======  ======  ===========
tt       c0_v12  +14.88  -10.93  +1.66     -6.05  -3.91   n/a     n/a     -5.20   -2.86   0.0099
tt       c0_v14  +26.00  -18.77  +5.05     -5.83  -2.77   n/a     n/a     -4.75   -2.77   0.0095
tt       c0_v16  +34.15  -23.49  +8.13     -5.15  -2.43   n/a     n/a     -4.16   -2.57   0.0084
tt       c0_vdd  +41.02  -26.51  +11.00    -4.62  -2.01   n/a     n/a     -3.75   -2.31   0.0075
tt       c7_v12  +5.34   -19.88  +4.73     -2.31  -9.30   +0.98   -0.58   n/a     n/a     0.0076
tt       c7_v14  +10.99  -35.53  +13.59    -2.34  -6.39   +1.43   -1.11   n/a     n/a     0.0076
tt       c7_v16  +16.29  -44.97  +22.78    -2.11  -5.06   +1.69   -1.47   n/a     n/a     0.0069
tt       c7_vdd  +21.36  -50.97  +32.39    -1.92  -4.41   +1.92   -1.71   n/a     n/a     0.0063
tt       set40   +25.99  -33.69  +14.28    -3.75  -3.77   +0.04   -1.24   -1.72   -1.27   0.0084
ss_hot   c0_v12  +14.10  -12.02  +2.04     -6.09  -5.72   n/a     n/a     -5.42   -3.17   0.0103
ss_hot   c0_v14  +22.65  -18.91  +5.19     -6.08  -3.81   n/a     n/a     -4.92   -2.94   0.0102
ss_hot   c0_v16  +29.10  -23.41  +7.98     -5.58  -3.26   n/a     n/a     -4.45   -2.70   0.0094
ss_hot   c0_vdd  +32.14  -25.24  +9.24     -5.32  -2.99   n/a     n/a     -4.24   -2.58   0.0089
ss_hot   set40   +22.54  -18.81  +5.15     -6.09  -3.82   n/a     n/a     -4.93   -2.94   0.0102
ss_hot   c7_v12  +5.17   -21.30  +5.22     -2.29  -11.73  +0.83   -0.77   n/a     n/a     0.0078
ss_hot   c7_v14  +9.31   -34.90  +12.85    -2.37  -8.56   +1.09   -1.33   n/a     n/a     0.0081
ss_hot   c7_v16  +13.14  -43.64  +20.48    -2.20  -6.92   +1.25   -1.73   n/a     n/a     0.0075
ss_hot   c7_vdd  +15.16  -47.14  +24.74    -2.10  -6.37   +1.33   -1.90   n/a     n/a     0.0073
ff_cold  c0_v12  +15.16  -10.08  +1.14     -5.93  -3.18   n/a     n/a     -5.12   -2.73   0.0092
ff_cold  c0_v14  +29.81  -18.84  +5.01     -5.53  -2.29   n/a     n/a     -4.48   -2.55   0.0086
ff_cold  c0_v16  +40.74  -23.81  +8.80     -4.68  -1.81   n/a     n/a     -3.81   -2.18   0.0073
ff_cold  c0_vdd  +53.44  -27.64  +13.63    -3.91  -1.50   n/a     n/a     -3.21   -1.82   0.0060
ff_cold  c7_v12  +5.51   -18.39  +4.11     -2.31  -7.98   +1.13   -0.44   n/a     n/a     0.0072
ff_cold  c7_v14  +13.28  -36.74  +14.89    -2.32  -5.23   +1.86   -0.93   n/a     n/a     0.0072
ff_cold  c7_v16  +20.77  -47.01  +26.38    -2.03  -4.08   +2.30   -1.24   n/a     n/a     0.0063
ff_cold  c7_vdd  +31.25  -54.89  +44.83    -1.74  -3.41   +2.77   -1.51   n/a     n/a     0.0053
ff_cold  set40   +27.84  -42.54  +22.53    -2.67  -3.42   +1.19   -1.25   -0.62   -0.54   0.0069
=======  ======  ======  ======  ========  =====  ======  ======  ======  ======  ======  ===========

Changes from the 40 MHz setting
-------------------------------

The table below gives each term's change from the tt 40 MHz setting at the
top of the range and at each corner's 40 MHz setting, in percent, with B1's
whole error in the last column (bench b1_terms, schematic). The rest column
is the part of the whole error that the product of the listed changes leaves.

=======  ======  ==  ======  ======  ========  =====  =====  ======  ======  ======  ======  ===========  ======  ========
corner   point   of  phase   rin     rin_next  cout   gout   ron_c1  ron_c2  open_a  open_z  match_sigma  rest    b1_total
=======  ======  ==  ======  ======  ========  =====  =====  ======  ======  ======  ======  ===========  ======  ========
tt       c0_vdd  fp  -17.24  +0.59   -2.14     -0.97  -0.88  +1.50   -0.41   -2.71   -0.79   0.0050       +16.37  -9.21
tt       c0_vdd  qp  +11.93  +10.83  -2.87     -0.90  +1.83  -0.04   +1.26   -2.06   -1.05   0.0075       -20.96  -5.72
tt       set40   fp  +0.00   +0.00   +0.00     +0.00  +0.00  +0.00   +0.00   +0.00   +0.00   0.0045       +0.00   +0.00
tt       set40   qp  +0.00   +0.00   +0.00     +0.00  +0.00  +0.00   +0.00   +0.00   +0.00   0.0084       +0.00   +0.00
ss_hot   c0_vdd  fp  -9.56   +0.86   +0.65     -1.12  +0.09  +1.50   -0.41   -2.62   -0.82   0.0054       +4.12   -7.63
ss_hot   c0_vdd  qp  +4.89   +12.75  -4.41     -1.63  +0.80  -0.04   +1.26   -2.56   -1.32   0.0089       -10.29  -2.13
ss_hot   set40   fp  -0.25   +3.22   +5.42     -1.48  +1.90  +1.50   -0.41   -2.42   -0.99   0.0058       -7.47   -1.54
ss_hot   set40   qp  -2.73   +22.44  -7.99     -2.43  -0.06  -0.04   +1.26   -3.26   -1.69   0.0102       -3.83   -1.07
ff_cold  c0_vdd  fp  -26.04  +0.59   -5.14     -0.85  -1.38  +1.50   -0.41   -2.73   -0.63   0.0046       +33.44  -10.03
ff_cold  c0_vdd  qp  +21.79  +9.13   -0.57     -0.16  +2.36  -0.04   +1.26   -1.51   -0.55   0.0060       -32.31  -9.36
ff_cold  set40   fp  +0.12   -1.66   -4.14     +0.54  -0.51  -1.14   +0.01   +1.15   +0.37   0.0038       +8.84   +3.13
ff_cold  set40   qp  +1.48   -13.33  +7.22     +1.12  +0.36  +1.15   -0.01   +1.12   +0.74   0.0069       -2.25   -3.63
=======  ======  ==  ======  ======  ========  =====  =====  ======  ======  ======  ======  ===========  ======  ========

Whole filter
------------

The first table gives the group delay deviation at the 40 MHz setting from
gd40 and from the AC runs of b1_terms, the step overshoot at vc = vdd from
step and from the AC runs, and the edge at the top of the range (schematic, at
each corner named).

=======  =======  =====  ============  =============  ==================  ================  ============
corner   code_40  vc_40  gd40_dev_pct  ac_gd_dev_pct  step_overshoot_pct  ac_overshoot_pct  top_edge_mhz
=======  =======  =====  ============  =============  ==================  ================  ============
tt       2        1.573  1.32          1.32           2.42                2.55              80.9
ss_hot   0        1.397  2.41          2.41           1.52                1.68              57.6
ff_cold  4        1.623  3.72          3.72           3.09                3.27              109.1
=======  =======  =====  ============  =============  ==================  ================  ============

The next two tables give the change that each of B1's terms makes in the
whole filter, with B1's copy in place of B1. Edge changes are in percent of
the edge, and overshoot and group delay changes in points of percent (bench
b1_terms, schematic).

=======  =============  =====  =====  ========  =====  =====  ======  ======  ======  ======
corner   change         phase  rin    rin_next  cout   gout   ron_c1  ron_c2  open_a  open_z
=======  =============  =====  =====  ========  =====  =====  ======  ======  ======  ======
tt       edge_pct       +5.92  -4.93  +6.92     -0.98  -1.25  n/a     n/a     -0.96   -0.52
tt       overshoot_pts  +1.27  +0.59  +1.55     +0.15  -0.33  n/a     n/a     +0.27   +0.07
ss_hot   edge_pct       +6.22  -3.89  +6.74     -0.95  -1.70  n/a     n/a     -0.85   -0.52
ss_hot   overshoot_pts  +1.03  +0.72  +1.22     +0.20  -0.42  n/a     n/a     +0.31   +0.10
ff_cold  edge_pct       +5.65  -5.86  +7.53     -0.94  -0.88  n/a     n/a     -1.04   -0.46
ff_cold  overshoot_pts  +1.44  +0.42  +1.82     +0.12  -0.24  n/a     n/a     +0.22   +0.06
=======  =============  =====  =====  ========  =====  =====  ======  ======  ======  ======

=======  ==========  =====  =====  ========  =====  =====  ======  ======  ======  ======
corner   change      phase  rin    rin_next  cout   gout   ron_c1  ron_c2  open_a  open_z
=======  ==========  =====  =====  ========  =====  =====  ======  ======  ======  ======
tt       edge_pct    +4.73  -3.49  +7.55     -0.45  -2.06  +0.27   -0.22   -0.22   -0.16
tt       gd_dev_pts  +0.80  +0.45  -0.09     +0.39  -0.84  +0.25   -0.02   +0.38   +0.13
ss_hot   edge_pct    +5.59  -2.06  +4.38     -0.87  -2.59  n/a     n/a     -0.71   -0.08
ss_hot   gd_dev_pts  -1.55  -1.31  -1.47     -0.52  +0.90  n/a     n/a     -0.66   -0.37
ff_cold  edge_pct    +4.02  -4.43  +9.12     -0.32  -1.63  +0.35   -0.18   -0.10   -0.07
ff_cold  gd_dev_pts  +1.89  +2.55  +3.07     +0.30  -0.76  +0.39   -0.02   +0.19   +0.06
=======  ==========  =====  =====  ========  =====  =====  ======  ======  ======  ======

Limits of the method
--------------------

Each copy lacks one term while every other term stays. The terms are large
and depend on each other (the phase lag raises qp more where qp is already
high), so their changes do not multiply into B1's whole error. The rest column
holds that part, and also the amplifier's gain, the triode devices and the Z
paths, which no copy takes out. For fp it also holds the move of the edge
itself, since every section has the same amplifier.

S1, B2 and B3 are not measured. The phase and Rin terms move them too, so the
3% rule between sections is read here only as B1's fp over the whole filter's
edge.

The overshoot of the AC runs is the small-signal step response to the step
bench's 0.625 ns rise, taken from a 0.5 MHz grid up to 2 GHz. It reads 0.13
to 0.18 points above the step bench, whose 200 mV step is not small, so this
document uses it only for the change that a term makes. The group delay
deviation of the AC runs agrees with gd40 to 0.01 points.

The phase copy carries the amplifier's gain at 1 kHz with Z held at va. The
cout and gout copies cancel the amplifier's differential output admittance at
each point's fp, measured with X driven by a current. A 1 mohm resistor in
place of a closed switch also drops that switch's own capacitance.

The matching term uses the kit's mismatch alone. The kit's global MIM spread
widens every unit by the same amount, which moves sections with different
unit sides by slightly different amounts, and only the corners' high and low
capacitance cover it.
