Dynamic range
=============

Distortion in Brivel comes from the triode devices, whose resistance bends once
the swing across them approaches their overdrive, and noise comes from the
current amplifiers. The design point trades the two through the signal current,
which the 1.2 kohm V-I resistors set to 83 uA peak a side at 400 mVppd. S1 and
B1 carry that current, B2, B3 and the buffer 1.25 times it after B1's raised
gain. The range code keeps the overdrive high at every setting, so the signal
current could be tripled over the first cut. Every figure below comes from the schematic netlists, from
``signoff run signoff/brivel.toml`` unless another bench is named, on the circuits with va
near 0.45 V and the triode bodies on vss. The page has not been made again since va was
lowered to 0.28 V and the bodies moved to vtb (signoff/pending, records_not_remade).

Overdrive at each setting
-------------------------

The overdrive is vc - va - Vth, with va taken as 0.45 V and Vth of the triode
device with its source at va from the devices bench (tt 0.565 V, ss_cold 0.625 V,
ss_hot 0.538 V, ff_hot 0.496 V, ff_cold 0.583 V). The code and vc are those that
the trim search picked in the thd25, gd40 and thd50 benches.

.. list-table::
   :header-rows: 1

   * - Corner
     - 25 MHz: code, vc, overdrive
     - 40 MHz: code, vc, overdrive
     - 50 MHz: code, vc, overdrive
   * - tt
     - 6, 1.672 V, 0.66 V
     - 2, 1.536 V, 0.52 V
     - 1, 1.525 V, 0.51 V
   * - ss_cold
     - 5, 1.556 V, 0.48 V
     - 2, 1.532 V, 0.46 V
     - 1, 1.518 V, 0.44 V
   * - ss_hot
     - 3, 1.568 V, 0.58 V
     - 1, 1.602 V, 0.61 V
     - 0, 1.519 V, 0.53 V
   * - ff_hot
     - 6, 1.700 V, 0.75 V
     - 3, 1.766 V, 0.82 V
     - 1, 1.548 V, 0.60 V
   * - ff_cold
     - 7, 1.498 V, 0.47 V
     - 5, 1.714 V, 0.68 V
     - 3, 1.630 V, 0.60 V

With one set of capacitors the 25 MHz setting ran at 0.125 V at ff_cold. The
lowest overdrive is now 0.44 V, at the 50 MHz setting at ss_cold.

Swing against overdrive
-----------------------

The thd25 bench prints the peak swing of every Z and A. B1's Z swings by 40 to
67 mV at the 25 MHz setting, the largest in the filter, and B3's A by 26 to
40 mV. Z swings by the signal current times R1 + R2, which stays well under the
overdrive divided by n (about 1.2) at every setting above.

.. list-table::
   :header-rows: 1

   * - Corner
     - thd25 (dB)
     - thd50 (dB)
     - B1 Z swing at 25 MHz (mV)
     - B3 A swing at 25 MHz (mV)
   * - tt
     - -52.2
     - -52.2
     - 49.5
     - 32.5
   * - ss_cold
     - -53.1
     - -55.3
     - 40.2
     - 26.2
   * - ss_hot
     - -48.3
     - -49.4
     - 63.3
     - 39.2
   * - ff_hot
     - -50.4
     - -49.9
     - 67.2
     - 40.3
   * - ff_cold
     - -48.5
     - -55.7
     - 57.6
     - 32.1

Both rows keep more than 8 dB of margin to the specification's -40 dB.

Noise
-----

The noise bench (``signoff sim signoff/brivel.toml noise --corner tt``) shares
the output noise among device groups from the .noise listing of every device.
At tt and the 50 MHz setting the total is 667 uV and the shares of the noise
power are:

.. list-table::
   :header-rows: 1

   * - Group
     - Thermal (%)
     - Flicker (%)
   * - NMOS signal mirrors
     - 12.9
     - 25.0
   * - Input sinks with their resistors
     - 12.2
     - 7.1
   * - PMOS diodes
     - 10.8
     - 3.3
   * - PMOS outputs
     - 10.5
     - 2.2
   * - Mirror degeneration
     - 10.4
     - 0
   * - Output buffer
     - 2.8
     - 0
   * - Triode devices
     - 1.3
     - 0
   * - V-I resistors, Z paths, inputs, cascodes, range switches, bias
     - 1.4
     - 0

By block the V-I converter makes 17%, S1 18%, B1 19%, B2 17% and B3 26%. Flicker
is 38% of the total. Before the range code the same bench gave 2281 uV at tt,
with the NMOS mirrors at 12.3% thermal and 25.7% flicker and flicker at 40% in
all, so the shares barely moved. SNR rose because the signal did. snr50 reads
45.8 dB at tt and 45.0 dB at ss_hot, the worst corner, and snr25 46.9 dB at
ss_cold.

Current capacity and headroom
-----------------------------

Each amplifier half carries 0.5 mA in its input branch and about 0.34 mA in each
output (0.42 mA in B1), against a peak signal current of 83 uA in S1 and B1 and
104 uA after B1, so the modulation of the amplifiers' branches stays under 0.31.
The buffer's inputs carry 0.2 mA against 104 uA, a modulation of 0.52, which is
where the current capacity is closest. The thd rows above include it. The op bench gives the smallest Vds - Vdsat of every
block at every corner in doc/op_table.md, which ``make op`` writes.

Power
-----

The power bench reads 25.1 mW at tt at the 40 MHz setting, against the
specification's 40 mW, 1.4 mW below the first cut.
