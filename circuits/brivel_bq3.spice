* Brivel biquad B3, fp 1.825 and qp 0.66

.include brivel_amp.spice
.include brivel_sk.spice
.include brivel_cbank.spice

.subckt brivel_bq3 vdd vss ip in op on vc vbn vbnc vbp vbpc va range0 range1 range2

* amplifier, unity gain
Xamp vdd vss ip in zp zn vbn vbnc vbp vbpc va brivel_amp wo=43

* network, C1 1.13 pF and C2 0.95 pF
Xnet ip in zp zn op on vc va vss range0 range1 range2 brivel_sk c1=16.63 c2=15.29 w1=22.5 w2=11.9
.ends brivel_bq3
