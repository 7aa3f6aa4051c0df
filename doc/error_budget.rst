Error budget
============

B1 has the highest pole of the filter, 2.053 times the edge, and its highest
qp, 1.13, so every error that moves a section's pole is largest there. This
document measures each such error on B1 alone, with a copy of B1 that lacks
that one term, and relates it to the group delay, step overshoot and edge of
the whole filter. The allowances are those of the error budget in the Brivel
architecture (section Budgets). Every figure in the tables below comes from
ngspice on the schematic netlists with their estimated wire loads, run before
B1 was drawn and before va was lowered to 0.28 V.

B1 is now drawn, and its schematic's base units are sized for the wiring of the
drawn B1 (C2's base units at 7.0 um, every C1 unit at 21.49 um), which the
schematic does not hold. The copies of B1 need its hierarchy, so ``make budget``
now runs on the schematics (``signoff sim --schematic``), and on them C2 at code
0 is 0.26 pF where the drawn B1 carries about 265 fF more on Z. Its output
capacitance then reads 28.6% of C2 at code 0 (tt), which says nothing about the
drawn B1. The tables below are therefore kept from the run before B1 was drawn,
and the budget of the drawn B1 is not measured.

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
response files. To rerun one copy by hand, run ``ngspice -b DECK`` in that
folder with ``SPICE_USERINIT_DIR`` set to ``build/budget/spice``. That folder
holds the start-up file that signoff writes, which sets ``ngbehavior=hsa`` for
the kit's models. Without it the same deck reads fp 1.4% higher at ff_cold,
code 7, vc = vdd. You read fp and qp from one response with
``python3 scripts/response.py FILE``, which also prints the -90 degree reading
when the phase reaches -90 degrees.

The bench builds its copies from the netlist that signoff hands it. New
capacitor sizes, amplifier widths and switch sizes therefore reach every copy
without an edit. The flat extracted B1 holds no amplifier instance to copy, so
the bench stops with an error when it is given one. The bench finds its way by
names: brivel_bq1 with one brivel_amp and one brivel_sk, four brivel_cbank
instances in brivel_sk with their bottom plates at X or vss, switches that are
kit MOSFETs gated by range0 to range2, one brivel_bq1 in the top cell
brivel, and the section whose inputs ip and in are B1's outputs, with one
brivel_amp on them. When one of these changes, the bench stops with an error
that names it.

The tables in this document are the output of ``make budget`` at commit
f4a0e90.

How B1 is measured
------------------

B1 alone is driven by an ideal differential current at X, and its R1 ends on
the amplifier of the section that B1 drives in the top cell (B2), as in the
bq1 bench. The bench writes that load from the netlist, so it follows B2's
amplifier when its sizing changes, and ``make test`` checks that the fixed
load of the bq1 bench is the same amplifier. ``benches/b1_budget.inc`` holds
the rest of the setup for the copies.

fp and qp are the natural frequency and the quality factor of the lowest
complex pole pair of B1's current transfer. Rational functions of order 2 to
8 are fitted to the response from 1 kHz to 1 GHz, taken against its 1 kHz
value, and the pair is read from the first two orders in turn that both fit
within 0.1% of the 1 kHz gain and agree on fp and qp within 0.1%. The fit
fails, and the bench stops, when no two orders agree, when no complex pair is
found, or when two orders in turn place a pole in the right half plane
inside the sweep, which is an unstable section.

The pole pair replaces the reading at -90 degrees, which the bq1 bench used
before as well, because that reading is not a property of B1's poles. B1's own X has 105 to
131 ohm (rin_ohm), so part of the input current passes through C1 and R1
straight to the output. At ff_cold, code 7, vc = vdd, that path carries 0.10
to 0.13 times the 1 kHz gain between 300 MHz and 1 GHz, and its zeros turn the
phase back near -90 degrees. B1's phase falls to -99.7 degrees there, so
the -90 degree reading gives 102.5 MHz and 0.602 where the pair is at 81.4 MHz
with qp 0.939. Without the amplifier's phase lag (the phase copy) the phase
turns back at -84.7 degrees at that point and at -89.3 degrees at the ff_cold
40 MHz setting, and without the next section's input resistance (the rin_next
copy) at -84.9 degrees, so these copies have no -90 degree reading below 1 GHz
at all. The phase copy is stable and further from instability than B1. At
ff_cold, code 7, vc = vdd its pair has qp 0.864 against B1's 0.939, and no fit
of its response places a pole in the right half plane. These figures come from
``scripts/response.py`` on the response files of the ff_cold run.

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
2, vc = 1.536 V), so whatever a term does there is absorbed by the fit. The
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
   * - fp of each section against the others, 40 MHz setting
     - within 3%
     - B1's fp over the edge moves by -0.63% (ss_hot) and -1.75% (ff_cold)
       at the 40 MHz setting, and by -7.61%, -4.46% and -10.73% at the top at
       tt, ss_hot and ff_cold
     - group delay and edge, below
   * - B1's qp, 40 MHz setting
     - within 8%
     - -0.53% (ss_hot) and -1.04% (ff_cold) at the 40 MHz setting, and
       -4.85%, -3.44% and -6.48% at the top at tt, ss_hot and ff_cold
     - step overshoot and group delay, below
   * - B2's and B3's qp
     - within 5%
     - not measured by these benches
     -
   * - Excess phase at B1's highest pole
     - at most 10 degrees
     - 19.3 degrees at fp = 252.2 MHz, ff_cold top (12.9 degrees at ss_hot
       top, 15.9 degrees at tt top), and 7.0 to 8.9 degrees at the 40 MHz
       settings
     - +1.53 points of step overshoot at ff_cold top, +2.07 points of group
       delay deviation at the ff_cold 40 MHz setting
   * - Rin and the Rin C1 zero, drift over the range
     - absorbed by the fit
     - B1's own X raises qp by 3.82% at ss_hot top and the next X lowers it
       by 1.40%, against the tt 40 MHz setting. At the ff_cold 40 MHz
       setting (code 5) B1's own X lowers fp by 6.52% and qp by 9.75%
     - +0.41 and +1.23 points of step overshoot at ss_hot top
   * - Cout
     - under 10% of C2
     - 11.2% at code 0 (86.7 fF, ff_cold), 10.1% at ss_hot and 10.5% at tt,
       and 2.4% to 2.6% at code 7
     - -1.34% of edge and +0.01 points of overshoot at ff_cold top
   * - Capacitor matching
     - under 0.3%
     - 0.0230% one sigma for a C2 bank at code 0, which spreads fp by at most
       0.0068% and qp by at most 0.0074% at every corner
     - not run on the filter, and held by the edge_sigma row
   * - Closed switches
     - no pole moved by more than 1% (about 10 ohm in B1)
     - closed C1 switches move fp by -3.19% and qp by +0.68% at ff_cold code
       7, vc = vdd, and fp by -2.61% at the ff_cold 40 MHz setting (code 5).
       Closed C2 switches move qp by at most 0.77% (ss_hot code 7, vc = vdd)
       and fp by at most 0.06%
     - +0.40 points of group delay deviation at the ff_cold 40 MHz setting
   * - Open switches
     - top of the range at least 55 MHz at ss_hot, code 0 (Design review
       of the Brivel plan, finding G4)
     - open C1 units lower fp by 4.22% and qp by 4.51%, open C2 units by
       1.50% and 1.91%, at ss_hot top
     - -1.01% and -0.67% of edge at ss_hot top, which is 60.8 MHz
   * - Group delay deviation, 40 MHz setting
     - 5%, against the specification's 10%
     - 0.50% (tt), 0.83% (ss_hot), 3.48% (ff_cold), from gd40
     -
   * - Step overshoot at vc = vdd
     - 5%, against the specification's 10%
     - 2.23% (tt), 1.47% (ss_hot), 2.94% (ff_cold), from step
     -
   * - Edge at the top of the range
     - at least 52 MHz at ss_hot
     - 60.8 MHz at ss_hot
     -

Three allowances are exceeded:

- the excess phase at B1's highest pole, 19.3 degrees at ff_cold top against
  10 (and 12.9 degrees at ss_hot top),
- Cout at code 0, 11.2% of C2 at ff_cold against 10% (10.5% at tt and 10.1%
  at ss_hot),
- the closed C1 switches, which move fp by up to 3.19% at code 7 (ff_cold,
  vc = vdd) against 1%.

The closed C2 switches, the capacitor matching and the open switches are
within their allowances. At the 40 MHz setting of every corner B1's fp and qp
stay within their 3% and 8%. At the top of the range B1's fp over the edge
leaves 3% at every corner (by up to 10.73% at ff_cold), while its qp stays
within 8%. The group delay and overshoot rows still hold with margin, because
the fit absorbs most of each term at the 40 MHz setting, and because the phase
lag and the input resistance move qp in opposite directions.

Largest term at the top of the range
------------------------------------

The amplifier's phase lag is the largest term at the top of the range at every
corner. At ff_cold B1's pole pair sits at 252 MHz, where the current gain lags
by 19.3 degrees, and against the tt 40 MHz setting the lag moves B1's fp by
-15.59% and its qp by +9.67%. The next section's input resistance (rin_next)
comes next there, with -7.71% of fp.

At ss_hot the pair sits at 135 MHz, where the lag is 12.9 degrees, and the lag
moves fp by -7.18% and qp by +4.28%. B1's own input resistance (rin) comes
next, with +3.82% of qp, because at code 0 C1 is small and the Rin C1 zero
takes less of B1's qp than at the tt 40 MHz setting.

The listed changes do not multiply into B1's whole error. The rest column of
the changes table holds +5.14% to +17.62% of fp at the top of the range, for
the reasons given under Limits of the method.

In the whole filter the order differs. B1's phase lag adds 0.96 to 1.53
points of step overshoot at the top of the range, and the next section's
input resistance at the end of B1's R1 adds 1.23 to 1.99 points, because it
lowers B1's fp and raises its qp together.

B1 alone
--------

The table below gives B1's fp and qp at every point, with the whole filter's
edge at the same code and vc, and the amplifier's own figures at B1's fp
(bench b1_terms, schematic).

=======  ======  ====  =====  ======  =====  ========  =======  =========  =======  =======  ===========  =========  ============  ============
corner   point   code  vc_v   fp_mhz  qp     edge_mhz  fp_edge  phase_deg  rin_ohm  cout_ff  cout_c2_pct  rout_kohm  sigma_c1_pct  sigma_c2_pct
=======  ======  ====  =====  ======  =====  ========  =======  =========  =======  =======  ===========  =========  ============  ============
tt       c0_v12  0     1.200  77.8    0.858  29.4      2.641    6.6        115.4    93.2     10.5         16.9       0.0143        0.0230
tt       c0_v14  0     1.400  131.7   0.907  56.0      2.351    11.2       115.3    93.2     10.5         16.7       0.0143        0.0230
tt       c0_v16  0     1.600  165.4   0.917  74.7      2.215    14.0       115.2    93.1     10.5         16.6       0.0143        0.0230
tt       c0_vdd  0     1.800  187.6   0.916  87.5      2.145    15.9       115.2    93.1     10.5         16.5       0.0143        0.0230
tt       c7_v12  7     1.200  21.6    0.978  8.1       2.675    1.8        115.4    93.2     2.5          17.0       0.0068        0.0108
tt       c7_v14  7     1.400  38.6    1.001  15.5      2.489    3.3        115.4    93.2     2.5          17.0       0.0068        0.0108
tt       c7_v16  7     1.600  50.0    0.984  20.9      2.393    4.3        115.4    93.2     2.5          17.0       0.0068        0.0108
tt       c7_vdd  7     1.800  58.0    0.967  24.8      2.341    4.9        115.4    93.2     2.5          17.0       0.0068        0.0108
tt       set40   2     1.536  93.0    0.962  40.0      2.322    7.9        115.3    93.2     5.5          16.9       0.0101        0.0163
ss_hot   c0_v12  0     1.200  64.3    0.873  24.3      2.642    6.2        130.5    100.5    10.1         16.0       0.0143        0.0230
ss_hot   c0_v14  0     1.400  100.8   0.919  41.9      2.402    9.7        130.5    100.5    10.1         15.9       0.0143        0.0230
ss_hot   c0_v16  0     1.600  124.8   0.928  54.9      2.273    12.0       130.4    100.5    10.1         15.8       0.0143        0.0230
ss_hot   c0_vdd  0     1.710  134.8   0.929  60.8      2.218    12.9       130.4    100.5    10.1         15.7       0.0143        0.0230
ss_hot   c7_v12  7     1.200  17.7    0.994  6.6       2.665    1.7        130.6    100.5    2.4          16.1       0.0068        0.0108
ss_hot   c7_v14  7     1.400  28.9    1.017  11.5      2.506    2.8        130.6    100.5    2.4          16.0       0.0068        0.0108
ss_hot   c7_v16  7     1.600  36.7    1.005  15.2      2.419    3.5        130.6    100.5    2.4          16.0       0.0068        0.0108
ss_hot   c7_vdd  7     1.710  40.1    0.997  16.8      2.388    3.9        130.6    100.5    2.4          16.0       0.0068        0.0108
ss_hot   set40   1     1.602  92.4    0.957  40.0      2.307    8.9        130.5    100.5    6.9          15.9       0.0117        0.0188
ff_cold  c0_v12  0     1.200  90.6    0.837  34.4      2.636    7.0        105.0    86.7     11.2         16.8       0.0143        0.0230
ff_cold  c0_v14  0     1.400  169.6   0.897  74.1      2.289    13.0       104.9    86.7     11.2         16.5       0.0143        0.0230
ff_cold  c0_v16  0     1.600  215.2   0.904  100.2     2.148    16.5       104.8    86.6     11.2         16.2       0.0143        0.0230
ff_cold  c0_vdd  0     1.890  252.2   0.900  121.7     2.073    19.3       104.7    86.6     11.1         16.0       0.0143        0.0230
ff_cold  c7_v12  7     1.200  25.5    0.960  9.5       2.679    2.0        105.0    86.7     2.6          16.9       0.0068        0.0108
ff_cold  c7_v14  7     1.400  51.1    0.987  20.8      2.457    3.9        105.0    86.7     2.6          16.8       0.0068        0.0108
ff_cold  c7_v16  7     1.600  67.3    0.966  28.6      2.351    5.2        105.0    86.7     2.6          16.8       0.0068        0.0108
ff_cold  c7_vdd  7     1.890  81.4    0.939  35.6      2.286    6.3        105.0    86.7     2.6          16.8       0.0068        0.0108
ff_cold  set40   5     1.714  91.4    0.952  40.1      2.281    7.0        105.0    86.7     3.4          16.8       0.0077        0.0123
=======  ======  ====  =====  ======  =====  ========  =======  =========  =======  =======  ===========  =========  ============  ============

The next two tables give each term's effect on B1's fp and on its qp at every
point, in percent, with the one-sigma spread of the matching term (bench
b1_terms, schematic). n/a marks a switch copy that equals B1 at that code.

=======  ======  ======  ======  ========  =====  =====  ======  ======  ======  ======  ===========
corner   point   phase   rin     rin_next  cout   gout   ron_c1  ron_c2  open_a  open_z  match_sigma
=======  ======  ======  ======  ========  =====  =====  ======  ======  ======  ======  ===========
tt       c0_v12  -8.57   -7.56   -6.06     -3.53  +6.84  n/a     n/a     -3.72   -1.83   0.0068
tt       c0_v14  -15.10  -12.07  -9.64     -2.96  +3.13  n/a     n/a     -3.88   -1.54   0.0062
tt       c0_v16  -18.84  -14.39  -12.84    -2.66  +2.20  n/a     n/a     -4.01   -1.38   0.0059
tt       c0_vdd  -21.32  -15.83  -15.36    -2.47  +1.73  n/a     n/a     -4.16   -1.35   0.0057
tt       c7_v12  -2.67   -9.17   -6.00     -1.10  +6.85  -1.10   +0.01   n/a     n/a     0.0041
tt       c7_v14  -4.92   -15.99  -9.26     -1.03  +3.11  -1.98   +0.02   n/a     n/a     0.0039
tt       c7_v16  -6.36   -20.07  -12.16    -0.99  +2.17  -2.52   +0.01   n/a     n/a     0.0038
tt       c7_vdd  -7.33   -22.67  -14.46    -0.96  +1.76  -2.88   -0.00   n/a     n/a     0.0037
tt       set40   -11.27  -16.53  -11.57    -1.83  +2.39  -1.51   +0.03   -1.81   -0.68   0.0050
ss_hot   c0_v12  -8.16   -7.94   -5.42     -3.44  +7.59  n/a     n/a     -3.82   -1.97   0.0068
ss_hot   c0_v14  -13.10  -11.84  -8.69     -3.00  +3.97  n/a     n/a     -3.83   -1.58   0.0064
ss_hot   c0_v16  -16.35  -14.31  -11.45    -2.74  +2.74  n/a     n/a     -4.07   -1.55   0.0061
ss_hot   c0_vdd  -17.65  -15.07  -12.75    -2.64  +2.54  n/a     n/a     -4.22   -1.50   0.0060
ss_hot   c7_v12  -2.48   -9.44   -5.30     -1.06  +7.87  -1.13   +0.02   n/a     n/a     0.0041
ss_hot   c7_v14  -4.18   -15.20  -8.31     -1.01  +4.02  -1.86   +0.03   n/a     n/a     0.0040
ss_hot   c7_v16  -5.32   -18.89  -10.84    -0.98  +2.89  -2.33   +0.02   n/a     n/a     0.0039
ss_hot   c7_vdd  -5.80   -20.39  -12.02    -0.96  +2.56  -2.53   +0.02   n/a     n/a     0.0038
ss_hot   set40   -12.54  -15.74  -11.27    -2.18  +2.84  -1.16   +0.06   -2.74   -1.05   0.0055
ff_cold  c0_v12  -8.95   -7.08   -7.61     -3.66  +6.78  n/a     n/a     -3.83   -1.89   0.0067
ff_cold  c0_v14  -17.41  -12.31  -11.04    -2.91  +2.59  n/a     n/a     -3.96   -1.51   0.0060
ff_cold  c0_v16  -21.79  -14.62  -14.60    -2.57  +1.75  n/a     n/a     -4.08   -1.30   0.0056
ff_cold  c0_vdd  -25.10  -16.22  -18.38    -2.31  +1.32  n/a     n/a     -4.19   -1.17   0.0054
ff_cold  c7_v12  -2.81   -8.73   -7.68     -1.16  +6.91  -1.03   +0.01   n/a     n/a     0.0041
ff_cold  c7_v14  -5.84   -16.92  -10.64    -1.06  +2.63  -2.09   +0.01   n/a     n/a     0.0039
ff_cold  c7_v16  -7.66   -21.37  -13.89    -1.01  +1.78  -2.70   +0.00   n/a     n/a     0.0037
ff_cold  c7_vdd  -9.19   -24.80  -17.34    -0.96  +1.34  -3.19   -0.01   n/a     n/a     0.0036
ff_cold  set40   -10.24  -21.97  -15.56    -1.19  +1.54  -2.61   -0.00   -0.53   -0.18   0.0040
=======  ======  ======  ======  ========  =====  =====  ======  ======  ======  ======  ===========

=======  ======  ======  ======  ========  =====  =====  ======  ======  ======  ======  ===========
corner   point   phase   rin     rin_next  cout   gout   ron_c1  ron_c2  open_a  open_z  match_sigma
=======  ======  ======  ======  ========  =====  =====  ======  ======  ======  ======  ===========
tt       c0_v12  +7.92   -2.30   +0.01     -3.88  -1.71  n/a     n/a     -4.84   -2.02   0.0073
tt       c0_v14  +13.20  -6.14   +0.85     -3.76  -1.13  n/a     n/a     -4.54   -1.96   0.0070
tt       c0_v16  +16.12  -9.15   +1.91     -3.38  -0.87  n/a     n/a     -4.23   -1.77   0.0063
tt       c0_vdd  +17.81  -11.40  +3.00     -3.07  -0.81  n/a     n/a     -4.10   -1.68   0.0057
tt       c7_v12  +2.62   -6.41   +1.38     -1.25  -4.07  +0.55   -0.29   n/a     n/a     0.0046
tt       c7_v14  +4.70   -13.92  +3.94     -1.18  -2.49  +0.66   -0.50   n/a     n/a     0.0043
tt       c7_v16  +6.03   -19.29  +6.22     -1.04  -1.86  +0.62   -0.60   n/a     n/a     0.0038
tt       c7_vdd  +6.95   -23.05  +8.19     -0.92  -1.54  +0.55   -0.65   n/a     n/a     0.0034
tt       set40   +10.30  -13.46  +3.84     -2.14  -1.53  +0.04   -0.60   -1.77   -0.80   0.0054
ss_hot   c0_v12  +7.44   -2.74   +0.23     -3.82  -2.61  n/a     n/a     -5.01   -2.19   0.0074
ss_hot   c0_v14  +11.77  -6.05   +1.00     -3.81  -1.72  n/a     n/a     -4.60   -2.00   0.0073
ss_hot   c0_v16  +14.07  -9.15   +1.89     -3.51  -1.50  n/a     n/a     -4.49   -1.99   0.0068
ss_hot   c0_vdd  +15.02  -10.15  +2.39     -3.37  -1.21  n/a     n/a     -4.51   -1.91   0.0065
ss_hot   c7_v12  +2.52   -7.07   +1.60     -1.21  -5.07  +0.48   -0.38   n/a     n/a     0.0046
ss_hot   c7_v14  +4.08   -13.56  +3.82     -1.18  -3.36  +0.54   -0.61   n/a     n/a     0.0045
ss_hot   c7_v16  +5.13   -18.31  +5.79     -1.06  -2.57  +0.49   -0.73   n/a     n/a     0.0041
ss_hot   c7_vdd  +5.58   -20.37  +6.78     -1.01  -2.31  +0.46   -0.77   n/a     n/a     0.0039
ss_hot   set40   +11.24  -12.05  +3.32     -2.63  -1.78  -0.26   -0.56   -2.82   -1.28   0.0061
ff_cold  c0_v12  +8.06   -1.84   -0.31     -3.87  -1.40  n/a     n/a     -4.92   -2.00   0.0070
ff_cold  c0_v14  +14.88  -6.40   +0.68     -3.69  -0.95  n/a     n/a     -4.54   -1.91   0.0065
ff_cold  c0_v16  +18.29  -9.64   +2.12     -3.20  -0.74  n/a     n/a     -4.18   -1.62   0.0057
ff_cold  c0_vdd  +20.97  -12.27  +4.00     -2.75  -0.60  n/a     n/a     -3.87   -1.40   0.0049
ff_cold  c7_v12  +2.72   -5.69   +1.08     -1.28  -3.55  +0.62   -0.22   n/a     n/a     0.0044
ff_cold  c7_v14  +5.51   -14.69  +4.20     -1.19  -2.03  +0.82   -0.42   n/a     n/a     0.0041
ff_cold  c7_v16  +7.19   -20.82  +6.94     -1.01  -1.47  +0.77   -0.50   n/a     n/a     0.0035
ff_cold  c7_vdd  +8.64   -26.14  +10.13    -0.84  -1.14  +0.68   -0.54   n/a     n/a     0.0029
ff_cold  set40   +9.50   -21.90  +7.71     -1.17  -1.23  +0.50   -0.56   -0.39   -0.17   0.0036
=======  ======  ======  ======  ========  =====  =====  ======  ======  ======  ======  ===========

Changes from the 40 MHz setting
-------------------------------

The table below gives each term's change from the tt 40 MHz setting at the
top of the range and at each corner's 40 MHz setting, in percent, with B1's
whole error in the last column (bench b1_terms, schematic). The rest column
is the part of the whole error that the product of the listed changes leaves.

=======  ======  ==  ======  =====  ========  =====  =====  ======  ======  ======  ======  ===========  ======  ========
corner   point   of  phase   rin    rin_next  cout   gout   ron_c1  ron_c2  open_a  open_z  match_sigma  rest    b1_total
=======  ======  ==  ======  =====  ========  =====  =====  ======  ======  ======  ======  ===========  ======  ========
tt       c0_vdd  fp  -11.32  +0.84  -4.29     -0.66  -0.65  +1.54   -0.03   -2.40   -0.67   0.0057       +11.14  -7.61
tt       c0_vdd  qp  +6.81   +2.38  -0.81     -0.95  +0.73  -0.04   +0.60   -2.37   -0.89   0.0057       -9.63   -4.85
tt       set40   fp  +0.00   +0.00  +0.00     +0.00  +0.00  +0.00   +0.00   +0.00   +0.00   0.0050       +0.00   +0.00
tt       set40   qp  +0.00   +0.00  +0.00     +0.00  +0.00  +0.00   +0.00   +0.00   +0.00   0.0054       +0.00   +0.00
ss_hot   c0_vdd  fp  -7.18   +1.75  -1.34     -0.83  +0.14  +1.54   -0.03   -2.46   -0.82   0.0060       +5.14   -4.46
ss_hot   c0_vdd  qp  +4.28   +3.82  -1.40     -1.25  +0.33  -0.04   +0.60   -2.79   -1.12   0.0065       -5.54   -3.44
ss_hot   set40   fp  -1.42   +0.94  +0.33     -0.35  +0.44  +0.36   +0.02   -0.94   -0.38   0.0055       +0.39   -0.63
ss_hot   set40   qp  +0.85   +1.63  -0.51     -0.50  -0.25  -0.30   +0.04   -1.07   -0.48   0.0061       +0.09   -0.53
ff_cold  c0_vdd  fp  -15.59  +0.37  -7.71     -0.49  -1.05  +1.54   -0.03   -2.42   -0.49   0.0054       +17.62  -10.73
ff_cold  c0_vdd  qp  +9.67   +1.37  +0.15     -0.61  +0.94  -0.04   +0.60   -2.14   -0.60   0.0049       -14.40  -6.48
ff_cold  set40   fp  +1.17   -6.52  -4.52     +0.65  -0.83  -1.11   -0.04   +1.31   +0.51   0.0040       +8.29   -1.75
ff_cold  set40   qp  -0.73   -9.75  +3.72     +1.00  +0.31  +0.46   +0.04   +1.40   +0.63   0.0036       +2.52   -1.04
=======  ======  ==  ======  =====  ========  =====  =====  ======  ======  ======  ======  ===========  ======  ========

Whole filter
------------

The first table gives the group delay deviation at the 40 MHz setting from
gd40 and from the AC runs of b1_terms, the step overshoot at vc = vdd from
step and from the AC runs, and the edge at the top of the range (schematic, at
each corner named).

=======  =======  =====  ============  =============  ==================  ================  ============
corner   code_40  vc_40  gd40_dev_pct  ac_gd_dev_pct  step_overshoot_pct  ac_overshoot_pct  top_edge_mhz
=======  =======  =====  ============  =============  ==================  ================  ============
tt       2        1.536  0.50          0.50           2.23                2.23              87.5
ss_hot   1        1.602  0.83          0.83           1.47                1.50              60.8
ff_cold  5        1.714  3.48          3.48           2.94                2.92              121.7
=======  =======  =====  ============  =============  ==================  ================  ============

The next two tables give the change that each of B1's terms makes in the
whole filter, with B1's copy in place of B1. Edge changes are in percent of
the edge, and overshoot and group delay changes in points of percent (bench
b1_terms, schematic).

=======  =============  =====  =====  ========  =====  =====  ======  ======  ======  ======
corner   change         phase  rin    rin_next  cout   gout   ron_c1  ron_c2  open_a  open_z
=======  =============  =====  =====  ========  =====  =====  ======  ======  ======  ======
tt       edge_pct       +4.24  -7.76  +3.74     -1.30  -0.67  n/a     n/a     -1.68   -0.72
tt       overshoot_pts  +1.25  +0.21  +1.62     +0.07  -0.24  n/a     n/a     +0.15   +0.03
ss_hot   edge_pct       +4.83  -6.21  +3.96     -1.25  -1.06  n/a     n/a     -1.01   -0.67
ss_hot   overshoot_pts  +0.96  +0.41  +1.23     +0.10  -0.32  n/a     n/a     +0.23   +0.04
ff_cold  edge_pct       +3.77  -9.41  +3.87     -1.34  -0.47  n/a     n/a     -1.86   -0.71
ff_cold  overshoot_pts  +1.53  -0.12  +1.99     +0.01  -0.19  n/a     n/a     +0.07   +0.01
=======  =============  =====  =====  ========  =====  =====  ======  ======  ======  ======

=======  ==========  =====  =====  ========  =====  =====  ======  ======  ======  ======
corner   change      phase  rin    rin_next  cout   gout   ron_c1  ron_c2  open_a  open_z
=======  ==========  =====  =====  ========  =====  =====  ======  ======  ======  ======
tt       edge_pct    +3.37  -5.77  +4.22     -0.66  -1.25  +0.12   -0.20   -0.52   -0.27
tt       gd_dev_pts  -0.85  -0.63  -1.99     +0.26  -0.74  +0.22   -0.03   +0.29   +0.10
ss_hot   edge_pct    +3.38  -5.82  +3.90     -0.82  -1.73  -0.25   -0.20   -1.12   -0.63
ss_hot   gd_dev_pts  -0.27  +0.20  -1.17     +0.30  -0.92  +0.09   -0.03   +0.34   +0.08
ff_cold  edge_pct    +2.59  -8.78  +6.31     -0.43  -0.87  +0.17   -0.18   -0.15   -0.07
ff_cold  gd_dev_pts  +2.07  +1.69  +1.90     +0.18  -0.63  +0.40   -0.03   +0.09   +0.03
=======  ==========  =====  =====  ========  =====  =====  ======  ======  ======  ======

Limits of the method
--------------------

Each copy lacks one term while every other term stays. The terms are large
and act on the same loop, so their changes do not multiply into B1's whole
error. The rest column
holds that part, and also the amplifier's gain, the triode devices and the Z
paths, which no copy takes out. For fp it also holds the move of the edge
itself, since every section has the same amplifier.

S1, B2 and B3 are not measured. The phase and Rin terms move them too, so the
3% rule between sections is read here only as B1's fp over the whole filter's
edge.

The bq1 bench places B1 by its -90 degree point, 100 MHz at tt, and its row
bq1_qp reads the fitted pole pair of the same response through
``scripts/response.py --sections``. At the tt 40 MHz setting the -90 degree
reading gives 99.7 MHz and 0.795 where B1's pole pair is at 93.0 MHz with qp
0.962 (``real_c2_set40.txt`` of the tt run), in line with the 0.963 of the bq1
bench.

The overshoot of the AC runs is the small-signal step response to the step
bench's 0.625 ns rise, taken from a 0.5 MHz grid up to 2 GHz. It reads from
0.02 points below to 0.03 points above the step bench, whose 200 mV step is
not small, and this document uses it only for the change that a term makes.
The group delay deviation of the AC runs agrees with gd40 to 0.01 points.

The phase copy carries the amplifier's gain at 1 kHz with Z held at va. The
cout and gout copies cancel the amplifier's differential output admittance at
each point's fp, measured with X driven by a current. A 1 mohm resistor in
place of a closed switch also drops that switch's own capacitance.

The matching term uses the kit's mismatch alone. The kit's global MIM spread
widens every unit by the same amount, which moves sections with different
unit sides by slightly different amounts, and only the corners' high and low
capacitance cover it.
