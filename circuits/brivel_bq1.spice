* Brivel biquad B1, fp 2.053 and qp 1.13

.include brivel_amp.spice
.include brivel_sk.spice
.include brivel_cbank.spice

.subckt brivel_bq1 vdd vss ip in op on vc vbn vbnc vbp vbpc va vtb range0 range1 range2

* amplifier, K = 1.3
* the raised gain lets qp reach 1.13 against the input resistance; B2, B3 and the
* buffer then carry 1.3 times the current of S1
Xamp vdd vss ip in zp zn vbn vbnc vbp vbpc va brivel_amp wo=48.0

* network, C1 1.87 pF and C2 0.83 pF at code 0 (C2 as the fit sets it)
* The C2 base units are drawn at 7.0 um, because the fixed wiring that the extraction
* of layout/brivel_bq1.tcl leaves on Z, and A's wiring to ground, stand in for the rest.
* The C1 units are 13% smaller than the fit, for the plate fringe that each drawn unit
* adds. The switched units are drawn apart from the base units, C1 smaller and C2
* larger, because with the 200 kohm Z paths the extracted qp rose from 0.90 at code 0
* to 1.09 at code 7. These sides hold it at 0.90 to 0.98 over the code at tt.
Xnet ip in zp zn ap an op on vc va vtb vss range0 range1 range2 brivel_sk c1=20.30 c2=15.05 w1=43.1 w2=10.4 c1b=21.49 c2b=7.00
.ends brivel_bq1
