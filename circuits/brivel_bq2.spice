* Brivel biquad B2, fp 1.719 and qp 0.53

.include brivel_amp.spice
.include brivel_sk.spice

.subckt brivel_bq2 vdd vss ip in op on vc vbn vbnc vbp vbpc va

* amplifier, unity gain
Xamp vdd vss ip in zp zn vbn vbnc vbp vbpc va brivel_amp wo=43

* network, C1 1.71 pF and C2 2.78 pF
Xnet ip in zp zn op on vc va vss brivel_sk c1=29.13 c2=37.15
.ends brivel_bq2
