* Brivel biquad B1, fp 2.053 and qp 1.13

.include brivel_amp.spice
.include brivel_sk.spice

.subckt brivel_bq1 vdd vss ip in op on vc vbn vbnc vbp vbpc va

* amplifier, K = 1.25
* the raised gain lets qp reach 1.13 against the input resistance
Xamp vdd vss ip in zp zn vbn vbnc vbp vbpc va brivel_amp wo=54

* network, C1 2.39 pF and C2 1.14 pF
Xnet ip in zp zn op on vc va vss brivel_sk c1=34.40 c2=23.69
.ends brivel_bq1
