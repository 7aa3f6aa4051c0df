* Brivel biquad B3, fp 1.825 and qp 0.66

.include brivel_amp.spice
.include brivel_sk.spice
.include brivel_cbank.spice

.subckt brivel_bq3 vdd vss ip in op on vc vbn vbnc vbp vbpc va range0 range1 range2

* amplifier, unity gain
Xamp vdd vss ip in zp zn vbn vbnc vbp vbpc va brivel_amp wo=36.6

* network, C1 1.12 pF and C2 0.85 pF
Xnet ip in zp zn op on vc va vss range0 range1 range2 brivel_sk c1=16.58 c2=14.39 w1=22.4 w2=10.6
.ends brivel_bq3
