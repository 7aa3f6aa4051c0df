* Brivel biquad B3, fp 1.825 and qp 0.66

.include brivel_amp.spice
.include brivel_sk.spice

.subckt brivel_bq3 vdd vss ip in op on vc vbn vbnc vbp vbpc va

* amplifier, unity gain
Xamp vdd vss ip in zp zn vbn vbnc vbp vbpc va brivel_amp wo=43

* network, C1 1.80 pF and C2 1.19 pF
Xnet ip in zp zn op on vc va vss brivel_sk c1=29.88 c2=24.20
.ends brivel_bq3
