* Brivel biquad B2, fp 1.719 and qp 0.53

.include brivel_amp.spice
.include brivel_sk.spice
.include brivel_cbank.spice

.subckt brivel_bq2 vdd vss ip in op on vc vbn vbnc vbp vbpc va vtb range0 range1 range2

* amplifier, unity gain
Xamp vdd vss ip in zp zn vbn vbnc vbp vbpc va brivel_amp wo=36.6

* network, C1 1.24 pF and C2 2.15 pF
Xnet ip in zp zn ap an op on vc va vtb vss range0 range1 range2 brivel_sk c1=17.48 c2=23.01 w1=24.9 w2=26.8

* estimated wire loads
Cwip ip vss 20f
Cwin in vss 20f
Cwzp zp vss 20f
Cwzn zn vss 20f
Cwap ap vss 15f
Cwan an vss 15f
.ends brivel_bq2
