* Brivel biquad B3, fp 1.825 and qp 0.66

.include brivel_amp.spice
.include brivel_sk.spice
.include brivel_cbank.spice

.subckt brivel_bq3 vdd vss ip in op on vc vbn vbnc vbp vbpc va vtb range0 range1 range2

* amplifier, unity gain
Xamp vdd vss ip in zp zn vbn vbnc vbp vbpc va brivel_amp wo=36.6

* network, C1 1.12 pF and C2 0.85 pF
Xnet ip in zp zn ap an op on vc va vtb vss range0 range1 range2 brivel_sk c1=16.58 c2=14.39 w1=22.4 w2=10.6

* estimated wire loads
Cwip ip vss 20f
Cwin in vss 20f
Cwzp zp vss 20f
Cwzn zn vss 20f
Cwap ap vss 15f
Cwan an vss 15f
.ends brivel_bq3
