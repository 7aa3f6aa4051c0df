Design review
=============

The plan of Brivel was reviewed by reading before any circuit existed, and a
second reading of the plan and the specification followed. The table below
keeps every case that held, the fix now in the circuits, and the run that
shows the fix. A run marked *not run yet* has no bench or has not been run at
the corners that the case names.

Severity is the row that the case would fail: *blocks* means a binding row
fails without the fix, *risks* means the row had no margin, and *minor* means
a cost with no row at stake.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Run that covers it
   * - R1
     - The top of the tuning range was centred on tt. Mobility, high MIM and
       higher Rin then put ss_hot near 40 MHz at vc = vdd.
     - blocks edge_high
     - The capacitors are sized so that ss_hot reaches at least 52 MHz at
       vc = 1.71 V. The 60 MHz row stays a stretch row.
     - tune at every corner (``signoff run``). B1 fp and qp against vc at
       ss_hot and ff_cold: the bq1 bench runs at one setting a corner only,
       so the sweep against vc is not run yet.
   * - R2
     - At the 25 MHz setting at ff_cold the triode devices have 0.10 to
       0.14 V of overdrive, and Z swings by I (R1 + R2), so the planned
       signal current pinches them off.
     - blocks thd_25
     - The V-I converter sets the peak signal current to about 26 uA per
       side (3.6 kohm res_high_po at 100 mV peak, K = 0.8).
     - thd25 at ff_cold, which prints the peak Z and A swings. It misses at
       -20.7 dB and is on the pending list. The ratio Vds/(Vov/n) of each
       triode device is not printed yet.
   * - R3
     - With the smaller signal current of R2 the plan's own SNR sum gave 37
       to 41 dB at the 50 MHz setting.
     - blocks snr_50
     - Degenerated sinks (res_high_po) in every amplifier, no current
       sources at Z, common-gate inputs at about 0.5 mA.
     - snr50 at ss_hot, which misses at 38.7 dB and is on the pending list.
       The listing of each device's .noise contribution is not part of a
       bench yet.
   * - R4
     - A 2% step row at vc = vdd fails from the amplifier's excess phase
       alone.
     - blocks stability
     - The stability row holds overshoot to 10% at vc = vdd. The response
       shape is held by the group delay and eye rows, and the capacitors are
       fitted at the tt 40 MHz setting with the excess phase included.
     - step at every corner.
   * - R5
     - The kit's pfet_01v8 needs VSG of 1.15 to 1.4 V as a diode at 0.5 mA,
       which leaves the common-gate input no headroom.
     - blocks every row
     - Every PMOS in the signal path is pfet_01v8_lvt with L of 0.35 um, and
       va is about 0.45 V.
     - ``make op`` (doc/op_table.md), whose smallest margin is 66 mV at
       ff_hot. The devices bench runs by ``signoff sim`` only, since no row
       uses it.
   * - R6
     - The output was the voltage across B3's triode pair, with HD3 near
       -40 dB and a gain that followed the tuning.
     - risks thd_25
     - The buffer ends B3 on a common-gate input at va, converts the current
       on res_high_po loads and drives NMOS followers.
     - thd25 at tt and ff_cold. The passband gain still moves with vc
       because of the Z paths of R8 (see doc/design_notes.rst).
   * - R7
     - Cascoded sources at Z to cancel DC cost noise, capacitance and power
       and are not needed.
     - minor
     - No sources at Z. The other half's PMOS output sources the current
       that the own NMOS output sinks.
     - ``make op`` prints Z - va at every corner: within 16 mV at vc = vdd,
       but 47 to 85 mV at vc = 0.9 V. The .noise listing is
       not part of a bench yet.
   * - R8
     - At vc = 0.9 V the triode devices are off, and a small imbalance of
       the Z currents drives Z and A to a rail.
     - risks edge_low
     - Each Z has a 20 kohm res_high_po path to va, which does not depend on
       vc.
     - tune at every corner prints Z, A and X against va at vc = 0.9 V and
       vc = vdd. The same with mismatch samples is not run yet.
   * - R9
     - The PMOS follower's output common mode left its tail no headroom at
       ss_cold and ff_hot.
     - risks thd and function
     - res_high_po loads and NMOS followers, output common mode 0.55 to
       0.9 V.
     - ``make op`` prints the output common mode at every corner. It is
       0.41 V at ss_cold, below the range, and stays on the pending list.
   * - S1
     - At unity gain B1 cannot reach qp = 1.13 once Rin is included. Its qp
       is at most 0.5 sqrt(1 + (R1' || R2)/Rin) with R1' = R1 + Rin, which is
       1.03 at R = 650 ohm and about 1.14 at the 840 ohm of the tt 40 MHz
       setting (``python3 design/sections.py --bound``). No locked row
       measures qp.
     - blocks group_delay and function at the fast corners
     - B1's amplifier has K = 1.25 (output width 54 um against 43 um), and
       the V-I converter's K = 0.8 takes the gain back, so every network
       carries the same current.
     - bq1 (row bq1_qp of the project's configuration), step25 (row
       stability_25), and the planted fault that sets B1 back to unity
       gain.
