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
                  |          |
 inp --+   +-----+   +-----+   +------------+   +------------+   +------------+   +-----+   +-- outp
       +-->| V-I |-->| S1  |-->|     B1     |-->|     B2     |-->|     B3     |-->| buf |---+
 inn --+   +-----+   +-----+   +------------+   +------------+   +------------+   +-----+   +-- outn
                      1.687     2.053, 1.13      1.719, 0.53      1.825, 0.66
 ibias --> bias generator --> vbn vbnc vbp vbpc va (every amplifier and the buffer)
```

The V-I converter drives the input through 1.2 kohm res_high_po resistors into its
own current amplifier. S1 is the real pole, B1 to B3 are the biquads (normalised
pole frequency and qp against the edge), and the buffer ends B3 on a
common-gate input held at va, converts the current on res_high_po loads and drives
the slicer's 200 fF through NMOS source followers.

## Pins

| Pin | Range | Use |
|---|---|---|
| vdd, vss | 1.71 to 1.89 V | supply |
| inp, inn | 400 mVppd differential, common mode 0.35 to 0.55 V | input |
| outp, outn | common mode 0.55 to 0.9 V | output, 200 fF to ground on each side |
| vc | 0.9 V to vdd | tuning within a range code, gates only |
| ibias | 50 uA into the pin | bias current |
| range0, range1, range2 | 0 V or vdd, static | capacitor range code |

Every network capacitor is a bank of nine equal MIM units: two always in, and one,
two and four behind range0, range1 and range2, so the capacitance is C0 (1 + code
/ 2) with code = range0 + 2 range1 + 4 range2, from 1 to 4.5 times the base. Each
switched unit has its own NMOS switch, at X for C1 and at ground for C2, driven
straight from its pin.

You pick the code, and vc tunes within it. The benches use one rule for every
setting: the largest code whose edge at vc = vdd - 0.1 V reaches the target edge,
or code 0 with vc up to vdd, searched from code 7 down, then a bisection of vc.
Adjacent codes overlap by more than 40% at every corner, so every edge from 25 to
50 MHz is reached, and a tuning loop can step the code with hysteresis. Like vc,
the code follows temperature in use.

## Results

The figures below come from `signoff run signoff/brivel.toml` (the CI run) at
an earlier commit, on the schematic netlists of every block with estimated wire
loads. B1 is now drawn (layout/brivel_bq1.tcl, picture in doc/brivel_bq1_layout.png),
and every whole-filter bench simulates its extracted netlist; the document
"Extracted B1 against the schematic" gives each row's worst figure both ways,
with the runs that made them. Each row below gives the worst
value over the five corners, where it occurs and the code that the rule used there.

| Row | Limit | Worst | Where | Code | Status |
|---|---|---|---|---|---|
| edge_low (lowest working edge, every code) | at most 25 MHz | 12.7 MHz | ff_cold | 7 | met |
| edge_high (edge at vc = vdd) | at least 50 MHz | 60.7 MHz | ss_hot | 0 | met |
| edge_high_60 (stretch) | at least 60 MHz | 60.7 MHz | ss_hot | 0 | met |
| group_delay, 40 MHz setting | at most 10% | 3.5% | ff_cold | 5 | met |
| thd_25 | at most -40 dB | -48.3 dB | ss_hot | 3 | met |
| thd_50 | at most -40 dB | -49.4 dB | ss_hot | 0 | met |
| snr_25 | at least 42 dB | 46.9 dB | ss_cold | 5 | met |
| snr_50 | at least 42 dB | 45.0 dB | ss_hot | 0 | met |
| atten_25 | at least 30 dB | 46.1 dB | ss_cold | 5 | met |
| atten_50 | at least 30 dB | 47.1 dB | ss_cold | 1 | met |
| edge_sigma, 30 mismatch samples | at most 0.03 | 0.0151 | tt | 2 | met |
| power | at most 40 mW | 25.1 mW | tt | 2 | met |
| function_tt (eye, 100 MBd PRBS7) | at least 60% | 71.5% | tt | 2 | met |
| function | at least 60% | 70.0% | ff_cold | 5 | met |
| stability (step overshoot at vc = vdd) | at most 10% | 2.9% | ff_cold | 0 | met |
| model_edge (model against transistors) | at most 4% | 1.02% | ss_hot | 0 | met |
| model_snr_48 (stretch, SNR at 1% THD on the model) | at least 48 dB | 49.4 dB | ss_hot | 0 | met |
| bq1_qp (project row, fitted pole pair) | 0.886 to 1.040 | 0.912 | ss_cold | 2 | met |
| bq1_qp_code0, bq1_qp_code7 (project rows, tt) | 0.886 to 1.040 | 0.896, 1.002 | tt | 0, 7 | met |
| stability_25 (project row) | at most 10% | 1.1% | ff_hot | 6 | met |
| output_cm (project row) | 0.55 to 0.9 V | 0.558 V at vc = 0.9 V | ss_cold | | met |
| gain_spread (project row) | at most 2 dB | 0.67 dB | ff_hot | | met |
| code_overlap (project row) | at least 15% | 36.7% | ff_hot | | met |
| startup (project row, supply ramp, code and vc steps) | at most 3% | 1.66% | ss_hot | 4, then 1 | met |
| model_noise (project row, model noise against the whole filter's .noise) | at most 1 dB | 0.19 dB | ss_hot | 0 | met |

Every open item, with its reason, is in signoff/pending, which CI prints at the
end of its run. The operating point of every block at every corner is in
doc/op_table.md, the design point in doc/dynamic_range.rst, and the mismatch
samples in doc/mismatch.md.

## Commands

You need ngspice, Python 3.11 or later with NumPy, GNU make, Verilator with a
C++ compiler (for the model), the sky130A PDK under `$PDK_ROOT`, and `signoff`,
the sign-off tool of this project. The last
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
| `make crossings` | Each block's shortest bench at the crossings outside the five corners and the range code picked cold and run hot, written to doc/crossings.md (not run by CI, about 10 minutes) |
| `make records` | The model bench at the five corners, then the model's long records over the tuning range (SNR at 1% THD, THD against level, eye), written to doc/model_records.md (not run by CI) |

To simulate one bench at one corner while you work, run
`signoff sim signoff/brivel.toml BENCH --corner tt`.

## Where things are

| Folder | Contents |
|---|---|
| circuits/ | One block a file, as SPICE subcircuits: brivel_bias, brivel_amp, brivel_sk, brivel_cbank (the switched capacitor bank), brivel_vi, brivel_s1, brivel_bq1, brivel_bq2, brivel_bq3, brivel_buf and the top cell brivel |
| benches/ | ngspice decks, one for each row group, and the fragments that they share (trim search, edge, noise, distortion) |
| benches/ramp.sp | The supply ramp of the whole filter with a 5 MHz tone, a code change and a vc step, for the startup row |
| benches/crossings/ | The crossings configuration, which includes signoff/brivel.toml, and the bench that picks the code cold and runs it hot |
| signoff/ | brivel.toml (kind models), brivel.limits.toml (the locked copy of the specification's rows), pending |
| design/ | The section solver and the whole-filter capacitor fit |
| scripts/ | The eye measurement, the output noise shares by device group and block, the operating-point table, the mismatch summary, the B1 error terms with the budget tables, the crossings page, the plots, and the model bench with its fits and long records |
| model/ | The real-number SystemVerilog model (brivel.sv) and its Verilator harness, described in doc/model.rst |
| tests/ | Tests of the measurement scripts, the model's fits and the ramp bench's tone fragment (cases/ holds their inputs), and the planted faults (faults/) |
| doc/ | The design review table, the design failure notes, the dynamic range, the operating-point table, the mismatch samples, the error budget and the crossings |
