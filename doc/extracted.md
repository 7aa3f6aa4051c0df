# Extracted B1 against the schematic

Each row of signoff/brivel.toml, worst over its corners, with B1 as a schematic and
with B1 as its extracted layout (layout/brivel_bq1.tcl, capacitance only, C1 units
at 21.49 um, C2 switched units at 14.29 um and C2 base units at 7.0 um). Every other
block is a schematic in both columns. The figures are copied from the runs named
below; no script makes this table.

B1 is drawn, bottom to top, as the C2 array, the C1 array, the triode row and the
amplifier inside a substrate guard ring (resistors, input sinks, NMOS mirrors,
common-gate row, PMOS cascodes, PMOS diodes and outputs). The triode row sits in an
isolated p-well over deep n-well, ringed by an n-well tied to vdd, with its p-well
taps on vtb. Each 200 kohm Z path is eleven series segments beside the axis, and the
mirror row, whose fingers outreach the tie above it, has tie columns of its own. The
generator reads every device size from the schematics. Each transistor finger is
a unit of its own. The n half is the mirror image of the p half about the vertical
axis, with the p and n nets swapped, so both halves carry the same wiring. Sources
and drains reach horizontal metal3 tracks above each row through metal2, and gates
reach the tracks of the channel below through metal4. Z and A run on metal5 trunks
near the axis.

Runs:

- **S1**: `signoff run signoff/brivel.toml -j 3` at commit 65793d3, every block a
  schematic, B1 with C2 units of 14.29 um.
- **S2**: `signoff sim signoff/brivel.toml tune thd25 thd50 op --corner
  tt,ss_cold,ss_hot,ff_hot,ff_cold -j 3` on the same schematics with the present benches,
  because the tune, thd and op benches of 65793d3 probed the A nets by a name that no
  netlist has (`xdut.xb1.xnet.ap`), and gave no value in S1.
- **E1**: `signoff run signoff/brivel.toml -j 3` with the extracted B1 at commit
  faf99d0 (C2 units of 12.5 um, 9 min 18 s).
- **S3**: `signoff run signoff/brivel.toml -j 2` at commit 5b7a3ec, every block a
  schematic, for the tuning law.
- **M1**: `make records` at commit 5051456, the model bench at the five corners
  on the schematics of every block.
- **E2**: `signoff run signoff/brivel.toml -j 3` with the extracted B1 and the base
  units of their own size (the present circuits and layout, SIGNOFF PASS).
- **E3**: `signoff run signoff/brivel.toml` on the same circuits and layout with the
  model's noise taken from the whole filter's .noise (SIGNOFF PASS, 14 min 45 s on
  8 cores with signoff/brivel_bq1.toml). The model rows come from this run; every
  other row of E3 repeats E2's figure.

| Row | Limit | Schematic, worst | Run | Extracted B1, worst | Run | Shift |
|---|---|---|---|---|---|---|
| edge_low | at most 25 MHz | 12.71 MHz, ff_cold | S2 | 12.61 MHz, ff_cold | E2 | -0.10 MHz |
| edge_high | at least 50 MHz | 60.91 MHz, ss_hot | S2 | 61.56 MHz, ss_hot | E2 | +0.65 MHz |
| edge_high_60 (stretch) | at least 60 MHz | 60.91 MHz, ss_hot | S2 | 61.56 MHz, ss_hot | E2 | +0.65 MHz |
| group_delay | at most 10% | 3.38%, ff_cold | S1 | 3.91%, ff_cold | E2 | +0.53 points |
| thd_25 | at most -40 dB | -48.29 dB, ss_hot | S2 | -48.28 dB, ss_hot | E2 | +0.01 dB |
| thd_50 | at most -40 dB | -49.37 dB, ss_hot | S2 | -48.97 dB, ss_hot | E2 | +0.40 dB |
| snr_25 | at least 42 dB | 46.91 dB, ss_cold | S1 | 46.91 dB, ss_cold | E2 | 0.00 dB |
| snr_50 | at least 42 dB | 44.98 dB, ss_hot | S1 | 44.97 dB, ss_hot | E2 | -0.01 dB |
| atten_25 | at least 30 dB | 46.12 dB, ss_cold | S1 | 46.12 dB, ss_cold | E2 | 0.00 dB |
| atten_50 | at least 30 dB | 47.01 dB, ss_cold | S1 | 48.25 dB, ss_cold | E2 | +1.24 dB |
| edge_sigma | at most 0.03 | 0.0151, tt | S1 | 0.0136, tt | E2 | -0.0015 |
| power | at most 40 mW | 25.07 mW, tt | S1 | 25.07 mW, tt | E2 | 0.00 mW |
| function_tt | at least 60% | 71.5%, tt | S1 | 71.3%, tt | E2 | -0.2 points |
| function | at least 60% | 69.9%, ff_cold | S1 | 69.7%, ff_hot | E2 | -0.2 points |
| stability | at most 10% | 2.92%, ff_cold | S1 | 3.83%, ff_cold | E2 | +0.91 points |
| model_edge | at most 4% | 1.02%, ss_hot | M1 | 0.77%, ff_hot | E3 | -0.25 points |
| model_snr_48 (stretch) | at least 48 dB | 49.45 dB, ss_hot | M1 | 49.28 dB, ss_hot | E3 | -0.17 dB |
| model_noise | at most 1 dB | 0.19 dB, ss_hot | M1 | 0.18 dB, ss_hot | E3 | -0.01 dB |
| bq1_qp | 0.886 to 1.040 | 0.916, ss_cold (to 1.002) | S1 | 0.952, ss_cold (to 0.992) | E2 | +0.036 |
| bq1_qp_code0 | 0.886 to 1.040 | 0.906, tt | S1 | 0.949, tt | E2 | +0.043 |
| bq1_qp_code7 | 0.886 to 1.040 | 1.006, tt | S1 | 1.001, tt | E2 | -0.005 |
| stability_25 | at most 10% | 1.08%, ff_hot | S1 | 1.15%, ff_hot | E2 | +0.07 points |
| output_cm | 0.55 to 0.9 V | 0.888 V, ff_hot | S2 | 0.888 V, ff_hot | E2 | 0.000 V |
| output_cm_vc09 | 0.55 to 0.9 V | 0.558 V, ss_cold | S2 | 0.558 V, ss_cold | E2 | 0.000 V |
| gain_spread | at most 2 dB | 0.68 dB, ff_hot | S2 | 0.70 dB, ff_hot | E2 | +0.02 dB |
| code_overlap | at least 15% | 36.7%, ff_hot | S2 | 35.8%, ff_hot | E2 | -0.9 points |
| group_delay_code0 | at most 10% | 0.35%, tt | S1 | 0.63%, tt | E2 | +0.28 points |
| group_delay_code7 | at most 10% | 3.37%, tt | S1 | 3.62%, tt | E2 | +0.25 points |
| mc40_setting | at most 3% | 0.13%, tt | S1 | 0.79%, tt | E2 | +0.66 points |
| startup | at most 3% | 1.66%, ss_hot | S1 | 1.66%, ss_hot | E2 | 0.00 points |
| tuning_monotonic | at least 0% | 5.45%, ff_cold | S3 | 4.96%, ff_cold | E2 | -0.49 points |

Every row of signoff/brivel.toml held with the extracted B1, the stretch row
edge_high_60 included, and E2 ended in SIGNOFF PASS. These runs were made on the
circuits before va was lowered to 0.28 V and the triode bodies moved to vtb, and the
table above has not been made again since (signoff/pending, records_not_remade). The
datasheet gives every row on the present circuits with the extracted B1.

**Largest shift.** Against the schematic, the largest moves left are B1's qp at code 0
(+0.043) and at the 40 MHz setting (+0.036), the overshoot of the stability row (+0.9
points) and the setting error of the mismatch bench (+0.7 points), all inside their
limits. Against E1, the base units of their own size take back most of what the fixed
wiring on Z and A had moved: qp at code 0 goes from 0.878 to 0.949 and at code 7 from
1.117 to 1.001, the group delay deviation at the 40 MHz setting from 6.48% to 3.91% and
at code 0 from 3.99% to 0.63%, the mismatch bench's setting error from 2.14% to 0.79%,
and the top of the range at ss_hot from 58.87 to 61.56 MHz. The capacitors of B2, B3
and S1 were not refitted. The design notes ("Base units for the wiring of the drawn
B1") give B1's sizes and how they were found.

Attempts on B1 alone, each from `signoff sim signoff/brivel_bq1.toml bq1` at the five
corners (qp band 0.886 to 1.040, fp band 83 to 101 MHz):

| Layout | qp | fp, MHz |
|---|---|---|
| first drawing, every net on outer trunks, C2 14.29 um | 0.718 to 0.820 | 92.0 to 109.7 |
| Z and A on metal5 trunks at the axis, C2 14.29 um | 0.834 to 0.925 (bq1_qp of a whole run, as E1 with this layout) | not printed by that run |
| the same, C2 13.0 um | 0.886 to 0.987 | 92.8 to 105.0 |
| the same, C2 12.5 um (E1) | 0.899 to 1.011 | 93.0 to 104.9 |
| base units of their own size, attempt 1 (C2 base 12.40 um) | 0.860 to 0.940 | 96.4 to 106.5 |
| the same, attempt 2 (C2 base 11.53 um) | 0.874 to 0.954 | 93.3 to 106.5 |
| the same, attempt 3 (C2 base 10.81 um) | 0.858 to 0.954 | 93.7 to 107.8 |
| the same, attempt 4: C1 21.49 um, C2 base 7.0 um (E2) | 0.951 to 0.992 | 95.0 to 105.4 |
| va at 0.28 V, B1 at wo = 48, triode row on vtb in an isolated p-well, 200 kohm Z paths (drawn) | 0.912 to 1.005 | 97.95 to 107.97 |
| the same, switched units C1 20.30 um and C2 15.05 um apart from the base units (signoff run signoff/brivel_bq1.toml in CI) | 0.912 to 0.958 | 99.05 to 107.91 |
