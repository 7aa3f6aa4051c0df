Design review
=============

The plan of Brivel was reviewed by reading before any circuit existed, and a
second reading of the plan and the specification followed. After the first cut
the levers that keep one set of capacitors were read (F1 to F5), the range code
of the plan was read (G1 to G4), and the range code as built, with its code,
units and switch widths, was read once more by a reader who had no part in it and
had only the specification and the plan (H1 to H5). Once every binding row was
met, the built filter was read as an integrator of the receiver would read it
(J1 to J5, and the operating-point table), and the revision that answers it was
read before it was built (K1 to K5). The bottom of the vc range was read once
more after the filter was found to pass no signal there (L1). The table below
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
       ss_hot and ff_cold: the b1_terms bench (``make budget``), whose
       figures are in the error budget.
   * - R2
     - At the 25 MHz setting at ff_cold the triode devices have 0.10 to
       0.14 V of overdrive, and Z swings by I (R1 + R2), so the planned
       signal current pinches them off.
     - blocks thd_25
     - The V-I converter sets the peak signal current to about 26 uA per
       side (3.6 kohm res_high_po at 100 mV peak, K = 0.8).
     - thd25 at every corner, which prints the peak Z and A swings: -48.3 dB
       worst (ss_hot) with the range code. The ratio Vds/(Vov/n) of each
       triode device is not printed; doc/dynamic_range.rst compares the
       swings with the overdrive.
   * - R3
     - With the smaller signal current of R2 the plan's own SNR sum gave 37
       to 41 dB at the 50 MHz setting.
     - blocks snr_50
     - Degenerated sinks (res_high_po) in every amplifier, no current
       sources at Z, common-gate inputs at about 0.5 mA.
     - snr50 at ss_hot, 45.0 dB with the signal current of the range code.
       The noise bench shares the output noise among device groups.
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
       va is about 0.28 V.
     - ``make op`` (doc/op_table.md), whose smallest margin is 57.6 mV at
       ss_hot (the bias generator). The devices bench runs by ``signoff sim`` only, since no row
       uses it.
   * - R6
     - The output was the voltage across B3's triode pair, with HD3 near
       -40 dB and a gain that followed the tuning.
     - risks thd_25
     - The buffer ends B3 on a common-gate input at va, converts the current
       on res_high_po loads and drives NMOS followers.
     - thd25 at every corner, and the row gain_spread, which holds the
       passband gain over the 25, 40 and 50 MHz settings within 2 dB.
   * - R7
     - Cascoded sources at Z to cancel DC cost noise, capacitance and power
       and are not needed.
     - minor
     - No sources at Z. The other half's PMOS output sources the current
       that the own NMOS output sinks.
     - ``make op`` prints Z - va at every corner: within 18.8 mV at vc = vdd
       and 26.8 mV at vc = 0.9 V. The .noise listing is
       not part of a bench yet.
   * - R8
     - Where the triode devices are off, a small imbalance of the Z
       currents drives Z and A to a rail.
     - risks edge_low
     - Each Z has a 200 kohm res_high_po path to va, which does not depend on
       vc, and the triode devices now conduct down to vc = 0.9 V.
     - tune at every corner prints Z, A and X against va at vc = 0.9 V and
       vc = vdd. The same with mismatch samples is not run yet.
   * - R9
     - The PMOS follower's output common mode left its tail no headroom at
       ss_cold and ff_hot.
     - risks thd and function
     - res_high_po loads and NMOS followers, output common mode 0.55 to
       0.9 V.
     - The rows output_cm and output_cm_vc09 at every corner: 0.558 V
       (ss_cold) to 0.888 V (ff_hot) since the buffer was redrawn.
   * - S1
     - At unity gain B1 cannot reach qp = 1.13 once Rin is included. Its qp
       is at most 0.5 sqrt(1 + (R1' || R2)/Rin) with R1' = R1 + Rin, which is
       1.03 at R = 650 ohm and about 1.14 at the 840 ohm of the tt 40 MHz
       setting (``python3 design/sections.py --bound``). No locked row
       measures qp.
     - blocks group_delay and function at the fast corners
     - B1's amplifier has K = 1.33 (output width 48 um against 36.6 um), so
       B2, B3 and the buffer carry 1.33 times the current of S1.
     - bq1 (row bq1_qp of the project's configuration), step25 (row
       stability_25), and the planted fault that sets B1 back to unity
       gain.
   * - F1
     - Halving R against a fixed Rin gains about 4.6 dB of thd25 at ff_cold, so one set of capacitors cannot close 24 dB.
     - blocks thd_25
     - The capacitor range code, which raises the overdrive at the 25 MHz setting.
     - thd25 at every corner with the code rule: -48.3 dB worst (ss_hot).
   * - F2
     - Halving Rin needs 0.30 V of sink degeneration, which the sinks at ss_hot do not have.
     - risks snr and headroom
     - Rin was left as it was. The signal current rose instead.
     - op at every corner (doc/op_table.md), written by ``make op``.
   * - F3
     - Larger mirrors and a quieter V-I amplifier reach about 40.5 dB of snr50 at ss_cold, short of 42 dB.
     - blocks snr_50
     - The linearity freed by the range code and the buffer buys SNR through a signal current three times that of the first cut (1.2 kohm V-I resistors). The noise levers were not needed.
     - snr25 and snr50 at every corner: 45.0 dB worst (ss_hot); the noise bench.
   * - F4
     - 200 kohm Z paths turn the systematic Z imbalance into up to 0.85 V at Z.
     - risks edge_low and start-up
     - The Z paths stayed at 20 kohm while the triode devices turned off at vc = 0.9 V. Since they conduct there (L1), the paths are 200 kohm and the triode network holds each Z.
     - gain_spread and gain_vc09 at every corner, and the op bench's Z offsets at vc = 0.9 V (26.8 mV worst). ``make mismatch`` was not run again on these circuits.
   * - F5
     - Wider inputs and twice longer mirrors add about 9 degrees of phase at the top pole of B1.
     - risks stability and group_delay
     - The amplifier was not changed.
     - step at every corner, 2.9% worst (ff_cold).
   * - G1
     - A code rule with vc at most vdd - 0.1 V loses the 50 MHz setting at ss_hot.
     - blocks thd_50, snr_50 and atten_50 at ss_hot
     - Code 0 may use vc up to vdd. The top of the range at ss_hot is 60.7 MHz with the open switches.
     - tune at ss_hot; thd50, snr50 and atten50 run at code 0 there.
   * - G2
     - A largest code of 3 leaves the fast corners no room to raise the signal current.
     - blocks snr_50 or thd_25
     - Three bits, C = C0 (1 + code / 2), from 1 to 4.5 times.
     - thd25 at ff_cold runs at code 7 and 0.47 V of overdrive.
   * - G3
     - Each corner picks its own code, so a code picked cold may not reach the setting hot.
     - risks the 25 MHz setting in use
     - Adjacent codes overlap by 36% or more at every corner (row code_overlap), so a loop can step the code with hysteresis.
     - tune at every corner; the crossing that picks the code cold and runs it hot, in ``make crossings``: the edge falls by 27 to 29% from -20 to 85 C, and the rule then steps up to two codes, which is listed as open.
   * - G4
     - The open switches load node A and move the qp and fp of B1 between code 0 and code 7.
     - risks bq1_qp
     - Switch widths of 40 and 25 um per pF, chosen by running B1 at codes 0, 1 and 7 with four widths, and the capacitors refitted on the whole filter.
     - group_delay_code0 and group_delay_code7 at tt, and bq1_qp_code0 (0.896) and bq1_qp_code7 (1.002) at tt from the bq1_codes bench; the open and closed switch terms of ``make budget``.
   * - H1
     - Open switches at 60 and 40 um per pF leave about 14% of C1 on node A at code 0, so the qp of B1 would move by 17% from code 0 to code 7.
     - risks group_delay
     - The switches were built at 40 and 25 um per pF, where B1 alone moved by 1.6% from code 0 to code 7 before the refit.
     - group_delay_code0 and group_delay_code7 at tt; gd40 at every corner, 3.5% worst.
   * - H2
     - At ss_cold the 50 MHz setting may fall to code 0 at low overdrive, and thd50 then binds there.
     - risks thd_50 and snr_50
     - None needed. ss_cold runs the 50 MHz setting at code 1 and 0.44 V.
     - thd50 at ss_cold, -55.3 dB.
   * - H3
     - A C1 of 4.3 pF would need units over 30 um a side.
     - minor
     - Does not hold. The largest unit is 23.0 um a side (B1 C1).
     - the circuits; the layout of B1.
   * - H4
     - The model and the mismatch bench must know the code.
     - minor
     - mc40 holds the code and vc of the tt 40 MHz setting, and the row mc40_setting holds its edge within 3% of 40 MHz. The model bench runs the transistors at each setting with the code rule of the other benches, and the model at the same code and vc.
     - mc40_setting at tt; model_edge at every corner.
   * - H5
     - The plan gave the last code step as 1.11 instead of 9/8.
     - minor
     - No circuit is affected.
     - none
   * - L1
     - B1 has the highest qp, and the second-order error of its triode devices cancels only if both halves are alike; unequal wiring of the halves leaves a difference in their Z and A loads.
     - risks bq1_qp and thd_25
     - Each row of layout/brivel_bq1.tcl is given for the p half and drawn again as its mirror about the axis with the p and n nets swapped; the trunks at the outer sides and the metal5 trunks of Z and A are mirrored too. Only the cross-coupled cascode outputs (Mc2) make the Z tracks of a channel unequal in height.
     - lvs of ``signoff run signoff/brivel_bq1.toml``; ``python3 scripts/wiring.py`` on its extraction gives 260 and 255 fF of fixed wiring on ap and an, 268 and 265 fF on zp and zn (C2 base units of 7.0 um).
   * - L2
     - Mirrors whose devices lie apart follow the process gradient, and row ends etch unlike the middle.
     - risks edge_sigma and power
     - Every mirror is a row of one-finger units: the PMOS diode with its two outputs interleaved (O1 D O2 D), the NMOS mirror input and output alternating, the two PMOS cascodes in O1 O2 O2 O1 order. Each transistor row ends in a dummy tied to its bulk, which LVS drops as a shorted dummy.
     - lvs and drc of ``signoff run signoff/brivel_bq1.toml``; mc40 on the extracted B1 (``signoff run signoff/brivel.toml``).
   * - L3
     - The capacitor ratios set fp and qp, and the range units must step alike on both sides.
     - risks bq1_qp and group_delay
     - C1 and C2 are each an array of two rows of nine MIM units, the p and n units point-symmetric about the array's centre so that their centroids share x (and every switched group of two or four units shares its centroid too), ringed by dummy units whose plates are tied to vss. The switched units are equal; the two base units of each bank may be smaller and sit centred in their own sites at the array's middle. Each range switch sits in the column gap beside its unit, with a substrate tie beside it.
     - lvs of ``signoff run signoff/brivel_bq1.toml``; bq1_qp_code0 and bq1_qp_code7 on the extracted B1 at tt.
   * - L4
     - At 1.71 V the rule put 50 MHz on code 0 near its floor cold, and the mirrors at Z lacked Vds hot.
     - risks thd_50, thd_25
     - Code 1 reaches cold, V-I 1.34 kohm, mirror degeneration halved.
     - thd_50_lv_cold, ``make crossings``.
