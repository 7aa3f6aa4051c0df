* Brivel biquad B1, fp 2.053 and qp 1.13

.include brivel_amp.spice
.include brivel_sk.spice
.include brivel_cbank.spice

.subckt brivel_bq1 vdd vss ip in op on vc vbn vbnc vbp vbpc va range0 range1 range2

* amplifier, K = 1.25
* the raised gain lets qp reach 1.13 against the input resistance
Xamp vdd vss ip in zp zn vbn vbnc vbp vbpc va brivel_amp wo=54

* network, C1 1.71 pF and C2 0.89 pF
Xnet ip in zp zn op on vc va vss range0 range1 range2 brivel_sk c1=20.52 c2=14.78 w1=34.2 w2=11.1
.ends brivel_bq1
