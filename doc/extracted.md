# Extracted B1 against the schematic

Each row of signoff/brivel.toml, worst over its corners, with B1 as a schematic and
with B1 as its extracted layout (layout/brivel_bq1.tcl, capacitance only, C2 units
drawn at 12.5 um). Every other block is a schematic in both columns. Written by hand
from the runs named below; no script makes this table.

Runs:

- **S1**: `signoff run signoff/brivel.toml -j 3` at commit 65793d3, every block a
  schematic, B1 with C2 units of 14.29 um.
- **S2**: `signoff sim signoff/brivel.toml tune thd25 thd50 op --corner
  tt,ss_cold,ss_hot,ff_hot,ff_cold -j 3` on the same schematics with the present benches,
  because the tune, thd and op benches of 65793d3 probed the A nets by a name that no
  netlist has (`xdut.xb1.xnet.ap`), and gave no value in S1.
- **E1**: `signoff run signoff/brivel.toml -j 3` with the extracted B1 (this commit's
  circuits and layout, 9 min 18 s).

| Row | Limit | Schematic, worst | Run | Extracted B1, worst | Run | Shift |
|---|---|---|---|---|---|---|
| edge_low | at most 25 MHz | 12.71 MHz, ff_cold | S2 | 12.97 MHz, ff_cold | E1 | +0.26 MHz |
| edge_high | at least 50 MHz | 60.91 MHz, ss_hot | S2 | 58.87 MHz, ss_hot | E1 | -2.03 MHz |
| edge_high_60 (stretch) | at least 60 MHz | 60.91 MHz, ss_hot | S2 | 58.87 MHz, ss_hot, missed | E1 | -2.03 MHz |
| group_delay | at most 10% | 3.38%, ff_cold | S1 | 6.48%, ff_hot | E1 | +3.10 points |
| thd_25 | at most -40 dB | -48.29 dB, ss_hot | S2 | -47.28 dB, ff_cold | E1 | +1.01 dB |
| thd_50 | at most -40 dB | -49.37 dB, ss_hot | S2 | -49.63 dB, ss_hot | E1 | -0.26 dB |
| snr_25 | at least 42 dB | 46.91 dB, ss_cold | S1 | 46.91 dB, ss_cold | E1 | 0.00 dB |
| snr_50 | at least 42 dB | 44.98 dB, ss_hot | S1 | 45.06 dB, ss_hot | E1 | +0.08 dB |
| atten_25 | at least 30 dB | 46.12 dB, ss_cold | S1 | 48.75 dB, ss_cold | E1 | +2.63 dB |
| atten_50 | at least 30 dB | 47.01 dB, ss_cold | S1 | 51.28 dB, ss_cold | E1 | +4.27 dB |
| edge_sigma | at most 0.03 | 0.0151, tt | S1 | 0.0148, tt | E1 | -0.0003 |
| power | at most 40 mW | 25.07 mW, tt | S1 | 25.07 mW, tt | E1 | 0.00 mW |
| function_tt | at least 60% | 71.5%, tt | S1 | 68.6%, tt | E1 | -2.9 points |
| function | at least 60% | 69.9%, ff_cold | S1 | 67.7%, ff_hot | E1 | -2.3 points |
| stability | at most 10% | 2.92%, ff_cold | S1 | 4.44%, ff_cold | E1 | +1.52 points |
| model_edge | at most 4% | no model yet | S1 | no model yet | E1 | |
| bq1_qp | 0.886 to 1.040 | 0.916, ss_cold (to 1.002) | S1 | 0.899, ss_hot (to 1.011) | E1 | -0.017 |
| bq1_qp_code0 | 0.886 to 1.040 | 0.906, tt | S1 | 0.878, tt, missed | E1 | -0.028 |
| bq1_qp_code7 | 0.886 to 1.040 | 1.006, tt | S1 | 1.117, tt, missed | E1 | +0.111 |
| stability_25 | at most 10% | 1.08%, ff_hot | S1 | 2.15%, ff_hot | E1 | +1.07 points |
| output_cm | 0.55 to 0.9 V | 0.888 V, ff_hot | S2 | 0.888 V, ff_hot | E1 | 0.000 V |
| output_cm_vc09 | 0.55 to 0.9 V | 0.558 V, ss_cold | S2 | 0.558 V, ss_cold | E1 | 0.000 V |
| gain_spread | at most 2 dB | 0.68 dB, ff_hot | S2 | 0.71 dB, ff_hot | E1 | +0.03 dB |
| code_overlap | at least 15% | 36.7%, ff_hot | S2 | 38.3%, ff_hot | E1 | +1.6 points |
| group_delay_code0 | at most 10% | 0.35%, tt | S1 | 3.99%, tt | E1 | +3.64 points |
| group_delay_code7 | at most 10% | 3.37%, tt | S1 | 3.30%, tt | E1 | -0.07 points |
| mc40_setting | at most 3% | 0.13%, tt | S1 | 2.14%, tt | E1 | +2.01 points |
| startup | at most 3% | 1.66%, ss_hot | S1 | 1.67%, ss_hot | E1 | +0.01 points |

Every binding row of the specification that has a bench still holds with the extracted
B1; the stretch row edge_high_60 falls below 60 MHz at ss_hot. The project rows
bq1_qp_code0 and bq1_qp_code7 miss; they stay in signoff/pending with these figures.

**Largest shift.** The largest moves are B1's qp at code 7 (+0.111, out of its band),
the group delay deviation at code 0 (+3.6 points) and at the 40 MHz setting (+3.1
points), and the setting error of the mismatch bench (+2.0 points, still within 3%).
All come from the wiring capacitance on B1's high-impedance nodes Z and A (364 and
613 fF each in the extraction of `signoff run signoff/brivel_bq1.toml`), which does
not scale with the range code. C2 was drawn 23% smaller to take up the wiring on Z at
the 40 MHz setting (code 2 or 3): that centres bq1_qp at every corner, but leaves qp
low at code 0, where the wiring is the largest share of C2, and high at code 7, where it
is the smallest. The fitted capacitors of B2, B3 and S1 were not refitted around the
drawn B1 (design/fit_caps.py moves B1's schematic sides, which the drawing now fixes),
so the group delay deviation grows while staying inside its limit.

Attempts on B1 alone, each from `signoff sim signoff/brivel_bq1.toml bq1` at the five
corners (qp band 0.886 to 1.040, fp band 83 to 101 MHz):

| Layout | qp | fp, MHz |
|---|---|---|
| first drawing, every net on outer trunks, C2 14.29 um | 0.718 to 0.820 | 92.0 to 109.7 |
| Z and A on metal5 trunks at the axis, C2 14.29 um | 0.834 to 0.925 (bq1_qp of a whole run, as E1 with this layout) | not printed by that run |
| the same, C2 13.0 um | 0.886 to 0.987 | 92.8 to 105.0 |
| the same, C2 12.5 um (drawn) | 0.899 to 1.011 | 93.0 to 104.9 |
