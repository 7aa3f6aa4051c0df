* Brivel input V-I converter

.include brivel_amp.spice

.subckt brivel_vi vdd vss inp inn op on vbn vbnc vbp vbpc va

* input resistors, 1.8 kohm
* 100 mV peak a side gives 56 uA, the current that keeps thd25 and thd50 3 dB inside
* their limits at the worst corner; Rin stays near 6% of the resistor
XRp inp xp vss sky130_fd_pr__res_high_po w=1.41 l=7.2
XRn inn xn vss sky130_fd_pr__res_high_po w=1.41 l=7.2

* amplifier, K = 0.8
* takes back B1's raised gain so every network carries the same current
Xamp vdd vss xp xn op on vbn vbnc vbp vbpc va brivel_amp wo=34
.ends brivel_vi
