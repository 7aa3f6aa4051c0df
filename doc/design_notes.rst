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

At the 25 MHz setting the triode devices run at about 0.16 V of overdrive at
tt, near moderate inversion, and the third harmonic grows section by section
(S1 -67 dB, after B1 -45 dB, after B2 -33 dB, after B3 -28 dB). thd25 reads
-26.6 dB against the specification's -40 dB. The even harmonics cancel to
below -118 dB, so the two halves are symmetric. Raising K to unity in every
amplifier during the cascode fix raised the signal in the later networks by
about 6 dB and made this worse. This is not fixed yet.

Splitting each triode resistor into two devices in series, to halve the Vds of
each, was tried once. At equal gate area (two W = 20, L = 0.5 devices) thd25
stayed at -27.6 dB at tt. At four times the gate area (two W = 40, L = 1
devices) it reached -36.1 dB, but only because the added channel capacitance
moved the 40 MHz setting up to vc = 1.42 V, and with the capacitors 20%
smaller ss_hot still reached only 46 MHz at the top of the range. The swing
across each device (signal current times R) and the overdrive at the 25 MHz
setting both have to change, so the remaining levers are the signal current,
which SNR needs, and a lower R with larger capacitors, which needs a lower
amplifier Rin to keep the fastest sections in shape.

Noise
-----

The .noise listing of the 50 MHz setting (tt, before the NMOS mirrors were
widened) put 45% of the output noise in flicker noise, most of it in the NMOS
signal mirrors at L = 0.25. The wider mirrors raised snr50 from 35.6 to
39.2 dB. The remaining 2.8 dB is not found yet.

Passband gain follows the tuning
--------------------------------

Each Z has a 20 kohm path to va, which holds the operating point when the
triode devices are off at vc = 0.9 V. The same path takes a share of the
current that is larger when the triode devices are high in resistance, so
the passband gain is lower at the 25 MHz setting than at 50 MHz. A larger
resistor needs the DC imbalance of the Z currents (now about 3 uA, Z 60 to
90 mV above va at vc = 0.9 V) to shrink first. This is not fixed yet.

Output common mode at the slow corners
--------------------------------------

The buffer's output common mode is 0.41 to 0.45 V at ss_cold and ss_hot,
below the 0.55 V that the port table gives, and 0.85 V at ff_hot and
ff_cold. The load drop and the follower's VGS both move with the corner,
and the spread is wider than the window. This is not fixed yet.
