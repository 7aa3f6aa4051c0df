* Brivel biquad B1, fp 2.053 and qp 1.13

.include brivel_amp.spice
.include brivel_sk.spice
.include brivel_cbank.spice

.subckt brivel_bq1 vdd vss ip in op on vc vbn vbnc vbp vbpc va range0 range1 range2

* amplifier, K = 1.25
* the raised gain lets qp reach 1.13 against the input resistance; B2, B3 and the
* buffer then carry 1.25 times the current of S1
Xamp vdd vss ip in zp zn vbn vbnc vbp vbpc va brivel_amp wo=45.8

* network, C1 2.15 pF and C2 0.64 pF
* C2 is drawn 23% smaller than the whole-filter fit (side 14.29) to take up the wiring
* on Z of the drawn layout (layout/brivel_bq1.tcl), which brings B1's extracted qp
* back to 0.90 to 1.01 over the corners; the switch width stays that of the fit
Xnet ip in zp zn ap an op on vc va vss range0 range1 range2 brivel_sk c1=23.05 c2=12.50 w1=43.1 w2=10.4
.ends brivel_bq1
