Design failures
===============

Each failure met while the first cut was brought up is kept here with its
cause and its fix. Figures come from ngspice on the schematic netlists, at tt
unless a corner is named.

Top of the tuning range short at ss_hot
---------------------------------------

The first capacitor sizes were solved for a triode resistance of 650 ohm at
the 40 MHz setting. A whole-filter AC run then gave 42 MHz at vc = 1.71 V at
ss_hot, against the 52 MHz that the top of the range needs there. Mobility at
85 C and high MIM capacitance together cost more than the first sizes allowed
for.

The capacitors were scaled and then refitted (next note). The tune bench now
gives 59.6 MHz at vc = 1.71 V at ss_hot. The margin was kept near 15% and no
more, because every millivolt of overdrive given away at the top is taken from
the 25 MHz setting, where the triode devices are least linear.

Group delay peaking from section loading
----------------------------------------

Sections designed one at a time, each driven by an ideal current and loaded
by an amplifier input, gave a group delay deviation of 7.8% at the 40 MHz
setting, and 11.7% after the capacitors were scaled. Two effects were left out
of the one-section design. B3's R1 ends on the buffer's common-gate input,
whose input resistance is near 500 ohm at 0.1 mA rather than the 108 ohm of an
amplifier, and this alone put B3's pole 20% low. The input resistance of every
X also couples each section to the one before it, because C1 returns its
current into the same X that the previous R1 drives.

The capacitors are now fitted on the whole filter. ``design/fit_caps.py`` runs
the whole filter at the tt 40 MHz setting, compares its gain to twice the
edge and its group delay to 1.2 times the edge with the ideal Bessel response,
and moves the seven capacitors by Gauss-Newton steps with the overall scale
left to the tuning. After the fit the gd40 bench reads 1.2% at tt. Measured
alone, B1 then reads qp = 1.05 at fp = 2.245 times the edge, because it also
takes up the loading of its neighbours and the poles of the V-I converter and
the buffer. The bq1 bench checks B1 against that fitted value.

B1 at unity gain
----------------

With K = 1 the input resistance caps B1's qp below 1.13 for any capacitors
once R is under about 850 ohm, which is the whole upper half of the tuning
range (``python3 design/sections.py --bound``). B1's amplifier runs at
K = 1.25 and the V-I converter at K = 0.8, so the signal current in every
network is unchanged.

PMOS cascodes out of saturation at the slow corners
---------------------------------------------------

The cascode bias was two diodes in series, vbpc = vdd - 2 VSG, so each PMOS
output sat at the diode's own VSG. The cascode that feeds the NMOS mirror
input then had no room at ss_cold and ss_hot, where that mirror gate is near
0.9 V, and the op bench read Vds - Vdsat of -97 to -133 mV there.

vbpc now comes from one PMOS diode at a sixth of the unit density, so both
outputs run at about 1.4 Vdsat. Because the outputs now sit about 0.4 V lower
in Vsd than the diode, the diode was narrowed from 70 to 54 um to keep K = 1
at wo = 43, and the NMOS mirror was widened (L = 0.35, twice the W) to bring
its gate down. Taking the cascode off the mirror-feeding output alone was
tried first. It unbalanced the two outputs by 10% through channel-length
modulation and pulled every Z 0.14 V below va at vc = 0.9 V, so both outputs
keep their cascodes. The smallest margin is now 65 mV (ff_hot).

Edge spread under mismatch from va
----------------------------------

The first mc40 run gave an edge sigma of 7.7% of the mean. Over 300 samples
the edge followed va with a correlation of -0.89. va was a mirrored current
into a resistor, so the mismatch of a small PMOS mirror and of every DC
current into va went straight into the overdrive vc - va - Vth, where 5 mV is
about 2% of the edge at the 40 MHz setting.

va now comes from a res_high_po divider of vdd with 150 ohm seen from va, and
the PMOS branches that feed the level shifter are long devices at 200 uA.
sigma(va) fell from 14.4 to 3.3 mV and the edge sigma to 3.7% (300 samples,
tt). The rest comes from the DC imbalance of the Z currents, whose mismatch
moves each network's common level by about 20 mV rms. The divider also makes
va follow vdd by 0.22 V/V, which the tuning takes up.

Distortion at the 25 MHz setting
--------------------------------

With one set of capacitors the triode devices ran at about 0.16 V of overdrive at
the 25 MHz setting at tt and 0.125 V at ff_cold, near moderate inversion, and the
third harmonic grew section by section (S1 -67 dB, after B1 -45 dB, after B2
-33 dB, after B3 -28 dB). thd25 read -20.7 dB at ff_cold and -28.3 dB at tt
against the specification's -40 dB. Three changes were made in turn. Every
figure below is thd25 from the thd25 bench on the schematic netlists.

.. list-table::
   :header-rows: 1

   * - Change
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
     - ff_cold
   * - First cut, one set of capacitors, 3.6 kohm V-I resistors
     - -28.3
     - 
     - -35.9
     - 
     - -20.7
   * - 1. Two triode devices in series at four times the gate area
     - -36.1
     - 
     - 
     - 
     - 
   * - 2. Range code, 3.6 kohm V-I resistors, first buffer
     - -49.5
     - 
     - -47.1 (worst)
     - 
     - -51.8 (best)
   * - 2. Range code, 2.86 kohm V-I resistors, first buffer
     - -46.4
     - -47.2
     - -42.9
     - -44.5
     - -44.6
   * - 3. Buffer input at 0.3 mA, 1.8 kohm V-I resistors
     - -49.5
     - -53.2
     - -47.8
     - -49.1
     - -48.0
   * - 3. The same with unity-gain amplifiers, 1.2 kohm V-I resistors and the
       buffer input at 0.2 mA (present design)
     - -52.2
     - -53.1
     - -48.3
     - -50.4
     - -48.5

The series devices (1) were tried at tt alone, because the added channel
capacitance cost the top of the range at ss_hot (46 MHz). Blank cells were not
run. Row 2 at 3.6 kohm comes from one ``signoff run`` whose table kept the worst
and best corners only.

The range code (2) raised the overdrive at every setting to 0.41 V or more and
met the row at every corner by itself. It also showed where the rest of the
distortion was made: B3's node A swung 52 to 67 mV against 20 to 35 mV in the
other networks, because B3's R1 pair ends on the buffer's common-gate input, whose
input resistance was near 500 ohm at 0.1 mA. Lowering the buffer's load fourfold
alone (output swing down fourfold) gained 3.4 dB at ss_hot, and the input at four
times the current gained 8 dB more. The buffer (3) runs its inputs at 0.2 mA and the filter at a passband gain
near 0 dB, and the signal current is three times that of the first cut. The
last row comes from ``signoff run signoff/brivel.toml`` on the present
circuits.

Noise
-----

Before the range code snr50 read 38.7 dB at ss_hot and the amplifiers made 97 to
98% of the output noise, 40% of it flicker, most of that in the NMOS signal
mirrors. The noise sources were left as they were. The signal current was raised
instead, to three times that of the first cut, once the range code and the buffer
had freed the linearity. snr50 now reads 45.0 dB at ss_hot and snr25 46.9 dB at
ss_cold (``signoff run signoff/brivel.toml``). The noise bench gives the shares by
group and by block. Longer NMOS mirrors and a quieter V-I amplifier were not
needed for the rows and were not built.

Amplifier gain above unity
--------------------------

The amplifier comments gave K = 1 at wo = 43, but the amp bench, which holds Z
at va, read K = 1.17 at tt, so every section of the first cut had a DC current
gain near 1.13 with its Z path, and B3 carried about 1.6 times the current of S1.
The diode runs at its own VSG while the cascoded outputs run about 0.4 V lower,
and channel-length modulation at L = 0.35 um cuts the area ratio. The outputs
are now 36.6 um wide for unity gain (0.985 at tt, 0.95 to 1.01 over the
corners) and 45.8 um in B1 for 1.25 (48 um for 1.33 since va was lowered, below).
Every network then carries nearly the same
current, and thd25 and snr50 at the worst corners moved from -47.8 and 43.8 dB to
-48.3 and 45.0 dB with the signal current raised by 3.5 dB.

A low-voltage cascode in the diode branch, which holds the diode at the outputs'
Vsd, was tried as well. It made K the area ratio within 1% over temperature
(1.23 to 1.29 over the corners at wo = 33.75), but it took every amplifier's
Vds - Vdsat margin below zero at ff_hot with the present vbpc, so it was not
kept.

Passband gain follows the tuning
--------------------------------

Each Z had a 20 kohm path to va, which held the operating point when the
triode devices were off at vc = 0.9 V. The same path takes a share of the
current that grows with the triode resistance, so with one set of capacitors the
gain at the 25 MHz setting was up to 3.7 dB lower than at 50 MHz. With the range
code each setting runs near the top of vc, where the triode resistance is low,
and the gain over the 25, 40 and 50 MHz settings now differs by 0.67 dB at most
(ff_hot), which the project row gain_spread holds to 2 dB.

Output common mode at the slow corners
--------------------------------------

The first buffer loaded its 0.1 mA common-gate inputs with 5 kohm to vdd and
drove NMOS followers of 20 um. Its output common mode was 0.41 V at ss_cold and
0.84 V at ff_hot, wider than the 0.55 to 0.9 V window, because vdd, the load drop
and the follower VGS all moved with the corner. Each input current is now va
over a res_high_po resistor, so the load drop is a ratio of vdd, and the
followers are 60 um wide, which lowers VGS and its spread. The op bench gives
0.558 V at ss_cold at vc = 0.9 V and 0.888 V at ff_hot at vc = vdd, and the
project rows output_cm and output_cm_vc09 hold the window at every corner. The
margins are thin (8 and 12 mV), because the spread of the follower VGS and of
vdd together nearly fill the window. Followers 120 um wide moved the whole
window up by 30 mV without narrowing it.

A second scheme was built on the first buffer (0.1 mA inputs, 5 kohm loads) and
not taken. It drives the output through native nfet_03v3_nvt followers, whose
VGS is 0.08 to 0.25 V, and pulls each load node down through a cascoded lvt sink
whose gate follows a divider of vdd less a copy of the input sink current, which
cancels the vdd and poly shares of the level. Its op bench gave 0.664 to 0.783 V
over the corners and crossings, with more than 110 mV to either edge, at 0.4 mW
more power and 0.3 dB less gain at tt. It was not carried onto the present
buffer, whose 0.2 mA inputs and ratioed loads it would have to be refitted to,
and it brings a 3.3 V device into the filter. It stays the way to widen the
margins.

Range switches load node A
--------------------------

An open switch leaves its junction and overlap capacitance in series with its
unit, on node A for C1 and on Z for C2. At code 0 every switch is open, so B1's
qp fell as the switches grew, while small switches lowered qp at code 7 through
their on-resistance. B1 alone was run at tt at code 0 (fp 120 MHz), code 1
(100 MHz) and code 7 (40 MHz), before the refit:

.. list-table::
   :header-rows: 1

   * - Switch width per pF of unit
     - qp, code 0
     - qp, code 1
     - qp, code 7
   * - Ideal switches (bench only)
     - 1.051
     - 1.043
     - 0.991
   * - 10 and 6 um (X side and ground side)
     - 1.031
     - 0.972
     - 0.926
   * - 20 and 12.5 um
     - 1.012
     - 0.993
     - 0.968
   * - 40 and 25 um (kept)
     - 0.978
     - 0.987
     - 0.994
   * - 80 and 50 um
     - 0.926
     - 0.960
     - 1.019

The 40 and 25 um switches give the smallest spread over the codes, so they were
kept, although the closed C1 switches then move B1's fp by up to 3.2% at code 7
(``make budget``, ff_cold), against the 1% that was set for them. Meeting 1%
would take switches about three times wider, whose open load on node A, which
already moves B1's fp by 4.6% at code 0 (``make budget``, ss_hot), would then
move it by roughly three times as much. The item stays on the pending list. The
capacitors were refitted on the whole filter at the code of the tt
40 MHz setting. The top of the range at ss_hot then fell from 59.6 to 51.8 MHz,
and the base capacitors were scaled down to bring it back above 55 MHz (60.7 MHz
in the present design). The
project rows group_delay_code0 and group_delay_code7 hold the fit at both ends
of the code.

B1 alone after the refit
------------------------

The project row bq1_qp held B1 alone, driven by an ideal current, within 8% of
its fitted qp of 1.05, and it read qp as the gain at the -90 degree point of the
section's current transfer. After the refits for the range code, the new buffer
and the unity-gain amplifiers that reading gave 0.69 to 0.85 over the corners.
Fitting a pole pair to the same responses (scripts/response.py) showed that the
reading was wrong. B1's input X has 105 to 131 ohm, so part of the input current
passes through C1 and R1 straight to the output, and that path bends the phase
near -90 degrees. At the tt 40 MHz setting the -90 degree reading gave 0.745
where the pole pair has qp 0.963.

The bq1 benches now write B1's response and fit its pole pair, and the row holds
that qp within 8% of its fitted value at tt, 0.886 to 1.040. The corners give
0.912 (ss_cold) to 0.994 (ff_hot). With B1's amplifier at unity gain (its planted
fault) the pair falls to 0.71 to 0.75 at every corner, so the row still catches
it. The whole filter is less sensitive than B1 alone: with the same fault gd40
reads 2.3% and step 1.7% at worst.

Output offset under mismatch
----------------------------

Each Z carries the DC difference between its PMOS source and its NMOS sink, and
with the triode devices on that difference flows through R1 into the next X as
signal. The offsets of the five amplifiers add up at the output. In 30
mismatch samples of the op bench at tt, with a line that printed v(outp) -
v(outn), the differential output offset had a sigma of 36 mV and a largest value
of 72 mV at vc = vdd, against 3.7 mV at vc = 0.9 V where the triode devices are
off. The specification sets no limit on it, but the slicer must take it, against
a 400 mVppd signal. The output offset trim (below) takes it out.

Model sections fitted as all-pole pairs
---------------------------------------

The model bench first fitted every section's loaded current transfer with an
all-pole pair (or a real pole for S1) over a band set by its phase. The model's
edge then came out 16 to 24% below the whole filter's at tt. The product of
the measured section responses themselves was within 0.3% of the whole filter
at the same code and vc, so the loss was in the fits. Each biquad's C1
feedthrough levels its response near a tenth of the passband gain above about
300 MHz, and S1, loaded by B1's input, falls to 0.56 at 100 MHz and then
flattens. A pure pair fitted through those features gave too much loss in the
passband, 3.6% at 38 MHz in S1 alone.

Every section now has one zero, K (1 + tz s) / D(s), and is fitted only up to
0.7 times its own -3 dB frequency, which holds the whole filter's passband. The
model's edge is then within 0.24% of the transistors' at tt and within 1.02%
at every corner.

Static curves from DC sweeps
----------------------------

The first static curves came from DC sweeps of each section's input current at
nine values of vc. At more than about 100 uA a side ngspice fell back to gmin
stepping at nearly every point, and S1 alone took 152 s. Within +-600 uA of
differential current the sections did not clip at all.

The curves now come from a slow transient ramp of the drive (2 us from -1.2 to
+1.2 mA differential, 1.6 V for the V-I converter), about 2 s a stage, read as a
quasi-static transfer. Its capacitive error is under 1 uA. At tt, code 6, the
third harmonic that B1's curve predicts at 140 uA (-65 dB) agrees with a 5 MHz
tone on B1's own bench (-65.2 dB).

Model THD against the setting
-----------------------------

The model's THD at 400 mVppd and 5 MHz read 1.5 to 5.5 dB better than the
thd25 and thd50 benches, and at ff_cold 4.2 dB worse at the 50 MHz setting.
Every section's static curve was taken at the 40 MHz setting, while the
curvature of the triode devices follows vc and the code. At tt B1's cube term
is 0.43 /mA^2 at the 25 MHz setting (code 6, vc = 1.67 V), 0.69 at the 40 MHz
setting and 0.72 at the 50 MHz setting.

The sections' curves are now taken at the 25, 40 and 50 MHz settings and
blended between them (Real-number model, Settings between the fitted ones).
The table gives the THD in dB, from ``signoff sim signoff/brivel.toml thd25``
and ``thd50`` on the schematic netlists at each corner, and from the model
bench before and after the change (``signoff sim signoff/brivel.toml model``
on the earlier bench, and ``make records`` on the present one).

=======  ===========  ======  ======  ===========  ======  ======
Corner   thd25 bench  Before  After   thd50 bench  Before  After
=======  ===========  ======  ======  ===========  ======  ======
tt       -52.22       -54.17  -55.14  -52.12       -54.15  -54.01
ss_cold  -53.09       -57.17  -56.69  -55.32       -56.85  -56.81
ss_hot   -48.29       -52.12  -51.34  -49.37       -51.84  -50.31
ff_hot   -50.37       -55.28  -54.10  -49.82       -55.35  -51.53
ff_cold  -48.47       -51.89  -53.19  -55.65       -51.48  -56.98
=======  ===========  ======  ======  ===========  ======  ======

At the 50 MHz setting the model is now within 0.9 to 1.9 dB of the
transistors at every corner. At the 25 MHz setting it still reads 2.9 to
4.7 dB better, and at tt and ff_cold further off than before, because the
setting's own curve is straighter there. What is left is the part of the
distortion that grows with frequency against the edge (a 5 MHz tone is a fifth
of the 25 MHz edge), which a static curve ahead of each section cannot carry.
It is not corrected yet, and the model's THD and its level at 1% THD are
optimistic at the 25 MHz setting.

Model noise above the whole filter's
------------------------------------

Each stage's noise was taken from its own bench, with the next stage as its
load, and the model added them as independent sources, the larger of the two
settings' densities for each stage. At tt the model's output noise was 667 uV
at the 25 MHz setting and 858 uV at the 50 MHz setting, where the whole
filter's .noise gives 549 and 667 uV, so the model's SNR read 1.7 to 2.2 dB low
and model_snr_48 read 47.7 dB at ss_hot.

Taking each stage's noise from the whole filter's .noise by device, at the
setting's own code and vc, did not by itself close the gap: at tt the model
still read 680 and 855 uV. The bias generator reaches the differential output
at less than 1e-20 of the output noise, so it was not the cause. The cause was
the harness. It decimated the 100 us record by keeping every 25th step, and the
buffer's noise, which the model adds after its section as white noise up to
25 GHz, folded into the 1 GHz band of the record 25 times over. The buffer
gives 2% of the output noise, so the fold added about 50% in power. The harness
now keeps the mean of each group of steps.

With both changes the model's noise is within 0.19 dB of the whole filter's
.noise at both settings and every corner (``make records``, schematic
netlists; the model's noise from the record that gives snr_db).

=======  ===========  ======  ======  ===========  ======  ======
Corner   .noise 25    Before  After   .noise 50    Before  After
=======  ===========  ======  ======  ===========  ======  ======
tt       549.3        667.1   553.9   666.5        857.6   657.9
ss_cold  547.9        657.3   553.7   676.2        851.8   668.3
ss_hot   593.2        740.2   593.1   749.8        977.2   734.0
ff_hot   504.0        635.3   507.4   612.7        822.3   603.9
ff_cold  461.5        562.9   470.1   585.2        742.4   582.7
=======  ===========  ======  ======  ===========  ======  ======

The figures are in uV from 10 kHz to twice the edge. The row model_noise holds
the worst difference within 1 dB, and model_snr_48 now reads 49.45 dB at
ss_hot (50 MHz setting).

Layout of B1: vias that Magic dropped
-------------------------------------

The first drawing of B1 (layout/brivel_bq1.tcl) passed DRC, and LVS found 245
nets in the layout against 63 in the schematic: most gates, sources and drains
were open. Two things removed via cuts. A via whose centre fell between two
points of the 10 nm grid came out 5 nm short of its size, and Magic wrote no cut
into it ("no room for contacts", 284 such areas in the log); the widths of the
PMOS outputs put the top of their strips on a 2.5 nm step. And Magic keeps one
contact type on a spot, so a gate's stack of via1, via2 and via3 at one point
kept only its last via. Every via and every wire's centre line now snaps to
10 nm, the gate stack steps down 0.55 um at each via, and ``make gds`` fails
when Magic's log reports any such problem. Snapping the vias alone left 2.5 nm
slivers of metal3 between the pads and the tracks (640 met3.2 errors), which the
snapped centre lines removed.

Layout of B1: a substrate tie on a signal stub
----------------------------------------------

After the axis gap of the rows was widened for the metal5 trunks, LVS merged A
of both halves into vss. The triode row's substrate tie took its end, and its
via to the vss track, from a fixed half width of 14 um, which the wider row had
outgrown: the via landed on the stub of an R1 strip. Each row's tie now ends at
least 1 um past its outermost unit. In the same bring-up the NMOS mirror row was
listed with four finger pairs a half instead of eight (LVS: W = 26.2 um against
52.3 um), and the row ties that ended 0.1 um from the amplifier's guard ring
broke the licon, li and metal1 spacings; they now stop 0.6 um short of it, and
the ring reaches vss through the substrate.

Wiring capacitance of the drawn B1
----------------------------------

The first drawing ran every net that meets in two channels on metal2 trunks at
both outer sides of the layout, about 200 um from the axis, because the C1
array sets the width. The tracks of Z and A then crossed the whole width in
every channel. Magic's extraction gave 723 fF on each A (ap) and 653 fF on each
Z (zp), against C2 = 0.82 pF at code 0, and the bq1 bench on that netlist read
qp 0.718 (ss_cold) to 0.820 (ff_cold) and fp 92.0 to 109.7 MHz, against
0.916 to 1.002 and 83.3 to 100.7 MHz on the schematic (``signoff sim
signoff/brivel_bq1.toml bq1`` at the five corners). Z and A now run on metal5
trunks beside the axis, over the capacitor arrays, so that their tracks end at
their own devices: A fell to 613 fF and Z to 412 fF. Of what is left on A, 47 fF
lies between the top plate and the bottom plate of each C1 unit beyond the
unit's own model (the extracted fringe of the plates), 96 fF goes to X through
the fixed units, and 95 fF to vss; each switched unit's bottom plate also
carries its own capacitance to the substrate, which an open switch leaves in
series with the unit on A. On Z, 143 fF go to vss and 40 fF to the other Z.

With the metal5 trunks, B1's qp in ``signoff run signoff/brivel.toml`` still read
0.834 (ff_hot) to 0.925 and missed bq1_qp. The wiring on Z lies in parallel with
C2, so C2 was drawn smaller: at 13.0 um a side B1 alone read qp 0.886 to 0.987, at
12.5 um (23% less area, now in circuits/brivel_bq1.spice and drawn) 0.899 to 1.011,
and the whole filter meets every binding row (the document "Extracted B1 against
the schematic"). The wiring does not follow the range code, so the smaller C2 leaves
qp at code 0 at 0.878 and at code 7 at 1.117 (tt), outside the band of the rows
bq1_qp_code0 and bq1_qp_code7, and the pole pair sits 4 to 5% higher against the -90
degree point than on the schematic (bq1_fp_drawn, 93.0 to 104.9 MHz). Both stay
pending. The whole-filter capacitor fit (design/fit_caps.py) was not run: it moves
B1's schematic sides, and the drawn B1 now fixes them. Less wiring on Z, such as
the C2 array beside the amplifier rows instead of below C1, is the next step.

Base units for the wiring of the drawn B1
-----------------------------------------

Each bank (brivel_cbank) has a side of its own for its two base units
(``base_side``, by default the side of the switched units, so B2, B3 and S1 are
unchanged). B1 sets it with c1b and c2b in circuits/brivel_bq1.spice, and the layout
script draws the base units at that side, centred in their own sites of the
common-centroid arrays, with the switched units and dummies setting the pitch. The
fixed wiring on Z and A then comes out of the base units, and the switched units keep
the code's steps.

``python3 scripts/wiring.py`` reads build/extracted/brivel_bq1.spice and gives, for
each Z and A node, the capacitance that does not follow the code (to vss, to the
other half counted twice, to X through the base units' plate fringe, and to every
other net but the own half's node across R2) and the load of the open units at code 0
(what each open unit's bottom plate sees besides its top). The figures below are the
means of the two halves.

Every attempt was measured on its own extraction at tt with ``signoff sim
signoff/brivel.toml bq1_codes`` (codes 0 and 7) and at the five corners with
``signoff sim signoff/brivel_bq1.toml bq1``. Code 2 was run with the bq1 deck at code
2 and fp 80 MHz at the -90 degree point, in a copy of the run folder of the bq1 bench.
On the schematic with the fitted sides the same runs give qp 0.906, 0.947 and 1.006 at
codes 0, 2 and 7.

.. list-table::
   :header-rows: 1
   :widths: 14 18 14 18 18 18

   * - Attempt
     - Sides c1, c1b, c2, c2b (um)
     - Z and A wiring, open load (fF)
     - qp at codes 0, 2, 7 (tt)
     - bq1_qp_drawn, five corners
     - bq1_fp_drawn, five corners (MHz)
   * - 1
     - 23.05, 21.78, 14.29, 12.40
     - 289 and 268, 69 and 174
     - 0.839, 0.934, 1.002
     - 0.860 to 0.940 (2 miss)
     - 96.4 to 106.5 (3 miss)
   * - 2
     - 23.05, 21.56, 14.29, 11.53
     - 285 and 266, 69 and 174
     - 0.852, 0.947, 1.011
     - 0.874 to 0.954 (2 miss)
     - 93.3 to 106.5 (3 miss)
   * - 3
     - 23.05, 20.54, 14.29, 10.81
     - 282 and 258, 69 and 174
     - 0.835, 0.943, 1.010
     - 0.858 to 0.954 (2 miss)
     - 93.7 to 107.8 (4 miss)
   * - 4 (kept)
     - 21.49, 21.49, 14.29, 7.00
     - 267 and 257, 69 and 165
     - 0.949, 0.995, 1.001
     - 0.951 to 0.992
     - 95.0 to 105.4 (ss_hot and ff_hot miss)

Attempt 1 took from the base units the wiring to vss and between the halves, and on A
also the base units' fringe to X. Attempt 2 took every capacitance that does not follow
the code, and attempt 3 also the open units' load. Each lowered qp at code 0 further,
because a capacitance from A to ground does not act like C1, which returns A to X: on
the schematic, 25 fF from the bottom plate of every switched C1 unit to vss (175 fF on
A at code 0) lowered qp at code 0 from 0.906 to 0.871, where the same on the C2 units
gave 0.855. Shrinking C1 for A's wiring is therefore the wrong way.

The kept sizes come from measured steps at tt. With C1 at its fitted side and its base
units less their fringe to X (c1b 22.10), c2b at 10.84 um gave 0.884 and 1.024 at
codes 0 and 7; c2b at 9.50 um moved them by +0.030 and +0.015, and switched C2 units
of 15.0 um by -0.002 and -0.039. The small C2 base units (7.0 um, 102 fF each) take up
the wiring on Z, the open load on Z and what A's wiring to ground costs in qp at code
0. Every C1 unit is drawn at 21.49 um, 13% less area than the fit, because each
extracted unit carries 47 fF of plate fringe to its own bottom plate (4.4%) and the
smaller C1 brings qp at code 7 from 1.024 to 1.001. B1 then runs at code 7 at vc =
1.304 V against the schematic's 1.300 V, and at code 0 at 1.375 V against 1.319 V.
design/fit_caps.py was not run: the whole filter meets every row with the other
sections as fitted (the document "Extracted B1 against the schematic", run E2).

bq1_fp_drawn still misses at ss_hot (code 0, 105.4 MHz) and ff_hot (code 1, 103.2
MHz). At one code the extracted pole pair sits higher against the -90 degree point
than the schematic's: at code 0 and tt, 119.6 MHz against 114.2 MHz. Less wiring was
bounded by taking the extracted capacitors off groups of nets in the bq1 deck's
netlist at code 0 and tt (with the sides of attempt 4 and of a trial with c2 15.76 um
and c2b 7.67 um): without those of the amplifier's inner nets the pole pair read 116.9
MHz instead of 119.1, without those of A and Z 118.1, without those of X 119.1, and
without all of them 116.4 against 119.6. The rest, 2% above the schematic, comes
from the devices as drawn (one-finger units with diffusions of their own), so redrawn
wiring alone would leave ss_hot near 102.6 MHz, and the row stays pending. The lever
left is the amplifier's excess phase itself.

A lean va reference
-------------------

va was a res_high_po divider from vdd, 630 and 195 ohm with the heads, whose 150
ohm absorbed the level shifter's 200 uA and the DC currents of the Z paths. It drew
about 2.13 mA from vdd at tt (from the kit's sheet and head resistance at va =
0.455 V), 3.84 mW of the 25.07 mW that the power bench gave.

va now comes from a divider twenty times higher (16.3 kohm, 108 uA) through an NMOS
follower. The divider sets vr. A diode-connected nfet_01v8_lvt, fed with 10 uA from
vbp, stands on vr, and the follower, of the same type and length and 14 times as
wide, repeats vr at va from the diode's gate, so the two VGS cancel. A sink of seven
vbn units (350 uA) takes the level shifter's current and that of the Z paths, and the
follower gives the rest, 113 to 145 uA over the corners and crossings. The diode's
10 uA lifts vr by about 28 mV through the divider's 2.9 kohm, as the 200 uA lifted the
former va by about 30 mV through 150 ohm, so va keeps its share of vdd and its
corners. The reference draws about 257 uA at tt (divider 108 uA, diode 10 uA, follower
139 uA), which is 0.46 mW, and the power bench reads 21.69 mW (``signoff sim
signoff/brivel.toml power --corner tt``, extracted B1).

A PMOS follower with its source at va would sink the level shifter's current with no
supply current of its own, but it cannot be biased here. One pfet_01v8_lvt of W = 200
um and L = 0.5 um, with its source and well at 0.45 V and its gate at 0 V, carried
70 uA at tt and 2 uA at ss_cold, against the 220 uA needed (a DC sweep of the single
device on each corner's models, in a deck that was not kept), so its gate would have
to sit below vss. A flipped voltage follower would hold va within a few ohms at DC,
but it is a loop of two high-impedance nodes whose poles both fall near 10 MHz by
estimate, so it would need compensation and a stability row. It was not built,
because the open follower holds every row.

The follower's gm is 2.2 to 3.2 mS, so va sees 310 to 460 ohm where the divider gave
150 ohm. The Z paths carry about 20 uA more into va at vc = 0.9 V than at vc = vdd,
and va now rises 5 to 7 mV from vc = vdd to vc = 0.9 V, against 2 to 4 mV with the
divider. That rise lowers output_cm_vc09 at ss_cold, where the row binds, so the
divider was set to put va 2 to 5 mV under its former value at ss_cold and 5 to 8 mV
over it at ff_hot. Both output rows then keep more margin than before. The table gives
each attempt at the five corners of the op bench on the schematics (``signoff sim
signoff/brivel.toml op --corner tt,ss_cold,ss_hot,ff_hot,ff_cold -j 2
--schematic``). The follower's current and gm were read at the same operating points
by a probe deck that was not kept.

.. list-table::
   :header-rows: 1
   :widths: 10 30 15 15 15 15

   * - Attempt
     - Follower, diode, sink, XRvd
     - Follower current (uA)
     - va rise at vc = 0.9 V (mV)
     - out_cm_v_vc09, ss_cold (V)
     - va_v_vc09, ff_hot (V)
   * - 1
     - W/L 72/2, 8/2, six units, l = 15.9 um
     - 72 to 100
     - 12 to 16
     - 0.5515
     - 0.501 (over 0.50)
   * - 2
     - W/L 280/1, 20/1, seven units, l = 15.9 um
     - 117 to 146
     - 5 to 7
     - 0.5513
     - 0.497
   * - 3 (kept)
     - as 2, l = 15.29 um
     - 116 to 145
     - 5 to 7
     - 0.5599
     - 0.484

Attempt 1 ran the follower near 2.5 uA a square, where gm/Id is near 13, and its
current fell by a quarter when the Z paths' current rose. Attempt 2 made it wide enough
for gm/Id near 20 and gave it one more sink unit. Attempt 3 only lowered the divider's
ratio by 12 mV at va.

The kept design against the divider, with the same commands at the same corners
(before: the divider restored in circuits/brivel_bias.spice, or the last ``signoff run
signoff/brivel.toml`` for edge_high, edge_low, thd at ss_hot, snr_50, startup, bq1_qp
and power). The op rows and margins come from the schematics, every other row from the
extracted B1.

.. list-table::
   :header-rows: 1
   :widths: 30 20 25 25

   * - Row or figure
     - Corner
     - Divider
     - Follower
   * - va_v_vc09, va_v_vcdd (V)
     - tt
     - 0.458, 0.455
     - 0.461, 0.455
   * - va_v_vc09, va_v_vcdd (V)
     - ss_cold
     - 0.441, 0.437
     - 0.438, 0.432
   * - va_v_vc09, va_v_vcdd (V)
     - ss_hot
     - 0.439, 0.436
     - 0.443, 0.436
   * - va_v_vc09, va_v_vcdd (V)
     - ff_hot
     - 0.476, 0.474
     - 0.484, 0.479
   * - va_v_vc09, va_v_vcdd (V)
     - ff_cold
     - 0.479, 0.476
     - 0.480, 0.474
   * - output_cm_vc09 (V)
     - ss_cold
     - 0.5581
     - 0.5599
   * - output_cm (V)
     - ff_hot
     - 0.8881
     - 0.8848
   * - smallest amplifier vds margin (mV)
     - ff_hot, vi, vc = 0.9 V
     - 65.3
     - 62.1
   * - bias_vds_margin (mV)
     - ss_hot
     - 197.1
     - 109.4 (the sink)
   * - edge_sigma, 30 samples
     - tt
     - 0.01356
     - 0.01488
   * - mc40_setting (%)
     - tt
     - 0.795
     - 0.899
   * - power (mW)
     - tt
     - 25.07
     - 21.69
   * - edge_high (MHz)
     - ss_hot
     - 61.56
     - 61.54
   * - edge_low (MHz)
     - ff_cold
     - 12.61
     - 12.63
   * - group_delay (%)
     - tt
     - 0.869
     - 0.885
   * - thd_25 (dB)
     - ss_hot, ff_cold
     - -48.28, -48.53
     - -47.98, -48.01
   * - thd_50 (dB)
     - ss_hot, ff_cold
     - -48.97, -55.48
     - -48.70, -55.05
   * - snr_50 (dB)
     - ss_hot
     - 44.97
     - 44.97
   * - startup (%)
     - ss_hot
     - 1.661
     - 1.702
   * - bq1_qp, worst
     - ff_hot
     - 0.9923
     - 0.9922

The rows were run with ``signoff sim signoff/brivel.toml BENCH --corner CORNERS -j 2``
(mc40 with ``--samples 30``). The bias margin now comes from the sink, whose drain sits
at va. THD is 0.3 to 0.5 dB worse at both corners, which fits the higher resistance
that va shows to the even-order common-mode currents of the Z paths. In 30 mismatch
samples of the op bench at tt (``signoff sim signoff/brivel.toml op --corner tt
--samples 30 -j 2``) the sigma of va is 3.28 mV at vc = vdd and 4.57 mV at vc = 0.9 V,
against 3.33 and 3.65 mV with the divider.

At the crossings (``signoff sim benches/crossings/brivel_crossings.toml op --corner
ss_hv_cold,...,tt_vicm055 -j 2 --schematic``, all fourteen) va stays within 0.425 to
0.491 V (0.430 to 0.485 V before), the output common mode within 0.574 to 0.869 V
(0.573 to 0.873 V), and the smallest vds margin is 57.5 mV at ff_rchigh_lv_hot in the
V-I converter at vc = 0.9 V (60.2 mV). ``make crossings`` was run again on the new
reference, and its only misses are the two codetemp figures that it listed before.

The supply bench holds code 2 and vc = 1.5359 V, the tt 40 MHz setting of the mismatch
bench, and reads the edge and va at vdd = 1.71 and 1.89 V (``signoff sim
signoff/brivel.toml supply --corner tt``, extracted B1). It has no row, because the
tuning of vc takes the supply out in use.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Figure
     - Divider
     - Follower
   * - edge at 1.71 V, 1.89 V (MHz)
     - 41.10, 39.38
     - 41.17, 39.37
   * - edge per 100 mV of vdd (%)
     - -2.37
     - -2.48
   * - va at 1.71 V, 1.89 V (V)
     - 0.434, 0.477
     - 0.432, 0.477

va follows vdd at 0.24 V/V with the divider and 0.25 V/V with the follower, and the
edge falls as vdd rises, because
the triode overdrive vc - va - Vth shrinks at fixed vc.

Range code held over temperature
--------------------------------

The code rule took the largest code whose edge at vc = vdd - 0.1 V reached the
target. That left about 8% of edge in hand, while the edge falls 27 to 29% from
-20 to 85 C at fixed vc, so a code picked cold had to step once or twice when the
die warmed up. The hold bench (``signoff sim signoff/brivel.toml hold``), run
with that rule at ss_cold and ff_cold, came 15.5% short of the 25 MHz setting at
85 C at ss with the cold code, which then needed two code steps. The 50 MHz
setting came 10.5% short at ss and 13.4% short at ff, with one step each. Every figure in this section comes from
the extracted B1 with the other blocks as schematics.

The cost of holding was measured first. At the cold corners, thd25 and thd50
were run with the code that the same process picks at 85 C (ss_hot and ff_hot
share the supply and passives of ss_cold and ff_cold), through temporary copies
of the thd25 and thd50 decks that set ``trim_code_fixed``.

.. list-table::
   :header-rows: 1

   * - Corner and bench
     - Code and vc, old rule
     - thd (dB), old rule
     - Code and vc that 85 C needs
     - thd (dB)
   * - ss_cold thd25
     - 5, 1.555 V
     - -53.1
     - 3, 1.375 V
     - -45.9
   * - ss_cold thd50
     - 1, 1.507 V
     - -55.0
     - 0, 1.340 V
     - -46.9
   * - ff_cold thd25
     - 7, 1.501 V
     - -48.5
     - 6, 1.438 V
     - -45.6
   * - ff_cold thd50
     - 3, 1.627 V
     - -55.5
     - 1, 1.361 V
     - -43.9

Every figure keeps at least 3.9 dB from the specification's -40 dB, so the rule
was changed. A probe deck gave the edge of every code at the working floor, at
vdd - 0.1 V and at vdd, at -20 and 85 C. The edge at vdd - 0.1 V cold is 1.26
(ss) to 1.317 (ff) times the edge at vdd hot, and the edge at the floor moves by
only 4 to 10% with temperature.

The first attempt ignored the temperature: the largest code whose edge at
vdd - 0.1 V reaches 1.35 times the target. Because the edge of code 5 cold is
close to that of code 3 hot, no factor can serve both ends, and the hot picks
fell by up to two codes. thd25 read -37.1 dB at ss_hot (code 1, vc 1.304 V) and
thd50 -40.5 dB at ff_hot (code 0, 1.349 V), with -42.0 dB (thd25) at tt. The
attempt was not kept.

The kept rule asks for a headroom that follows the temperature of the pick, 1.35
times the target at -20 C falling linearly to the target itself at 85 C, at
vc = vdd - 0.1 V, with code 0 as before. Hot picks are those of the old rule,
and cold picks are the codes that 85 C needs. In the benches the temperature is
read from Rvc, and in use it comes from the integrator's sensor. thd25 and
thd50 at the five corners (``signoff sim signoff/brivel.toml thd25`` and
``thd50``):

.. list-table::
   :header-rows: 1

   * - Corner
     - thd25 old rule (dB)
     - thd25 new rule (dB)
     - thd50 old rule (dB)
     - thd50 new rule (dB)
   * - tt
     - -52.2 (code 6)
     - -46.7 (code 4)
     - -51.8 (code 1)
     - -51.8 (code 1)
   * - ss_cold
     - -53.1 (code 5)
     - -45.9 (code 3)
     - -55.0 (code 1)
     - -46.9 (code 0)
   * - ss_hot
     - -48.3 (code 3)
     - -48.3 (code 3)
     - -49.0 (code 0)
     - -49.0 (code 0)
   * - ff_hot
     - -50.3 (code 6)
     - -50.3 (code 6)
     - -49.6 (code 1)
     - -49.6 (code 1)
   * - ff_cold
     - -48.5 (code 7)
     - -45.6 (code 6)
     - -55.5 (code 3)
     - -51.2 (code 2)

The worst margins fall from 8.3 to 5.6 dB (thd_25, now at ff_cold) and from 9.0
to 6.9 dB (thd_50, now at ss_cold). snr_25 reads 46.7 dB at worst (ss_cold)
against 46.9 dB, snr_50 44.8 dB (ss_cold) against 45.0 dB, group_delay 3.84%
(ff_hot), stability_25 1.15% (ff_hot) and function 69.7% (ff_hot). The tt 40 MHz
setting moved from code 2 at 1.536 V to code 1 at 1.384 V, and the mismatch
bench now holds those. There, edge_sigma reads 0.0154 against 0.0136 before.
The model bench gives model_edge 0.61% at worst and model_snr_48 49.4 dB at
worst over tt, ss_cold and ff_cold (ss_cold for both).

At the crossing ff_lv_cold (``signoff sim benches/crossings/brivel_crossings.toml``)
the new picks give thd25 -43.1 dB (code 5, 1.338 V) and thd50 -45.1 dB (code 1,
1.317 V), the smallest margins seen. ``make crossings`` was not run again.

The hold bench picks each setting at the corner's temperature, moves to the
other end (both from tt), and bisects vc with the held code from the working
floor at that temperature to vdd. Every setting comes within 0.1% with no code
step.

.. list-table::
   :header-rows: 1

   * - Corner
     - 25 MHz: code, vc at the pick
     - vc at -20 C
     - vc at 85 C
     - 50 MHz: code, vc at the pick
     - vc at -20 C
     - vc at 85 C
     - Working floor
   * - tt
     - 4, 1.458 V
     - 1.385 V
     - 1.581 V
     - 1, 1.514 V
     - 1.423 V
     - 1.677 V
     - 1.211 V (-20 C), 1.256 V (85 C)
   * - ss_cold
     - 3, 1.376 V
     - (pick)
     - 1.565 V
     - 0, 1.340 V
     - (pick)
     - 1.497 V
     - 1.232 V (85 C)
   * - ss_hot
     - 3, 1.566 V
     - 1.375 V
     - (pick)
     - 0, 1.499 V
     - 1.340 V
     - (pick)
     - 1.196 V (-20 C)
   * - ff_hot
     - 6, 1.703 V
     - 1.438 V
     - (pick)
     - 1, 1.541 V
     - 1.361 V
     - (pick)
     - 1.225 V (-20 C)
   * - ff_cold
     - 6, 1.437 V
     - (pick)
     - 1.702 V
     - 2, 1.476 V
     - (pick)
     - 1.813 V
     - 1.280 V (85 C)

The least room is at ff_cold for the 50 MHz setting, where code 2 needs 1.813 V
of the 1.89 V supply at 85 C. At -20 C a held code sits 0.14 to 0.21 V above
the floor.

Output offset trim
------------------

The differential output offset of the untrimmed filter (see Output offset under
mismatch) is taken out by a current DAC at the buffer's common-gate inputs, where
the offsets of the five amplifiers add up. It is set by seven static pins, trim0
to trim6, driven to 0 V or vdd like the range pins. The code is offset binary:
every unit is always on and is steered to one input or the other, so the
common-mode current into the buffer does not depend on the code. Code 64 is the
mid code, 0 sends every unit to i5n and 127 every unit to i5p, and a higher code
raises v(outp) - v(outn). With 64 units on one side and 63 on the other, the mid
code leaves 1.35 mV at tt (the trim_mid_mv figure of the trim_dac bench).

The DAC sources current from PMOS devices, so the buffer's poly sinks were
widened to take its constant share and the common-gate devices keep their 0.2 mA
at the mid code. A sink DAC was not built, because i5p and i5n sit at va (0.26 to
0.29 V since va was lowered). A steering pair below them whose pin gate swings to vdd cannot turn off,
and its tail current source would have about 0.2 V left. Above the inputs the
PMOS tails have more than 0.8 V, enough for a cascode at every corner.

Design
~~~~~~

A replica of the buffer's input (an nfet_01v8_lvt with its gate at vbnc, at the
common-gate devices' current density) holds its source at va across nine
segments of the buffer's load resistor. Its current, va over 19.4 kohm, feeds a
cascoded PMOS diode of 16 units (26 while va was 0.45 V), and every bit's tail is
a cascoded copy of 2^k units. A second replica with seven load segments from vdd
sets the cascode gates, so each unit mirror sits at seven ninths of va below vdd
(six segments and two thirds while va was 0.45 V). Each bit steers
its tail through a pair of lvt devices: the pin's device to i5n, and a device to
i5p whose gate is held at 2/7 of vdd by a poly divider. The unit current is va
over poly resistance, like the buffer's sinks and like its loads, so the output
step tracks the load at every poly corner and the common-mode current keeps
tracking the sinks.

.. list-table::
   :header-rows: 1

   * - Devices
     - Size
     - Why
   * - Unit mirror and cascode
     - W=4.5 L=6, W=4.5 L=1.25 (lvt), about 0.9 uA
     - about 1% unit mismatch, and 0.2 V of Vdsat inside the 0.33 V that the
       cascode bias leaves at ss_cold
   * - Bits
     - 2^k whole units each, in nested subcircuits of two
     - the kit bins each device by its total width, so one device per bit
       put the LSB off its weight
   * - Steering pairs
     - 2 um a unit, L=0.6 (lvt)
     - VSG near Vth, so a bit at vdd keeps its cascode in saturation at
       ss_cold, and under 0.1 pF on each input
   * - Steering reference
     - 2/7 of vdd, seven 0.69 um poly segments, 18 uA
     - low for the cascode at ss_cold, high enough to hold the reference
       side off with its pin at 0 V
   * - Replicas
     - W=4.7 and W=18.8, L=0.25, about 23 uA each
     - the first at the common-gate density; the second wide, so that it
       stays out of triode where vcas is lowest (ss_cold)
   * - Buffer sinks
     - 1.74 kohm (L=14.07 um, was 18.3 um)
     - 63.5 units more than before, va over 8.0 kohm

The DAC draws about 0.19 mA in all. The power bench reads 25.40 mW at tt
(``signoff sim signoff/brivel.toml power --corner tt``), against 25.07 mW in the
results table before the trim.

Attempts
~~~~~~~~

Every figure in this list comes from ngspice on the DAC alone, with i5p and i5n
held at va and the bias generator from its schematic, at the five corners.

1. One device per bit (nf = 2^k fingers of one unit width), with no cascode. The
   LSB came out 8% above its weight (1.045 uA against 0.97 uA). With every unit
   split into two fingers it was 25% above. The kit shifts and bins a device by its total
   width, so an LSB device is not half of the next bit. Not kept. Every weight is
   now built from identical unit instances, which also gives each unit its own
   mismatch draw.
2. Steering devices 1 um a finger at L = 0.5 and 0.6. Several of them stopped
   ngspice with a negative Vsat at every corner (a bin of the lvt model that
   fails below about 1.5 um a finger). Not kept. The steering devices are 2 um a
   finger.
3. No cascode on the tails. A lone unit (W=2 L=4) changed its current by 1.1%
   from 0.4 to 1.3 V of Vsd, and a tail swings about 0.6 V between the two pin
   states. With 0.11 mA in all that would move the common-mode current by about
   1 uA over the code. Not kept, so every unit is cascoded.
4. The cascode bias with a replica of the same width as the first, eight load
   segments from vdd and the reference at 0.3 vdd. At ss_cold a bit at vdd took
   its cascode to 0.080 V against 0.083 V Vdsat. Not kept. With the reference at
   0.28 vdd and the bias replica four times wider, that replica drew more, vcas
   fell, and at ss_cold the replica ran in triode (0.042 V against 0.060 V) with
   the cascode again at the edge (0.072 V against 0.080 V). Not kept. With six
   segments and the reference at 2/7 of vdd (kept) the smallest Vds - Vdsat in
   the DAC is 0.06 V (cascode of bit 6 at vdd, ss_cold).
5. The kept DAC alone: the step between adjacent codes is uniform within
   0.1%, and the common-mode current changes by less than 0.05 uA from code 0 to
   code 127 at every corner (49 to 70 uA a side).
6. Buffer sinks at L = 14.05 um (va over the sum of both currents), in the whole
   filter. The mean common-gate current was 0.3 uA above its former value at the
   mid code at tt, because the mid code puts one unit more on i5p, and the output
   common mode fell by 0.5 mV at ss_cold. At 14.07 um the mean is within 0.06 uA of the former
   200.78 uA at tt.

Figures of the filter
~~~~~~~~~~~~~~~~~~~~~

Every figure below comes from the whole filter with B1 extracted and the other
blocks as schematics, unless it says otherwise. The trim_dac bench holds the
range code and vc of the tt 40 MHz setting (code 2, 1.5359 V), sweeps the 128
codes by operating points and reads the output common mode at both ends of the
code at vc = 0.9 V and at vdd (``signoff sim signoff/brivel.toml trim_dac op
--corner tt,ss_cold,ss_hot,ff_hot,ff_cold -j 2``).

.. list-table::
   :header-rows: 1

   * - Corner
     - Range from the mid code (mV)
     - Step, smallest to largest (mV)
     - Output common mode, codes 0 and 127, vc = 0.9 V (V)
     - Output common mode, codes 0 and 127, vc = vdd (V)
   * - tt
     - -180.4, +177.6
     - 2.809 to 2.825
     - 0.7075, 0.7074
     - 0.7169, 0.7168
   * - ss_cold
     - -176.0, +173.2
     - 2.739 to 2.755
     - 0.5574, 0.5574
     - 0.5690, 0.5689
   * - ss_hot
     - -172.1, +169.4
     - 2.678 to 2.695
     - 0.6035, 0.6034
     - 0.6136, 0.6135
   * - ff_hot
     - -178.6, +175.8
     - 2.780 to 2.795
     - 0.8805, 0.8804
     - 0.8875, 0.8874
   * - ff_cold
     - -184.5, +181.6
     - 2.874 to 2.888
     - 0.8362, 0.8361
     - 0.8448, 0.8447

Seven bits are needed: the step is 2.7 to 2.9 mV, and six bits of it would
reach only about 90 mV. At the mid code the op bench gives output_cm 0.8885 V
(ff_hot) and output_cm_vc09 0.5581 V (ss_cold), against 0.8881 and 0.5581 V
before. The ends of the code take 0.7 mV more of the 8 mV margin at ss_cold.

The trim changes the buffer's node at i5p and i5n. A 1 kHz current into i5p sees
248.5 ohm at tt against 256.0 ohm before, and 313.0 against 323.7 ohm at ss_hot,
because the wider sink lies in parallel. The output for a current at that node
falls by 3.1% (1576 against 1626 ohm at tt), so the filter's gain falls by
0.27 dB. Away from the mid code the two common-gate devices part: at code 0 and
127 one runs at 154 uA and the other at 249 uA (tt), and the input at the lower
current sees 287.5 ohm (362.2 ohm at ss_hot). These figures come from a scratch
deck with the pins of benches/filter.inc, at the tt 40 MHz setting's code and vc.

Distortion was measured with ``signoff sim signoff/brivel.toml thd25 thd50
--corner tt,ss_hot,ff_cold -j 1`` before (main) and after, and at ss_hot again
with the trim pins of the deck moved to other codes.

.. list-table::
   :header-rows: 1

   * - Corner
     - thd25 before
     - thd25 after
     - thd50 before
     - thd50 after
   * - tt
     - -52.20
     - -52.22
     - -51.84
     - -51.83
   * - ss_hot
     - -48.28
     - -48.26
     - -48.97
     - -48.98
   * - ff_cold
     - -48.53
     - -48.53
     - -55.48
     - -55.44

At ss_hot, codes 40 and 88 (about 67 mV of trim either way, near two sigma of the
untrimmed offset) give thd25 -47.47 dB. Codes 0 and 127 give thd25 -44.41 and
-44.53 dB and thd50 -44.88 and -45.02 dB. The row holds at every code, but the
margin shrinks as the trim leaves the mid code, because the common-gate input at
the lower current swings node A of B3 further.

The noise bench at tt (``signoff sim signoff/brivel.toml noise --corner tt``)
gives the trim 0.47% of the output noise at the 25 MHz setting and 0.73% at
50 MHz, all of it thermal. The buffer's share rose from 2.0 to 2.3% and from 2.8
to 3.2%, because the sinks are wider. The output noise fell from 550.0 to
535.1 uV and from 664.7 to 648.2 uV with the gain, and the SNR moved from 47.79
to 47.75 dB and from 45.76 to 45.71 dB. The noise grouping puts the trim in a
block and a group of its own (trim).

Trim under mismatch
~~~~~~~~~~~~~~~~~~~

The offset bench holds the tt 40 MHz setting's range code and vc, sets both
inputs to one DC level, and reads the offset at the mid code. It then bisects the
seven bits from the MSB on the sign of v(outp) - v(outn), each step from one
operating point, and reads the residual at the code found. Each operating point
counts only when both buffer inputs sit within 50 mV of va. The code and the
range code are then held while the deck sets its own temperature to -20 C and to
85 C. At each end benches/trim.inc searches vc for 40 MHz with the range code
fixed (trim_code_fixed), and the residual is read again there. The run
``signoff sim signoff/brivel.toml offset --corner tt --samples 30 -j 2 --out
build/offset`` gave:

.. list-table::
   :header-rows: 1

   * - Figure, 30 samples at tt
     - Value
   * - Untrimmed offset at the mid code, vc = 1.5359 V
     - sigma 36.0 mV, largest 79.4 mV
   * - Codes found
     - 43 to 92
   * - Residual at 27 C (offset_trimmed)
     - largest 2.68 mV (limit 5 mV)
   * - Residual at -20 and 85 C with the code held (offset_drift)
     - largest 5.80 mV (limit 15 mV), at 85 C
   * - vc for 40 MHz at range code 2
     - 1.419 to 1.450 V at -20 C, 1.670 to 1.737 V at 85 C

Range code 2 reaches 40 MHz at 85 C in every sample, with vc at most 1.737 V. The
untrimmed offset here is read at the 40 MHz setting's vc. The 72 mV of the earlier
note was read at vc = vdd.

A sample keeps its mismatch draw across the temperature changes. The deck of
sample 1 was run once more outside signoff with one more read at the end, back at
27 C, the mid code and the setting's vc. That run drew another sample than
signoff's sample 1, because signoff sets the seed outside the deck, but within it
the offset read -9.83181 mV at the start and -9.83181 mV after -20 and 85 C.

The eye about 0 V under mismatch is not measured yet.

PRBS records stopped by the trapezoidal rule
--------------------------------------------

Once the trim DAC was in, the func bench's 100 MBd PRBS7 record stopped at an input
edge at every corner (``signoff run signoff/brivel.toml``, tt near 2.18 us) with a
time step too small, and ngspice named the branch current of the trim6 source.
Driving trim6 through 1 ohm in place of the pin's 1 kohm stopped it in the same way
(near 1.94 us), so the pin's source resistance is not the cause. The same deck with
Gear's integration ran through. The func bench and the deck of ``make
eye-mismatch`` now use Gear's method, and function_tt and function read 69.7 to
72.4% over the five corners (``signoff sim signoff/brivel.toml func --corner
tt,ss_cold,ss_hot,ff_hot,ff_cold``). The first run of ``make eye-mismatch``, with
the trapezoidal rule, lost 19 of 30 samples to the same stop.

Supply sensitivity at the held setting
--------------------------------------

The code rule that holds over temperature runs the tt 40 MHz setting at code 1 and
vc = 1.3844 V, where it ran at code 2 and 1.5359 V. The triode overdrive vc - va -
Vth is then smaller, and the same change of va moves the edge further. The supply
bench (``signoff sim signoff/brivel.toml supply --corner tt``) reads 41.82 MHz at
1.71 V and 38.15 MHz at 1.89 V, -5.09% of the edge per 100 mV of vdd, against
-2.48% at the former setting with the same va follower and -2.37% with the former
divider. vc takes it out in use.

No signal at the bottom of the vc range
---------------------------------------

With va near 0.45 V and the triode bodies on vss, a triode device at vc = 0.9 V sees
a VGS of 0.44 V against a threshold of 0.57 V (tt) and 0.62 V (ss_cold), and the Z
paths take the signal. The vc09 bench (extracted B1) reads the gain at 200 kHz at
vc = 0.9 V 108 dB (ff_hot) to 212 dB (ss_cold) below the 40 MHz setting's, with the
working floor of vc at 1.19 to 1.28 V. Three levers were tried alone on the
schematics (``signoff sim signoff/brivel.toml vc09 --corner tt,ss_cold --schematic``
on copies of the tree, with the bodies driven from an ideal copy of va in the bench
only; floor at tt / ss_cold): bodies tied to va, 1.147 / 1.117 V;
bodies 0.3 V above va, 1.083 / 1.053 V; that with 100 kohm Z paths, 1.036 / 1.020 V.
None reaches 0.9 V, so va itself must fall.

The fourth attempt lowered va to 0.28 V (divider 60.03 and 8.23 um at w = 1.41) and put
the triode bodies on a new bias vtb, 10 uA across 37 kohm of poly between a diode and a
follower of one density, 0.29 V (ff_cold) to 0.36 V (ss_hot) above va, with the triode
row drawn in an isolated p-well over deep n-well. The Z paths rose to 200 kohm. Every
sink on vbn was doubled in width at half its degeneration, the NMOS mirrors went to
W = 36 wo / 7 at L = 0.75, B1 to wo = 48 (K = 1.33), the V-I converter got 2.2 kohm
poly sinks at X and wo = 39.6, the buffer's sinks 1.1 kohm and twice-wide follower
sinks, and the trim diode 22 units. The op bench (schematics) keeps every Vds margin
at 57.6 mV or more and the output common mode at 0.567 to 0.878 V. The whole sign-off
of that revision (``signoff run signoff/brivel.toml``, B1 extracted, 8 cores) met
gain_vc09 at 2.88 dB (ff_hot), with the floor at 0.9 V at every corner, and kept
thd_25 and thd_50 at -40.82 and -40.38 dB (ss_hot), snr_50 at 45.36 dB and power
at 22.34 mW. It missed four rows that the present circuits meet: group_delay
10.28% at ff_hot, bq1_qp_code7 1.085 at tt (the 200 kohm Z paths no longer load B1
where R is largest), trim_range 124.5 mV at ss_cold (the unit fell with va to
0.69 uA, a 2.0 mV step), and function at ff_cold, where ngspice stopped with a time
step too small at 2.2 us. The model bench did not end within its 30 minutes at any
corner, and the spec part of the run took 97 minutes on 8 cores.

Each miss was then taken alone on that revision, with single benches
(``signoff sim signoff/brivel.toml BENCH --corner CORNER``, B1 extracted):

- B1's switched capacitor units drawn apart from its base units, C1 20.30 um and C2
  15.05 um (base units 21.49 and 7.0 um unchanged): bq1_qp_code7 0.981 and
  bq1_qp_code0 0.902 at tt, group_delay 6.87% at ff_hot, 3.69% at tt, 0.83% at
  ss_cold and 3.16% at ff_cold, bq1_qp_drawn 0.912 (ss_hot) and 0.958 (ff_cold),
  thd_25 -41.44 dB at ss_hot, gain_vc09 2.69 dB at ff_hot, and the tune rows at
  ff_hot held. A first step, C2 at 14.68 um alone, gave 1.031 and 9.77%.
- The trim diode at 16 units (about 0.9 uA a unit), seven ninths of va across the
  cascode bias resistor and the buffer's sinks at 1.04 kohm: trim_range 168.7 mV at
  ss_cold and 175.8 mV at ff_hot, a step of 2.67 to 2.80 mV, output_cm 0.568 to
  0.880 V (op bench, schematics), thd_25 and thd_50 at ss_hot unchanged.
- function at ff_cold: the stop falls on an input edge of the PRBS source, where the
  trim pins' sources carry about 0.1 nA of gate current that never settles to the
  1 pA branch tolerance. With ``.option abstol=1e-10`` in the func bench the record
  runs through and gives an eye of 68.1%. The circuit is not at fault.
- The model bench takes 23 minutes at tt on one core on that revision and 22 minutes
  on the present circuits, so its miss came from eight benches sharing eight cores.

The first three changes are in the circuits, and with them the revision meets every
row (``signoff run signoff/brivel.toml`` in CI, with the bench changes of "Sign-off
run time", B1 extracted): gain_vc09 2.69 dB (ff_hot), group_delay 6.89% (ff_hot),
bq1_qp_code7 0.981 and bq1_qp_code0 0.902 (tt), thd_25 -41.42 dB and thd_50
-40.40 dB (ss_hot), snr_50 45.35 dB (ss_hot), function 67.5% (ff_hot), edge_high
60.99 MHz (ss_hot), power 22.40 mW and output_cm 0.569 to 0.880 V. ``make sweeps``
(SIGNOFF PASS on signoff/sweeps/brivel_sweeps.toml) met its rows too: trim_range 168.7 mV (ss_cold), a trim step of 2.67 to 2.83 mV,
offset_trimmed 2.79 mV and offset_drift 6.29 mV over 30 samples, and
temperature_hold 0.087% (ff_hot) with no code step. The stretch row model_snr_48,
SNR at 1% THD on the model, fell to 46.14 dB at ss_hot against 48 dB, because the
model takes the transistors' distortion and thd_50 there now lies 0.4 dB inside its
limit.

Sign-off run time
-----------------

CI stopped at its limit of 120 minutes on the circuits before va was lowered. The
spec part of ``signoff run signoff/brivel.toml`` took 6021 s there, and the model
bench ran out of its 30 minutes at three corners. In the last whole run on 8 cores
here the benches took 45,800 core-seconds, so the run would take over four hours
on 2 cores. Two thirds of it went to five benches: model (9000 s over its five
corners), offset (6700 s over 30 samples), tune (5700 s), func (5700 s) and
trim_dac (3700 s).

The held range code, the trim DAC and the trimmed offset are sweeps of 128 codes,
two temperatures and 30 mismatch samples, so their rows moved to their own
configuration, signoff/sweeps/brivel_sweeps.toml, which ``make sweeps`` runs
outside CI. The other benches compute the same figures with less work:

- The range-code pick halves the codes from 1 to 7 and tries code 0 last, and the
  vc search steps by interpolating the edge against vc, falling back to halving the
  bracket. The stop rule stays at 0.1% of the target. A trim takes about 6 AC
  analyses in place of 10 to 16. A first version of the search left the range code
  undefined when a bench fixes the code, so gdcodes failed at tt with "no
  assignment found". The code is now defined before the pick.
- The tune bench reads each code's edges at the floor and at vdd from the first and
  last points of its tuning law, which ran at the same vc, in place of 16 more AC
  analyses.
- Every operating point of the whole filter failed ngspice's plain Newton try and
  was found by gmin stepping, so every bench now goes straight to it
  (``.option noopiter``).
- The model bench solves with KLU in place of Sparse 1.3, except for its noise
  analyses, and runs each stage's analyses in one deck, 6 ngspice runs in place of 24.
- The func, thd25 and thd50 benches solve with KLU, and their transient step limits
  are doubled, to 0.2 ns for func and 0.4 ns for thd. The func bench's record holds
  one PRBS7 pattern after the 300 ns of settling in place of two. Once settled, the
  output repeats from pattern to pattern, so the eye of one pattern is that of both.
  On records of two patterns the first pattern alone read within 0.001 points of
  both at tt, ss_hot and ff_cold.

Each bench below ran alone on its own core (``signoff sim signoff/brivel.toml
BENCH --corner CORNER -j 1``, B1 extracted) on a machine with every core busy.

=====  =======  ==================  =============  ============  ===========  ==========
Bench  Corner   Figure              Before         After         Time before  Time after
=====  =======  ==================  =============  ============  ===========  ==========
tune   tt       edge_high_mhz       81.9536        81.9536       989 s        620 s
tune   ff_hot   edge_high_mhz       80.7159        80.7159       991 s        639 s
gd40   tt       gd_dev_pct          3.6928 %       3.6816 %      154 s        99 s
gd40   ff_hot   gd_dev_pct          6.8735 %       6.8871 %      173 s        98 s
model  tt       edge_err_pct        0.5721 %       0.5721 %      2030 s       1377 s
model  ff_hot   edge_err_pct        1.50 %         1.44 %        1958 s       1147 s
func   tt       eye_pct             69.819 %       69.737 %      956 s        295 s
func   ss_hot   eye_pct             69.955 %       69.892 %      1007 s       305 s
func   ff_cold  eye_pct             69.347 %       69.275 %      906 s        257 s
thd25  tt       thd_db              -46.198 dB     -46.194 dB    272 s        139 s
thd25  ss_hot   thd_db              -41.424 dB     -41.421 dB    309 s        151 s
thd50  tt       thd_db              -46.525 dB     -46.535 dB    341 s        162 s
thd50  ss_hot   thd_db              -40.400 dB     -40.411 dB    361 s        177 s
=====  =======  ==================  =============  ============  ===========  ==========

The tune bench's edges, tuning law, overlaps and working floor read the same to
every printed digit, and its gains moved by at most 0.002 dB. Its trims stop
elsewhere within the 0.1% rule, so its trim readouts moved by up to 0.13%. The
model bench at tt wrote the same figures and the same model tables. At ff_hot a few
section analyses of B3 at codes 1 to 3 and one of S1 settled on an operating point
that differs under KLU, and 22 of 1369 fitted numbers moved by more than 0.1%, the
largest a zero term by 2.4%. Those nodes are held weakly, such as the switch nodes of
the open capacitor units, so their operating point follows the solver. KLU moved the
tune bench's edges at ff_hot by up to 0.062% for the same reason, so the tune bench
keeps Sparse 1.3. With the code and vc held at tt, KLU alone left thd_25 unchanged
to 0.0001 dB, and the doubled step moved it by 0.002 dB and the eye by 0.07 points.
ngspice 45 runs no noise analysis with KLU, so the snr benches stay on Sparse 1.3.

CI on a clean copy took 3027 s on six cores of this machine (``taskset -c 2-7
.ci/run``, spec part 2832 s, faults 114 s), while two more runs shared it. On two
cores (``taskset -c 0,1``, the other six busy) the spec part alone took 7091 s, so
CI there still takes about 130 minutes, against 90. The model and tune benches and
the trim searches of the other benches take most of what is left.

Distortion hot at the low supply
--------------------------------

On the circuits before va was lowered, the code rule put the 50 MHz setting on
code 0 at tt, 1.71 V and -20 C, because code 1 reached 66.2 MHz at vdd - 0.1 V
against the 67.5 MHz that the headroom of 1.35 asks there. The setting then ran at
vc = 1.273 V, 90 mV above code 0's working floor, and thd50 read -39.93 dB with the
input common mode at 0.55 V. With va at 0.28 V code 1 reaches 69.7 MHz there, so
the rule picks code 1 at vc = 1.165 V, and thd50 reads -47.23 dB (``signoff sim
signoff/brivel.toml thd50 --corner tt --at vdd=1.71 --at temp=-20 --at
vicm=0.45,0.55``, B1 extracted, circuits before the change below). Code 0 held at
that corner (``trim_code_fixed``) sits at vc = 1.029 V and gives -40.15 dB, so the
3.3% by which code 1 clears its headroom is what keeps the setting off code 0. The
row thd_50_lv_cold holds the case in CI.

The same runs at both ends of the input common mode, at every corner, at the four
ends of supply and temperature with tt and at the crossings, found the distortion
thinnest hot at 1.71 V, whatever the code. On the circuits before the change below
(B1 extracted) thd50 at ss_hot read -40.76, -40.39 and -40.08 dB at 0.35, 0.45 and
0.55 V, thd25 at tt, 85 C and 1.71 V -41.92, -41.37 and -40.91 dB, and thd25 at the
crossing ss_rclow_lv_hot (ss transistors, low passives, 1.71 V, 85 C) -39.42, -38.96
and -38.62 dB, a miss. thd50 there read -38.55 and -38.23 dB at 0.45 and 0.55 V on
the schematics. At 1.89 V the same corners kept 3 to 5 dB more.

The third harmonic grows in every section. At the crossing, with code 6 and vc =
1.495 V held and every block from its schematic, the differential current of each
amplifier gave these ratios of third harmonic to fundamental:

=================  ========
Current            HD3 (dB)
=================  ========
V-I output         -72.1
S1 output          -64.8
B1 output          -50.9
B2 output          -45.5
B3 output          -41.3
Filter output      -40.1
=================  ========

The NMOS mirror outputs of the amplifiers drain into Z, which sits at va. At ss_hot
they keep Vds 0.23 V against a Vdsat of 0.117 V, about 40 mV of it taken by their
degeneration, while Z swings about 60 mV. va follows vdd, so the margin shrinks at
1.71 V, and low poly raises the signal current that the V-I resistors set. With the
same code and vc held, single levers moved the output's HD3 from -40.1 dB to -43.8 dB
with the mirror degeneration removed, -41.4 dB with it halved, -43.2 dB with the
mirrors twice as wide and the degeneration halved, -42.9 dB with va about 30 mV
higher and -40.9 dB with the triode devices twice as wide and long. va was not
raised, because the triode devices need it low at vc = 0.9 V (gain_vc09), and the
wider mirrors would load Z and move every fitted capacitor.

Three attempts were measured at the corners that bind:

.. list-table::
   :header-rows: 1

   * - Attempt
     - thd25 at ss_rclow_lv_hot, 0.45 / 0.55 V (dB)
     - thd50 at ss_rclow_lv_hot, 0.45 / 0.55 V (dB)
     - Other rows
   * - 1. V-I resistors 1.34 kohm and their poly sinks 2.4 kohm, schematics
     - -40.68 / -40.35
     - -40.24 / -39.92
     - thd_50 -41.61 dB and snr_50 44.49 dB at ss_hot, against -39.83 and 45.31 dB
       before on the schematics. Misses at 0.55 V.
   * - 2. Mirror degeneration removed, B1 drawn again
     - -42.75 / -42.41
     - not run
     - gain_vc09 3.67 dB at ff_hot against 3 dB, because the mirror outputs lose
       resistance that shunts the signal at Z where the triode devices are several
       kohm. snr_50 43.08 dB at ss_hot and group_delay 8.19% at ff_hot.
   * - 3. Both, with the degeneration halved, B1 drawn again
     - -41.94 / -41.61
     - -42.19 / -41.86
     - thd_50 -43.78 dB, snr_50 44.17 dB at ss_hot, gain_vc09 2.78 dB at ff_hot.

Attempt 1 ran with ``signoff sim ... --schematic`` on a copy of the tree, attempts 2
and 3 with B1 extracted from its layout built again. The third is in the circuits.

With the third attempt in the circuits, the tt 40 MHz setting moved to code 2 at
vc = 1.2598 V (gd40 at tt, B1 extracted), which benches/setting40.inc now holds.
``signoff run signoff/brivel.toml`` (B1 extracted) met every row: thd_25 -44.88 dB
and thd_50 -43.78 dB at ss_hot, thd_50_lv_cold -49.38 dB (code 1, vc = 1.157 V),
snr_50 44.17 dB at ss_hot, gain_vc09 2.78 dB and group_delay 6.66% at ff_hot,
function 67.93% at ff_hot, edge_high 62.64 MHz at ss_hot and power 22.41 mW. The
stretch row model_snr_48 reads 46.51 dB at ss_hot. ``signoff run
signoff/sweeps/brivel_sweeps.toml`` passed with trim_range 168.6 mV at ss_cold,
offset_trimmed 2.51 mV and offset_drift 7.31 mV over 30 samples, and
temperature_hold 0.093% at ss_cold. B1 alone (``signoff run
signoff/brivel_bq1.toml``) reads bq1_fp_drawn 99.05 to 107.89 MHz, as before.

Mismatch still spreads the distortion. thd25 at ss_hot over 10 mismatch samples
(``signoff sim signoff/brivel.toml thd25 --corner ss_hot --samples 10``, B1
extracted, trim at the mid code with no offset trim) reads -46.33 to -35.09 dB, and
2 samples lie above -40 dB. On the circuits before the change, 5 of 10 samples did,
the worst at -34.68 dB (schematics). The specification's THD rows are judged at the
corners without mismatch, and this spread is listed as open.

``make crossings`` on the present circuits (B1 extracted, 50 minutes with
``CROSSINGS_JOBS=8``) holds thd25 and thd50 at every crossing and at both ends of the
input common mode, the thinnest at -41.6 dB (thd25) and -41.9 dB (thd50) at
ss_rclow_lv_hot with 0.55 V in. It also found two misses. vtb lies 0.383 to 0.400 V above va at
the fast crossings with high passives. It comes from the bias generator, which the
change left alone, and its rows in the operating-point table read as before at the
five corners. B1's qp reads 0.866 at ss_rclow_lv_hot, and 0.859 on the circuits
before the change. Both are listed as open.
