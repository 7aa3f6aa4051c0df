* Brivel biquad B1, fp 2.053 and qp 1.13

.include brivel_amp.spice
.include brivel_sk.spice
.include brivel_cbank.spice

.subckt brivel_bq1 vdd vss ip in op on vc vbn vbnc vbp vbpc va range0 range1 range2

* amplifier, K = 1.25
* the raised gain lets qp reach 1.13 against the input resistance; B2, B3 and the
* buffer then carry 1.25 times the current of S1
Xamp vdd vss ip in zp zn vbn vbnc vbp vbpc va brivel_amp wo=45.8

* network, C1 2.15 pF and C2 0.83 pF
* The base units of both banks are drawn smaller than the fitted sides, by the wiring
* that the extraction of layout/brivel_bq1.tcl puts on A and on Z and that does not
* follow the code, so the drawn banks match the fit at every code
Xnet ip in zp zn ap an op on vc va vss range0 range1 range2 brivel_sk c1=21.49 c2=14.29 w1=43.1 w2=10.4 c1b=21.49 c2b=7.00
.ends brivel_bq1
