# Brivel datasheet

Brivel is a seventh-order Bessel low-pass filter for SKY130 (sky130A). You tune
its -3 dB edge from 25 to 50 MHz with the voltage on pin vc, inside a range that
you pick with three static code pins. Its group delay is flat to 0.8 times the
edge, so it suits the receive path ahead of the slicer and CDR of a 62.5 to
125 MBd optical link. The signal is differential from input to output.

Each section is a MOSFET-C current-mode Sallen-and-Key network of nfet_01v8_lvt
triode devices and cap_mim_m3_1 banks around a differential current amplifier
with no feedback. The two halves of every section are identical, so the
even-order error of the triode devices cancels.

## Block diagram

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

The figures under the sections are the normalised pole frequency and the pole
Q. The V-I converter drives the input through 1.34 kohm res_high_po resistors into
its own current amplifier. The buffer converts B3's output current on
res_high_po loads and drives the slicer through NMOS source followers. The offset
trim is a current DAC at the buffer's inputs (Output offset trim below). The signal
common mode va is about 0.28 V, and the triode devices sit in an isolated p-well
biased at vtb, about a third of a volt above va, so that they conduct with positive
overdrive from vc = 0.9 V up.

B1, the section with the highest Q, is drawn (below, from `make layout`, which
draws doc/brivel_bq1_layout.png from the GDS with scripts/layout_png.py). Its two
halves are mirror images about the vertical axis, and C1 and C2 sit below the
amplifier as arrays of equal MIM units in common centroid with a ring of dummy
units. The other blocks are schematics.

![Layout of B1 with its amplifier](brivel_bq1_layout.png)

The checks and figures of the drawn B1 come from the last run of
`signoff run signoff/brivel_bq1.toml`, which `make check` also makes. Its rows hold
B1 alone, at the tt 40 MHz setting's code and vc, within the bands that the
schematic meets.

<!-- layout table begin -->
| Check or figure | Result |
|---|---|
| DRC, Magic and KLayout | pass: no violation |
| LVS | pass: 96 devices and 16 ports match |
| Planted layout fault | pass: caught by lvs:brivel_bq1: nfet_01v8_lvt: 10 in the layout, 8 in the schematic (parallel ones as one); in the layout, port op also has 1 nfet_01v8_lvt source/drain; in the layout, port on also has 1 nfet_01v8_lvt source/drain; in the layout, port vtb also has 2 nfet_01v8_lvt body, 2 nfet_01v8_lvt gate, 2 nfet_01v8_lvt source/drain |
| Area | 167465 um2 |
| Wiring capacitance | 5950 fF |
| bq1_fp_drawn | fail: 107.885 MHz (at least 83, at most 101) at ss_hot; 5 values from 99.054 to 107.89, 3 outside |
| bq1_qp_drawn | pass: 0.924682 (at least 0.886, at most 1.04) at ss_hot; 5 values from 0.92468 to 0.96127 |
<!-- layout table end -->

## Pins

| Pin | Direction | Range | Use |
|---|---|---|---|
| vdd | supply | 1.71 to 1.89 V | supply |
| vss | supply | 0 V | ground and substrate |
| inp, inn | input | 400 mVppd differential, common mode 0.35 to 0.55 V | signal input |
| outp, outn | output | common mode 0.55 to 0.9 V | signal output, 200 fF to ground on each side |
| vc | input | 0.9 V to vdd | tuning voltage, gates only |
| ibias | input | 50 uA into the pin | bias current |
| range0, range1, range2 | input | 0 V or vdd, static | capacitor range code |
| trim0 to trim6 | input | 0 V or vdd, static | output offset trim, offset binary: code = trim0 + 2 trim1 + ... + 64 trim6, mid code 64 |

## Operating conditions

| Condition | Range |
|---|---|
| Supply vdd | 1.71 to 1.89 V |
| Temperature | -20 to 85 C |
| Bias current into ibias | 50 uA |
| Input common mode | 0.35 to 0.55 V |
| Input level | 400 mVppd differential |
| Source resistance | 100 ohm on each input |
| Load | 200 fF to ground on each output |
| vc | 0.9 V to vdd, through up to 1 kohm |
| range0 to range2 | 0 V or vdd, changed only while the filter may settle |
| trim0 to trim6 | 0 V or vdd, through up to 1 kohm, changed only while the filter may settle |
| Die temperature at the code pick | read by the integrator, for the headroom of the code rule |
| vdd after the code pick | as at the pick, or pick again |

The five corners of every figure below pair the transistors with the passives that
hurt the same rows: tt at 1.8 V and 27 C, ss with high resistors and capacitors
at 1.71 V and -20 C (ss_cold) and at 1.71 V and 85 C (ss_hot), and ff with low
resistors and capacitors at 1.89 V and 85 C (ff_hot) and at 1.89 V and -20 C
(ff_cold).

## Electrical characteristics

The table is written by `make datasheet` (scripts/datasheet.py) from the last
run of `signoff run signoff/brivel.toml`, the run that `make check` and CI make.
Typical is the tt figure, and worst is the figure nearest its limit over the
five corners, or over the corners that the row names. The From column says what
was simulated. "extracted B1" is the whole filter with B1 from its extracted
layout (capacitance only) and every other block from its schematic with
estimated wire loads. "model" is the real-number model, fitted at the same
corner from block benches. The rows below the model's are the project's own.
A stretch row is printed and gates nothing.

<!-- electrical table begin -->
| Row | Condition | Limit | Typical (tt) | Worst | Corner | From | Status |
|---|---|---|---|---|---|---|---|
| edge_low | Lowest edge of a working filter in the vc range: the lowest edge at which the passband gain is within 3 dB of its value at the 40 MHz setting | at most 25 MHz | 8.419 MHz | 9.947 MHz | ff_cold | extracted B1 | met |
| edge_high | Edge at the highest tuning voltage, vc = vdd | at least 50 MHz | 83.86 MHz | 62.64 MHz | ss_hot | extracted B1 | met |
| edge_high_60 | Edge at vc = vdd, stretch | at least 60 MHz | 83.86 MHz | 62.64 MHz | ss_hot | extracted B1 | met (stretch) |
| group_delay | Group delay deviation from its low-frequency value up to 0.8 times the edge, 40 MHz setting | at most 10 % | 3.435 % | 6.664 % | ff_hot | extracted B1 | met |
| thd_25 | THD, 400 mVppd at 5 MHz, 25 MHz setting | at most -40 dB | -48.6 dB | -44.88 dB | ss_hot | extracted B1 | met |
| thd_50 | THD, 400 mVppd at 5 MHz, 50 MHz setting | at most -40 dB | -49.06 dB | -43.78 dB | ss_hot | extracted B1 | met |
| snr_25 | SNR of a 400 mVppd tone, noise integrated to twice the edge, 25 MHz setting | at least 42 dB | 47.66 dB | 46.69 dB | ss_hot | extracted B1 | met |
| snr_50 | SNR of a 400 mVppd tone, noise integrated to twice the edge, 50 MHz setting | at least 42 dB | 45.29 dB | 44.17 dB | ss_hot | extracted B1 | met |
| atten_25 | Attenuation from four times the edge to 500 MHz, 25 MHz setting | at least 30 dB | 53.22 dB | 47.96 dB | ss_cold | extracted B1 | met |
| atten_50 | Attenuation from four times the edge to 500 MHz, 50 MHz setting | at least 30 dB | 55.41 dB | 48.03 dB | ss_cold | extracted B1 | met |
| edge_sigma | Edge sigma over mean under mismatch, fixed vc near the 40 MHz setting, before tuning | at most 0.03 | 0.01401 | 0.01401 | tt, sigma/mean of 30 samples | extracted B1 | met |
| power | Power from every supply and the bias input | at most 40 mW | 22.41 mW | 22.41 mW | tt | extracted B1 | met |
| function_tt | Vertical eye opening, 100 MBd PRBS7, 40 MHz setting, typical corner | at least 60 % | 70.06 % | 70.06 % | tt | extracted B1 | met |
| function | Vertical eye opening, 100 MBd PRBS7, 40 MHz setting | at least 60 % | 70.06 % | 67.93 % | ff_hot | extracted B1 | met |
| stability | Step-response overshoot at vc = vdd, where the sections run fastest; 10% is a uniform qp rise of about 20% | at most 10 % | 3.868 % | 4.186 % | ff_hot | extracted B1 | met |
| model_edge | Model edge against the transistors' edge, worst over the tuning range | at most 4 % | 0.5263 % | 1.862 % | ff_hot | model | met |
| model_snr_48 | SNR at 1% THD on the model, worst over the tuning range | at least 48 dB | 49.76 dB | 46.51 dB | ss_hot | model | unmet (stretch) |
| bq1_qp | B1 alone, qp of its fitted pole pair within 8% of 0.963, its value at the tt 40 MHz setting (code 2, fp 100 MHz at the -90 degree point) | 0.886 to 1.04 | 0.9569 | 0.9247 | ss_hot | extracted B1 | met |
| bq1_qp_code0 | B1 alone at code 0, fp at 112 MHz by its -90 degree point, qp of its fitted pole pair within the band of bq1_qp | 0.886 to 1.04 | 0.9101 | 0.9101 | tt | extracted B1 | met |
| bq1_qp_code7 | B1 alone at code 7, fp at 34 MHz by its -90 degree point, qp of its fitted pole pair within the band of bq1_qp | 0.886 to 1.04 | 0.9819 | 0.9819 | tt | extracted B1 | met |
| thd_50_lv_cold | THD, 400 mVppd at 5 MHz, 50 MHz setting, at 1.71 V and -20 C with the input common mode at 0.55 V | at most -40 dB |  | -49.38 dB | tt temp=-20 vdd=1.71 vicm=0.55 | extracted B1 | met |
| stability_25 | Step overshoot at the 25 MHz setting | at most 10 % | 1.61 % | 2.324 % | ff_hot | extracted B1 | met |
| gain_vc09 | Passband gain at 200 kHz at vc = 0.9 V, every range code, largest drop below the gain at the 40 MHz setting, so that the whole vc range passes signal | at most 3 dB | 2.056 dB | 2.776 dB | ff_hot | extracted B1 | met |
| output_cm | Output common mode at vc = vdd, within the port table's window | 0.55 to 0.9 V | 0.7133 V | 0.5685 V | ss_cold | extracted B1 | met |
| output_cm_vc09 | Output common mode at vc = 0.9 V, within the port table's window | 0.55 to 0.9 V | 0.7127 V | 0.5679 V | ss_cold | extracted B1 | met |
| tuning_monotonic | Smallest rise of the edge between adjacent vc points, seven points from the floor to vdd at every code, so that a tuning loop can steer by the sign of its error | at least 0 % | 4.472 % | 3.186 % | ff_cold | extracted B1 | met |
| gain_spread | Passband gain at 1 kHz over the 25, 40 and 50 MHz settings, largest difference, so that the Z paths take no signal current from the later sections | at most 2 dB | 0.1583 dB | 0.2247 dB | ss_cold | extracted B1 | met |
| code_overlap | Overlap of adjacent range codes, the top of the larger code over the lowest working edge of the smaller, as a share of that top | at least 15 % | 57.77 % | 52.67 % | ss_hot | extracted B1 | met |
| group_delay_code0 | Group delay deviation up to 0.8 times the edge at code 0, 60 MHz edge | at most 10 % | 3.685 % | 3.685 % | tt | extracted B1 | met |
| group_delay_code7 | Group delay deviation up to 0.8 times the edge at code 7, 15 MHz edge | at most 10 % | 2.533 % | 2.533 % | tt | extracted B1 | met |
| mc40_setting | Nominal edge of the mismatch bench against 40 MHz | at most 3 % | 0.0022 % | 0.0022 % | tt | extracted B1 | met |
| startup | Settled tone amplitude after the supply ramp, a code change and a vc step, against the AC amplitude at each setting, worst of the three | at most 3 % | 0.6757 % | 1.594 % | ss_hot | extracted B1 | met |
| model_noise | Model output noise, from 10 kHz to twice the edge in the record that gives snr_db, against the whole filter's .noise at the 25 and 50 MHz settings, worst difference; the model's SNR at 1% THD moves with it dB for dB, so this holds that estimate within 1 dB | at most 1 dB | 0.2591 dB | 0.2944 dB | ss_hot | model | met |
<!-- electrical table end -->

A row marked unmet is listed in signoff/pending with the same reason, and CI
prints that list at the end of its run.

The rows of the held range code over temperature, of the trim DAC over its 128
codes and of the trimmed offset over 30 mismatch samples take too long for CI.
`make sweeps` runs them with `signoff run signoff/sweeps/brivel_sweeps.toml`, and
`make datasheet` writes the table below from its last run, with the same columns.

<!-- sweeps table begin -->
| Row | Condition | Limit | Typical (tt) | Worst | Corner | From | Status |
|---|---|---|---|---|---|---|---|
| temperature_hold | The 25 and 50 MHz settings, code picked at the corner's temperature and held at the other end of -20 to 85 C (both ends from tt), edge reached with vc from the working floor to vdd against the target, worst of the ends | at most 0.5 % | 0.04788 % | 0.0927 % | ss_cold | extracted B1 | met |
| temperature_hold_steps | Code steps that the settings of temperature_hold need at the other end, so that a link never steps the code in traffic | at most 0 | 0 | 0 | tt | extracted B1 | met |
| trim_range | Output offset trim at the tt 40 MHz setting's code and vc, the smaller of the two reaches from the mid code (64) to code 0 and to code 127, about 4.5 sigma of the untrimmed offset | at least 160 mV | 175.1 mV | 168.6 mV | ss_cold | extracted B1 | met |
| trim_step | Largest output step between adjacent trim codes, which bounds the residual offset after the trim | at most 5 mV | 2.785 mV | 2.829 mV | ff_cold | extracted B1 | met |
| trim_monotonic | Smallest output step between adjacent trim codes, so that a bisection on the slicer's sign finds the code | at least 0 mV | 2.767 mV | 2.664 mV | ss_cold | extracted B1 | met |
| trim_output_cm_code0 | Output common mode at vc = vdd with the trim at code 0, within the window of output_cm | 0.55 to 0.9 V | 0.712 V | 0.5674 V | ss_cold | extracted B1 | met |
| trim_output_cm_code127 | Output common mode at vc = vdd with the trim at code 127, within the window of output_cm | 0.55 to 0.9 V | 0.7119 V | 0.5672 V | ss_cold | extracted B1 | met |
| trim_output_cm_vc09_code0 | Output common mode at vc = 0.9 V with the trim at code 0, within the window of output_cm | 0.55 to 0.9 V | 0.7115 V | 0.5668 V | ss_cold | extracted B1 | met |
| trim_output_cm_vc09_code127 | Output common mode at vc = 0.9 V with the trim at code 127, within the window of output_cm | 0.55 to 0.9 V | 0.7113 V | 0.5666 V | ss_cold | extracted B1 | met |
| offset_trimmed | Differential output offset magnitude after a seven-bit bisection of the trim code on the sign of the output, inputs at one DC level, each mismatch sample | at most 5 mV |  | 2.51 mV | tt sample 27 | extracted B1 | met |
| offset_drift | Largest output offset magnitude with the trim code found at 27 C held at -20 and 85 C, at the vc that the held range code needs for 40 MHz there, each mismatch sample | at most 15 mV |  | 7.305 mV | tt sample 28 | extracted B1 | met |
<!-- sweeps table end -->

The passband gain at 1 kHz lies between -1.5 and +0.3 dB at the 25, 40 and 50 MHz
settings over the five corners (tune bench of the same run), so the output swing
is close to the input's. The power row counts the bias input too. At fixed vc
and range code the edge falls by 5.1% for each 100 mV rise of vdd at the tt 40 MHz
setting (supply bench at tt, `signoff sim signoff/brivel.toml supply --corner
tt`), and a tuning loop takes it out through vc.

## Range codes and tuning

Every network capacitor is a bank of nine equal MIM units. Two are always in,
and one, two and four sit behind range0, range1 and range2, so the capacitance is
C0 (1 + code / 2) with code = range0 + 2 range1 + 4 range2. A switched unit's
NMOS switch is driven straight from its pin, so the pins need full logic levels
and no clock. Within a code, vc sets the conductance of every triode device, so
the edge rises with vc.

<!-- range table begin -->
| Code | C / C0 | Edge at tt (MHz) | Edge at every corner (MHz) |
|---|---|---|---|
| 0 | 1 | 28.3 to 83.9 | 33.1 to 62.6 |
| 1 | 1.5 | 21.3 to 67.0 | 25.0 to 49.0 |
| 2 | 2 | 17.0 to 55.4 | 20.1 to 40.0 |
| 3 | 2.5 | 14.2 to 47.1 | 16.7 to 33.7 |
| 4 | 3 | 12.1 to 40.8 | 14.3 to 29.1 |
| 5 | 3.5 | 10.6 to 36.0 | 12.5 to 25.6 |
| 6 | 4 | 9.4 to 32.1 | 11.1 to 22.8 |
| 7 | 4.5 | 8.4 to 29.0 | 9.9 to 20.5 |
<!-- range table end -->

The lowest edge of a code is its edge at vc = 0.9 V, where the passband gain stays
within 3 dB of its value at the 40 MHz setting at every code and corner (row
gain_vc09). The last column is the span that a code reaches at every corner. Adjacent codes overlap at every corner
(row code_overlap), so every edge from 25 to 50 MHz can be reached.

Pick the code with the rule that every bench uses: the largest code whose edge at
vc = vdd - 0.1 V reaches your target times a headroom h, or code 0 when none
does, then set vc. The headroom follows the die temperature T at the pick,
h = 1 + 0.35 (85 - T) / 105 with T in C, from 1.35 at -20 C to 1 at 85 C. A code
picked this way holds its setting from -20 to 85 C with vc alone, at the supply of
the pick (rows temperature_hold and temperature_hold_steps), so you set it once at
power-up and never step it in traffic while vdd stays there. After vdd moves, pick
the code again, because the top of every code falls with vdd and the headroom covers
temperature only. A code picked cold at 1.89 V can fail to reach its setting hot at
1.71 V. A fixed headroom with no temperature reading does not
work, because it picks too small a code when hot (thd25 fell to -37.1 dB at
ss_hot). How far the temperature reading may be off before a held code runs out
of vc was not measured. The edge rises with vc at every code and corner (row
tuning_monotonic), so a loop can steer by the sign of its error.

![Edge against vc for every range code at the five corners](datasheet_law.png)

## Output offset trim

The mismatch of the five amplifiers leaves a differential output offset, and the
slicer decides at 0 V. A current DAC at the buffer's inputs takes it out. It is
set by the static pins trim0 to trim6, offset binary, so code 64 (trim6 at vdd,
the rest at 0 V) is the mid code and a higher code raises outp - outn by about
2.8 mV a code. Every unit is always on and steered to one input or the other, so
the output common mode does not move with the code.

Trim once the filter is tuned:

1. Pick the range code and tune vc for your setting (Range codes and tuning).
2. Hold both inputs at one DC level within the input common-mode range, with no
   signal.
3. Set trim6 to vdd and the other trim pins to 0 V. For each bit from trim6 down to
   trim0, set it to vdd and read the slicer. Keep the bit at vdd if the slicer
   reads 0 (outp at or below outn), and return it to 0 V if it reads 1.
4. Keep the code. The residual then lies within one code below 0 V.

Trim again after a change of range code or of setting, because the offset grows
with vc. The code found at power-up holds from -20 to 85 C with the held range
code (row offset_drift below), so temperature alone needs no new trim.

| Figure | Value | Run |
|---|---|---|
| Trim range from the mid code | at least 168.7 mV either way (ss_cold) | trim_dac bench, five corners |
| Trim step | 2.67 to 2.83 mV, monotonic | trim_dac bench, five corners |
| Output offset at the mid code | 29.5 mV sigma, 61.0 mV largest | offset bench, 30 mismatch samples at tt |
| Residual after the trim (offset_trimmed, at most 5 mV) | 2.79 mV largest | offset bench |
| Residual at -20 and 85 C with the code held (offset_drift, at most 15 mV) | 6.29 mV largest | offset bench |
| Eye opening about 0 V, 100 MBd PRBS7, mid code | 25.0% smallest, 66.2% median, first 12 samples | `make eye-mismatch`, 30 samples at tt |
| Eye opening about 0 V, trimmed | 67.5% smallest, 70.1% median, first 12 samples | `make eye-mismatch` |

The trim and offset figures come from the last `make sweeps`. Every figure comes
from the whole filter with B1 extracted and the other blocks as schematics, at the
tt 40 MHz setting's range code and vc. doc/eye_mismatch.md
gives every sample. The trim adds under 1% of the output noise power (noise
bench at tt, design notes, Output offset trim).

## Curves

The curves come from the same run as the table. The responses are at tt, each at
the code and vc that the rule picks for 25, 40 and 50 MHz. The group delay is
flat to beyond the edge.

![Magnitude and group delay at the 25, 40 and 50 MHz settings](datasheet_response.png)

The eye is the whole filter's output for a 100 MBd PRBS7 input of 400 mVppd at the
40 MHz setting at tt, after 300 ns of settling. The opening is the smallest
vertical opening at the best sampling phase, as a share of the largest swing.

![PRBS7 eye at tt](datasheet_eye.png)

THD and SNR against input level come from the model at tt, because the records
are too long for ngspice. THD is that of a 5 MHz tone, and SNR counts the noise
from 10 kHz to twice the edge. At the specification's 400 mVppd the transistors'
own figures are in the table above (thd_25, thd_50, snr_25, snr_50).

![THD and SNR against input level, model, tt](datasheet_linearity.png)

## Model

model/brivel.sv is a real-number SystemVerilog model of the whole filter, with
the inputs vc, range_code, trim_code, offset and vin and the output vout, stepped
at 20 ps. The offset input takes a sample's output offset at the mid trim code, so
that a long record can carry a mismatch sample and its trim code. The
`model` bench of signoff/brivel.toml fits it at each corner from ngspice runs of
the blocks and builds it with Verilator. doc/model.rst gives its equations,
ports and parameters, and doc/model_records.md its long records over the tuning
range at the five corners (`make records`). Its edge agrees with the transistors'
within the limit of row model_edge.

## Known limits

Every binding row of the specification is met. The first two items below, the
distortion under mismatch and the two crossing misses are open in signoff/pending,
with their figures, and the others are limits of use.

- B1 alone, drawn and extracted, places its fitted pole 2 to 5% higher against its
  -90 degree point than the schematic does, so bq1_fp_drawn misses its band at
  tt, ss_hot and ff_hot. The drawn amplifier's devices and wiring add phase lag. B1's
  qp holds its band at every code and corner, and the whole filter meets every row.
- B1 exceeds three allowances of the error budget in doc/error_budget.rst: the
  amplifier's excess phase at the top of the range, the output capacitance at
  code 0, and the on-resistance of the closed C1 switches at code 7.
- The triode bodies sit on vtb, up to 0.36 V above their sources (op table). The
  kit's models give the source-body junction's diode current, about 0.1 uA a device
  at ss_hot, but not the vertical NPN that the isolated p-well forms with the deep
  n-well, whose collector is vdd. Its current was not measured.
- The model's SNR at 1% THD reads 46.51 dB at ss_hot against the stretch goal of
  48 dB (model_snr_48). The stretch row gates nothing.
- Mismatch spreads the distortion. thd25 at ss_hot over 10 mismatch samples, at the
  mid trim code with no offset trim, reads -46.33 to -35.09 dB, and 2 of the 10 lie
  above -40 dB (`signoff sim signoff/brivel.toml thd25 --corner ss_hot --samples
  10`, B1 extracted). The thd rows are judged without mismatch.
- At the crossings outside the five corners (doc/crossings.md, `make crossings`)
  thd25 and thd50 hold -40 dB at both ends of the input common mode, the thinnest
  at -41.6 dB (thd25, ss transistors with low passives, 1.71 V, 85 C, 0.55 V in).
  There vtb rises 0.383 to 0.400 V above va at the fast crossings with high
  passives, past the 0.38 V at which the triode bodies begin to conduct, and B1
  alone reads qp 0.866 at ss with low passives, 1.71 V and 85 C. Both are open.
- A held range code covers temperature at the supply of the pick, not a later change
  of vdd (Range codes and tuning).
- The range code rule needs the die temperature at the pick. The error that the
  reading may have before a held code runs out of vc was not measured.
- The offset trim is found at one temperature and drifts with it (Output offset
  trim). The trim current enters at the buffer's inputs, so the common-gate
  inputs part by up to 95 uA at the ends of the code, and thd25 at ss_hot falls from
  -44.9 dB at the mid code to -41.4 dB at code 0 and -41.5 dB at code 127 (the
  sign-off's thd25 deck at ss_hot run again with the trim pins set, B1 extracted).
  Both are within the specification's limit.

## Making this datasheet

Run `make check`, then `make datasheet`, which rewrites the two tables and the
plots of this page from build/signoff/brivel/spec. `make layout` draws the
layout picture.
