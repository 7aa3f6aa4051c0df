# Brivel

Brivel is a seventh-order Bessel low-pass filter IP for SKY130 (sky130A). Its
-3 dB edge tunes from 25 to 50 MHz with the voltage on pin vc, and it is the
linear-phase receive filter ahead of the slicer of a 62.5 to 125 MBd optical
receiver. Every section is a MOSFET-C current-mode Sallen-and-Key network of
nfet_01v8_lvt triode devices and cap_mim_m3_1 capacitors around a differential
current amplifier with no feedback, whose gain is set by mirror ratios. The
signal is differential throughout.

```
                 vc (0.9 V to vdd, gates of every triode device)
                  |        range0 range1 range2 (capacitor banks of S1 to B3)
                  |          |                                                     trim0 to trim6
                  |          |                                                         |
 inp --+   +-----+   +-----+   +------------+   +------------+   +------------+   +---------+   +-- outp
       +-->| V-I |-->| S1  |-->|     B1     |-->|     B2     |-->|     B3     |-->|trim, buf|---+
 inn --+   +-----+   +-----+   +------------+   +------------+   +------------+   +---------+   +-- outn
                      1.687     2.053, 1.13      1.719, 0.53      1.825, 0.66
 ibias --> bias generator --> vbn vbnc vbp vbpc va (every amplifier and the buffer)
                          --> vtb (bodies of the triode devices)
```

The V-I converter drives the input through 1.34 kohm res_high_po resistors into its
own current amplifier. S1 is the real pole, B1 to B3 are the biquads (normalised
pole frequency and qp against the edge), and the buffer ends B3 on a
common-gate input held at va, converts the current on res_high_po loads and drives
the slicer's 200 fF through NMOS source followers. The offset trim is a current DAC at the
buffer's inputs, where the offsets of the five amplifiers add up. va, the signal common
mode, is a ratio of vdd (about 0.28 V) from a high divider through an NMOS follower.
The triode devices sit in an isolated p-well whose bias vtb is about a third of a volt
above va, which lowers their threshold so that they conduct over the whole vc range.

B1, the section with the highest Q, is drawn with its amplifier:

![Layout of B1, drawn by make layout](doc/brivel_bq1_layout.png)

## Pins

| Pin | Range | Use |
|---|---|---|
| vdd, vss | 1.71 to 1.89 V | supply |
| inp, inn | 400 mVppd differential, common mode 0.35 to 0.55 V | input |
| outp, outn | common mode 0.55 to 0.9 V | output, 200 fF to ground on each side |
| vc | 0.9 V to vdd | tuning within a range code, gates only |
| ibias | 50 uA into the pin | bias current |
| range0, range1, range2 | 0 V or vdd, static | capacitor range code |
| trim0 to trim6 | 0 V or vdd, static | output offset trim, offset binary, mid code 64 (trim6 at vdd) |

Every network capacitor is a bank of nine equal MIM units: two always in, and one,
two and four behind range0, range1 and range2, so the capacitance is C0 (1 + code
/ 2) with code = range0 + 2 range1 + 4 range2, from 1 to 4.5 times the base. Each
switched unit has its own NMOS switch, at X for C1 and at ground for C2, driven
straight from its pin.

You pick the code, and vc tunes within it. The benches use one rule for every
setting: the largest code whose edge at vc = vdd - 0.1 V reaches the target edge
times a headroom set by the die temperature at the pick, 1.35 at -20 C falling
linearly to 1 at 85 C, or code 0 with vc up to vdd, then a search of vc to 0.1%
of the target. A code picked this way at any temperature from -20 to 85 C holds
its setting over that whole range with vc alone at the supply of the pick (rows
temperature_hold and temperature_hold_steps), so a link sets the code once while
vdd stays there and picks again after vdd moves. The pick needs a reading of the
die temperature.
Adjacent codes overlap by more than 35% at every corner, so every edge from 25
to 50 MHz is reached.

The output offset is trimmed once the filter is tuned: with both inputs at one
DC level, the seven trim bits are bisected from trim6 down on the slicer's
decision (doc/datasheet.md, Output offset trim).

## Results

The table below is written by `make datasheet` from the last run of
`signoff run signoff/brivel.toml`, the run that `make check` and CI make. Each
row gives the worst figure over the five corners (or over the corners that the
row names) and where it occurs. B1 is drawn (layout/brivel_bq1.tcl), and every
whole-filter bench simulates its extracted netlist with the other blocks as
schematics, so every transistor figure below comes from the extracted B1 (From
column). The model rows come from the real-number model. doc/extracted.md gives
each row's worst figure on the schematic beside the extracted one, and
doc/datasheet.md gives the typical figures, the conditions and the curves.

<!-- electrical table begin -->
| Row | Limit | Worst | Corner | From | Status |
|---|---|---|---|---|---|
| edge_low | at most 25 MHz | 9.947 MHz | ff_cold | extracted B1 | met |
| edge_high | at least 50 MHz | 62.64 MHz | ss_hot | extracted B1 | met |
| edge_high_60 | at least 60 MHz | 62.64 MHz | ss_hot | extracted B1 | met (stretch) |
| group_delay | at most 10 % | 6.664 % | ff_hot | extracted B1 | met |
| thd_25 | at most -40 dB | -44.88 dB | ss_hot | extracted B1 | met |
| thd_50 | at most -40 dB | -43.78 dB | ss_hot | extracted B1 | met |
| snr_25 | at least 42 dB | 46.69 dB | ss_hot | extracted B1 | met |
| snr_50 | at least 42 dB | 44.17 dB | ss_hot | extracted B1 | met |
| atten_25 | at least 30 dB | 47.96 dB | ss_cold | extracted B1 | met |
| atten_50 | at least 30 dB | 48.03 dB | ss_cold | extracted B1 | met |
| edge_sigma | at most 0.03 | 0.01401 | tt, sigma/mean of 30 samples | extracted B1 | met |
| power | at most 40 mW | 22.41 mW | tt | extracted B1 | met |
| function_tt | at least 60 % | 70.06 % | tt | extracted B1 | met |
| function | at least 60 % | 67.93 % | ff_hot | extracted B1 | met |
| stability | at most 10 % | 4.186 % | ff_hot | extracted B1 | met |
| model_edge | at most 4 % | 1.862 % | ff_hot | model | met |
| model_snr_48 | at least 48 dB | 46.51 dB | ss_hot | model | unmet (stretch) |
| bq1_qp | 0.886 to 1.04 | 0.9247 | ss_hot | extracted B1 | met |
| bq1_qp_code0 | 0.886 to 1.04 | 0.9101 | tt | extracted B1 | met |
| bq1_qp_code7 | 0.886 to 1.04 | 0.9819 | tt | extracted B1 | met |
| thd_50_lv_cold | at most -40 dB | -49.38 dB | tt temp=-20 vdd=1.71 vicm=0.55 | extracted B1 | met |
| stability_25 | at most 10 % | 2.324 % | ff_hot | extracted B1 | met |
| gain_vc09 | at most 3 dB | 2.776 dB | ff_hot | extracted B1 | met |
| output_cm | 0.55 to 0.9 V | 0.5685 V | ss_cold | extracted B1 | met |
| output_cm_vc09 | 0.55 to 0.9 V | 0.5679 V | ss_cold | extracted B1 | met |
| tuning_monotonic | at least 0 % | 3.186 % | ff_cold | extracted B1 | met |
| gain_spread | at most 2 dB | 0.2247 dB | ss_cold | extracted B1 | met |
| code_overlap | at least 15 % | 52.67 % | ss_hot | extracted B1 | met |
| group_delay_code0 | at most 10 % | 3.685 % | tt | extracted B1 | met |
| group_delay_code7 | at most 10 % | 2.533 % | tt | extracted B1 | met |
| mc40_setting | at most 3 % | 0.0022 % | tt | extracted B1 | met |
| startup | at most 3 % | 1.594 % | ss_hot | extracted B1 | met |
| model_noise | at most 1 dB | 0.2944 dB | ss_hot | model | met |
<!-- electrical table end -->

The rows of the held range code, the trim DAC and the trimmed offset under
mismatch are long sweeps, so CI does not run them. `make sweeps` does, and
doc/datasheet.md gives their table from its last run.

Every open item, with its reason, is in signoff/pending, which CI prints at the
end of its run. The operating point of every block at every corner is in
doc/op_table.md, the design point in doc/dynamic_range.rst, and the mismatch
samples in doc/mismatch.md.

## Commands

You need ngspice, Python 3.11 or later with NumPy, GNU make, Magic (for B1's
layout), Verilator with a C++ compiler (for the model), the sky130A PDK under
`$PDK_ROOT`, and `signoff`, the sign-off tool of this project. `make layout` and
`make datasheet` also need KLayout's Python module and matplotlib. The last
line that `signoff run` prints is its verdict, and only SIGNOFF PASS is
signed off. SIGNOFF OPEN means that every check that failed is on the pending
list.

| Command | What it does |
|---|---|
| `make` | Tunes the filter to 40 MHz at tt, runs the PRBS eye, and writes the response and eye plots to build/plots/ (installs matplotlib into build/venv when Python lacks it) |
| `make check` | The test command that CI runs: the measurement tests, then `signoff run` on each configuration in signoff/, then the pending list |
| `make test` | The measurement tests alone |
| `make gds` | Draws B1 with Magic from layout/brivel_bq1.tcl into build/gds/brivel_bq1.gds (`make check` does this first) |
| `make layout` | The GDS and its picture, doc/brivel_bq1_layout.png, drawn by scripts/layout_png.py with KLayout's Python module |
| `make op` | The operating point at the five corners, written to doc/op_table.md |
| `make mismatch` | 200 mismatch samples of mc40 and of the op bench at tt, summarised in doc/mismatch.md |
| `make budget` | B1's error terms, each from a copy of B1 that lacks it, and the group delay, step overshoot and edge of the filter at tt, ss_hot and ff_cold, printed as the tables of doc/error_budget.rst |
| `make eye-mismatch` | A 2.85 us record of 100 MBd PRBS7, two patterns after 300 ns of settling, in 30 mismatch samples at tt, at the mid trim code and trimmed, with the eye about 0 V written to doc/eye_mismatch.md (not run by CI, about 70 CPU-minutes) |
| `make crossings` | Each block's shortest bench at the crossings outside the five corners, the range code picked cold and run hot, and the distortion at both ends of the input common mode, written to doc/crossings.md (not run by CI, 50 minutes with `CROSSINGS_JOBS=8` on 8 cores) |
| `make sweeps` | `signoff run` on signoff/sweeps/brivel_sweeps.toml, the held range code over temperature, the trim DAC and the trimmed offset in 30 mismatch samples, then `make datasheet` (not run by CI, about 220 CPU-minutes) |
| `make datasheet` | After `make check` and `make sweeps`: writes the tables of doc/datasheet.md and of this page, and the datasheet's plots in doc/, from their last runs |
| `make records` | The model bench at the five corners, then the model's long records over the tuning range (SNR at 1% THD, THD against level, eye), written to doc/model_records.md (not run by CI) |

To simulate one bench at one corner while you work, run
`signoff sim signoff/brivel.toml BENCH --corner tt`.

## Where things are

| Folder | Contents |
|---|---|
| circuits/ | One block a file, as SPICE subcircuits: brivel_bias, brivel_amp, brivel_sk, brivel_cbank (the switched capacitor bank), brivel_vi, brivel_s1, brivel_bq1, brivel_bq2, brivel_bq3, brivel_trim (the offset trim DAC), brivel_buf and the top cell brivel |
| benches/ | ngspice decks, one for each row group, and the fragments that they share (code and vc search, offset trim search, edge, noise, distortion) |
| benches/ramp.sp | The supply ramp of the whole filter with a 5 MHz tone, a code change and a vc step, for the startup row |
| benches/crossings/ | The crossings configuration, which includes signoff/brivel.toml, and the bench that picks the code cold and runs it hot |
| benches/eye_mismatch/ | The configuration and deck of `make eye-mismatch`, outside CI |
| signoff/ | brivel.toml (kind models), brivel.limits.toml (the locked copy of the specification's rows), brivel_bq1.toml (kind analog, the drawn B1), sweeps/brivel_sweeps.toml (the sweeps outside CI), pending |
| layout/ | The Magic script that draws B1 with its amplifier |
| design/ | The section solver and the whole-filter capacitor fit |
| scripts/ | The eye measurement, the output noise shares by device group and block, the operating-point table, the mismatch summary, the B1 error terms with the budget tables, the crossings page, the plots, and the model bench with its fits and long records |
| model/ | The real-number SystemVerilog model (brivel.sv) and its Verilator harness, described in doc/model.rst |
| tests/ | Tests of the measurement scripts, the model's fits and the ramp bench's tone fragment (cases/ holds their inputs), and the planted faults (faults/) |
| doc/ | The datasheet with its plots, the design review table, the design failure notes, the dynamic range, the operating-point table, the mismatch samples, the error budget, the crossings, the extracted B1 against the schematic, the model and its long records, and the layout picture |
