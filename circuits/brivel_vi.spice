* Brivel input V-I converter

.include brivel_amp.spice

.subckt brivel_vi vdd vss inp inn op on vbn vbnc vbp vbpc va

* input resistors, 1.2 kohm
* 100 mV peak a side gives 83 uA, the current that keeps thd25 and thd50 more than
* 3 dB inside their limits at the worst corner; Rin stays near 8% of the resistor
XRp inp xp vss sky130_fd_pr__res_high_po w=1.41 l=4.8
XRn inn xn vss sky130_fd_pr__res_high_po w=1.41 l=4.8

* amplifier, unity gain
Xamp vdd vss xp xn op on vbn vbnc vbp vbpc va brivel_amp wo=36.6

* estimated wire loads
Cwxp xp vss 20f
Cwxn xn vss 20f
Cwop op vss 20f
Cwon on vss 20f
.ends brivel_vi
