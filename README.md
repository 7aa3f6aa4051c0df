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
                  |
 inp --+   +-----+   +-----+   +------------+   +------------+   +------------+   +-----+   +-- outp
       +-->| V-I |-->| S1  |-->|     B1     |-->|     B2     |-->|     B3     |-->| buf |---+
 inn --+   +-----+   +-----+   +------------+   +------------+   +------------+   +-----+   +-- outn
                      1.687     2.053, 1.13      1.719, 0.53      1.825, 0.66
 ibias --> bias generator --> vbn vbnc vbp vbpc va (every amplifier and the buffer)
```

The V-I converter drives the input through res_high_po resistors into its own
current amplifier. S1 is the real pole, B1 to B3 are the biquads (normalised
pole frequency and qp against the edge), and the buffer ends B3 on a
common-gate input, converts the current on res_high_po loads and drives the
slicer's 200 fF through NMOS source followers.

## Results

The figures below come from `signoff run signoff/brivel.toml` (the CI run), on
the schematic netlists of every block with estimated wire loads. No block is
drawn yet, so no figure comes from an extracted layout. Each row gives the worst
value over the five corners and where it occurs.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| edge_low (edge at vc = 0.9 V) | at most 25 MHz | 1.49 MHz | ff_hot | met |
| edge_high (edge at vc = vdd) | at least 50 MHz | 59.6 MHz | ss_hot | met |
| edge_high_60 (stretch) | at least 60 MHz | 59.6 MHz | ss_hot | missed |
| group_delay, 40 MHz setting | at most 10% | 4.35% | ss_hot | met |
| thd_25 | at most -40 dB | -20.7 dB | ff_cold | missed |
| thd_50 | at most -40 dB | -40.2 dB | ff_cold | met |
| snr_25 | at least 42 dB | 39.6 dB | ss_cold | missed |
| snr_50 | at least 42 dB | 38.7 dB | ss_cold | missed |
| atten_25 | at least 30 dB | 41.5 dB | ff_cold | met |
| atten_50 | at least 30 dB | 51.9 dB | ff_cold | met |
| edge_sigma, 30 mismatch samples | at most 0.03 | 0.037 | tt | missed |
| power | at most 40 mW | 26.5 mW | tt | met |
| function_tt (eye, 100 MBd PRBS7) | at least 60% | 70.4% | tt | met |
| function | at least 60% | 69.1% | ff_cold | met |
| stability (step overshoot at vc = vdd) | at most 10% | 6.7% | ff_hot | met |
| model_edge, model_snr_48 | | | | no model yet |
| bq1_qp (project row) | 0.97 to 1.13 | 0.976 | ss_cold | met |
| stability_25 (project row) | at most 10% | 0.0003% | ss_hot | met |

Every open item, with its reason, is in signoff/pending, which CI prints at the
end of its run. The operating point of every block at every corner is in
doc/op_table.md.

## Commands

You need ngspice, Python 3.11 or later with NumPy, GNU make, the sky130A PDK
under `$PDK_ROOT`, and `signoff`, the sign-off tool of this project. The last
line that `signoff run` prints is its verdict, and only SIGNOFF PASS is
signed off. SIGNOFF OPEN means that every check that failed is on the pending
list.

| Command | What it does |
|---|---|
| `make` | Tunes the filter to 40 MHz at tt, runs the PRBS eye, and writes the response and eye plots to build/plots/ (installs matplotlib into build/venv when Python lacks it) |
| `make check` | The test command that CI runs: the measurement tests, then `signoff run` on each configuration in signoff/, then the pending list |
| `make test` | The measurement tests alone |
| `make op` | The operating point at the five corners, written to doc/op_table.md |

To simulate one bench at one corner while you work, run
`signoff sim signoff/brivel.toml BENCH --corner tt`.

## Where things are

| Folder | Contents |
|---|---|
| circuits/ | One block a file, as SPICE subcircuits: brivel_bias, brivel_amp, brivel_sk, brivel_vi, brivel_s1, brivel_bq1, brivel_bq2, brivel_bq3, brivel_buf and the top cell brivel |
| benches/ | ngspice decks, one for each row group, and the fragments that they share (trim search, edge, noise, distortion) |
| signoff/ | brivel.toml (kind models), brivel.limits.toml (the locked copy of the specification's rows), pending |
| design/ | The section solver and the whole-filter capacitor fit |
| scripts/ | The eye measurement, the output noise shares by device group and block, the operating-point table and the plots |
| tests/ | Tests of the measurement scripts (cases/ holds their inputs) and the planted fault (faults/) |
| doc/ | The design review table, the design failure notes and the operating-point table |
