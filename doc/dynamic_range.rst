Dynamic range
=============

Distortion in Brivel comes from the triode devices, whose resistance bends once
the swing across them approaches their overdrive, and noise comes from the
current amplifiers. The design point trades the two through the signal current,
which the 1.8 kohm V-I resistors set to 56 uA peak a side at 400 mVppd (44 uA in
every network after the V-I converter's K = 0.8). The range code keeps the
overdrive high at every setting, so the signal current could be doubled over the
first cut. Every figure below comes from the schematic netlists, from
``signoff run signoff/brivel.toml`` unless another bench is named.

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
     - 5, 1.586 V, 0.57 V
     - 2, 1.561 V, 0.55 V
     - 1, 1.545 V, 0.53 V
   * - ss_cold
     - 5, 1.578 V, 0.50 V
     - 2, 1.552 V, 0.48 V
     - 1, 1.535 V, 0.46 V
   * - ss_hot
     - 3, 1.598 V, 0.61 V
     - 0, 1.397 V, 0.41 V
     - 0, 1.535 V, 0.55 V
   * - ff_hot
     - 6, 1.734 V, 0.79 V
     - 2, 1.585 V, 0.64 V
     - 1, 1.573 V, 0.63 V
   * - ff_cold
     - 7, 1.526 V, 0.49 V
     - 5, 1.733 V, 0.70 V
     - 3, 1.647 V, 0.61 V

With one set of capacitors the 25 MHz setting ran at 0.125 V at ff_cold. The
lowest overdrive is now 0.41 V, at the 40 MHz setting at ss_hot, where code 0
is the only code that reaches 40 MHz.

Swing against overdrive
-----------------------

The thd25 bench prints the peak swing of every Z and A. B1's Z swings by 37 to
63 mV and B3's A by 29 to 47 mV, the largest in the filter, at every corner. Z
swings by the signal current times R1 + R2, which stays well under the overdrive
divided by n (about 1.2) at every setting above.

.. list-table::
   :header-rows: 1

   * - Corner
     - thd25 (dB)
     - thd50 (dB)
     - B1 Z swing at 25 MHz (mV)
     - B3 A swing at 25 MHz (mV)
   * - tt
     - -49.5
     - -51.6
     - 52.7
     - 39.7
   * - ss_cold
     - -53.2
     - -55.4
     - 37.2
     - 29.3
   * - ss_hot
     - -47.8
     - -48.6
     - 58.3
     - 44.9
   * - ff_hot
     - -49.1
     - -48.5
     - 63.3
     - 47.4
   * - ff_cold
     - -48.0
     - -54.9
     - 53.1
     - 37.4

Both rows keep more than 7.5 dB of margin to the specification's -40 dB.

Noise
-----

The noise bench (``signoff sim signoff/brivel.toml noise --corner tt``) shares
the output noise among device groups from the .noise listing of every device.
At tt and the 50 MHz setting the total is 717 uV and the shares of the noise
power are:

.. list-table::
   :header-rows: 1

   * - Group
     - Thermal (%)
     - Flicker (%)
   * - NMOS signal mirrors
     - 12.0
     - 24.3
   * - Input sinks with their resistors
     - 13.5
     - 8.1
   * - PMOS diodes
     - 11.8
     - 3.7
   * - PMOS outputs
     - 10.3
     - 2.3
   * - Mirror degeneration
     - 10.0
     - 0
   * - Output buffer
     - 1.6
     - 0
   * - Triode devices
     - 0.9
     - 0
   * - V-I resistors, Z paths, cascodes, range switches, bias
     - 1.4
     - 0

By block the V-I converter makes 26%, S1 26%, B1 20%, B2 12% and B3 14%. Flicker
is 39% of the total. Before the range code the same bench gave 2281 uV at tt with
the NMOS mirrors at 12.3% thermal and 25.7% flicker and flicker at 40% in all, so
the shares barely moved. SNR rose because the signal did. snr50 reads 44.6 dB at
tt and 43.8 dB at ss_hot, the worst corner, and snr25 45.8 dB at ss_cold.

Current capacity and headroom
-----------------------------

Each amplifier half carries 0.5 mA in its input branch and about 0.4 mA in each
output (0.5 mA in B1), against a peak signal current of 44 uA (55 uA in B1 with
K = 1.25), so the modulation stays under 0.11. The buffer's inputs carry 0.3 mA
against the same 44 uA. The op bench gives the smallest Vds - Vdsat of every
block at every corner in doc/op_table.md, which ``make op`` writes.

Power
-----

The power bench reads 26.6 mW at tt at the 40 MHz setting, against the
specification's 40 mW, 0.1 mW above the first cut.
