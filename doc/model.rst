Real-number model
=================

model/brivel.sv is Brivel as a chain of state equations in real numbers: the
V-I converter, S1, B1, B2, B3 and the buffer, each a static curve followed by a
first- or second-order section with one zero,

    y = K (1 + tz s) / (1 + s / (qp wp) + s^2 / wp^2) u,   u = Ic tanh((x + c2 x^2 + c3 x^3) / Ic)

with the first-order form 1 + s / wp for the V-I converter, S1 and the buffer.
Every section is stepped by the trapezoidal rule at 20 ps, and the signal
between sections is the differential current into the next X. For S1 to B3, K,
fp, qp and tz are tables against vc at every range code, read between their
points by a Catmull-Rom spline. Each stage adds its own noise, white plus
flicker, from a seeded generator. The noise of S1 to B3 is referred to their
input, that of the V-I converter to its output current and that of the buffer
to its output voltage. The sections' static curves and every stage's noise are
fitted at a few settings only, and the model blends them between those settings
(see Settings between the fitted ones).

Ports
-----

==============  =========  ===================================================
Port            Direction  Use
==============  =========  ===================================================
clk             input      one step of 20 ps on each rising edge
reset           input      clears every state and loads the seed
seed            input      64-bit seed of the noise generator
noise_on        input      adds the noise of every stage
vc              input      tuning voltage (V)
range_code      input      capacitor range code, 0 to 7
trim_code       input      output offset trim code, 0 to 127, mid code 64
offset          input      the filter's own output offset at the mid trim
                           code (V), such as a mismatch sample's
vin             input      differential input voltage at the pins' sources (V)
vout            output     differential output voltage (V)
==============  =========  ===================================================

vc and range_code may change at any step, and the coefficients follow them.
The model has no offset of its own. The offset and the trim enter as one static
current at the buffer's input, (offset + TRIM_STEP (trim_code - 64)) over the
buffer's gain, so a long record can carry the offset of one mismatch sample
(offset_untrimmed_mv of the offset bench) and the trim code that the integrator
would find for it. The harness takes them as ``--offset`` (V) and ``--trim``.
Below the lowest vc at which a section's fit holds, the model keeps that
section at its lowest fitted point, so you must keep vc inside the fitted range
(the bench refuses a setting outside it).

Parameters
----------

The model bench (``python3 scripts/model_bench.py``, the ``model`` bench of
signoff/brivel.toml) writes the parameters for its corner to
brivel_params.svh in its run folder and verilates the model there. Every
parameter comes from ngspice runs of the blocks' netlists at that corner.

================================  ============================================
Parameter                         Bench
================================  ============================================
K, fp, qp, tz of S1 to B3         AC of each section at every code and at vc
                                  from 1.0 V to vdd in steps of 0.1 V, driven
                                  by a current into X and loaded by the next
                                  section and the input after it, fitted up to
                                  0.7 times the section's own -3 dB frequency
K, fp, tz of the V-I converter    AC at the 40 MHz setting, from the pins'
and the buffer                    100 ohm sources, and into the 200 fF loads
Ic, c2, c3 of every stage         a slow ramp of the drive (2 us, +-1.2 mA
                                  differential, +-1.6 V for the V-I converter)
                                  at the 25, 40 and 50 MHz settings for S1 to
                                  B3, at the 40 MHz setting for the V-I
                                  converter and the buffer
TRIM_STEP                         output offset of the whole filter from DC
                                  operating points at trim codes 0 and 127, at
                                  the 40 MHz setting, over 127 codes
Noise, white and flicker          .noise of the whole filter at the 25 and
                                  50 MHz settings, each device's density summed
                                  by block and referred through the product of
                                  the stage benches' gains (see Noise)
================================  ============================================

Settings between the fitted ones
--------------------------------

The bench gives the static curves of S1 to B3 at three settings and the noise
of every stage at two, each with that setting's code and vc. The model places
any code and vc along the tuning range by the mean of log fp over its four
sections, blends the curve terms (Ic, c2, c3) and the noise densities linearly
between the two fitted settings on either side, and holds the end values
outside them. The bench stops if the fitted settings do not rise in that
position.

Noise
-----

The whole filter's .noise at each noise setting, with a density for every
device, is summed by block. Each block's output density is then divided by the
power gain from the point where the model adds that stage's noise to the
output, the product of the stage benches' gains (S1 to B3 and the buffer) at
the same code and vc. The white and flicker parts come from a fit of the
referred density up to twice the edge by relative error, and both are then
scaled so that the block gives its own output noise from 10 kHz to twice the
edge. The pins' 100 ohm sources go with the V-I converter.

The bias generator feeds every stage, so its noise would be added once, at the
point whose gain best matches its shape. In the balanced schematic netlists it
reaches the differential output at less than 1e-20 of the output noise, and
below 0.01% the bench leaves it out and says so.

The harness averages each group of steps when it decimates a record. The
buffer's noise is added after its section, white up to 25 GHz at the 20 ps
step, and a picked sample folds all of it into the record (Design failures,
Model noise above the whole filter's).

The bench first runs the whole filter on transistors at the 25, 30, 35, 40, 45
and 50 MHz settings with the trim search of the other benches, then compares
the model's edge, from an impulse through the verilated model, with the
transistors' edge at the same code and vc.

Figures
-------

The bench prints every figure as ``name = number``. The main ones:

=======================  =====================================================
Figure                   Meaning
=======================  =====================================================
edge_err_pct             worst difference of the model's edge from the
                         transistors' over the six settings (row model_edge)
snr_db                   worst SNR at 1% THD over the six settings, noise
                         from 10 kHz to twice the edge of a 100 us record
                         (row model_snr_48)
noise_err_db             worst difference of the model's output noise from
                         the whole filter's .noise, in dB, over the 25 and
                         50 MHz settings (row model_noise), from the records
                         that give snr_db; noise25_err_db and
                         noise50_err_db for each setting
thd25_db, thd50_db       model THD at 400 mVppd and 5 MHz
snr25_400mv_db, ...      model SNR at 400 mVppd, beside the transistors'
                         snr25_transistor_db and snr50_transistor_db
eye62m5_pct, eye125_pct  PRBS7 eye over 40 patterns with noise, at the 25 and
                         50 MHz settings; eye100_pct at the 40 MHz setting
trim_step_mv             output step of one trim code; trim0_model_mv and
                         trim127_model_mv beside the transistors' at the ends
                         of the code, and trim_err_mv the larger difference
func_record_model_s      the model's run time for a 2.85 us record of 100 MBd
                         PRBS7
=======================  =====================================================

It also writes model_edges.txt, model_levels.txt and model_eyes.txt in its run
folder, tables for plots. ``make records`` runs the bench at every corner and
then the long records over the whole tuning range, written to
doc/model_records.md.

Run time
--------

A record of 2.85 us of 100 MBd PRBS7 at the tt 40 MHz setting (code 2,
vc = 1.534 V) was run once on each, on one core of the same machine, with the tt
parameters of ``make records``.

=====================================  ==========
Run                                    Wall time
=====================================  ==========
ngspice, transistors, transient only   35.0 s
Model, no noise                        0.05 s
Model, with noise                      0.10 s
=====================================  ==========

The model bench itself takes 97 to 114 s a corner, of which 53 to 68 s are
ngspice and about 26 s the model's records (``make records``, all five corners,
three corners at a time on a shared machine).
