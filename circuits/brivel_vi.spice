* Brivel input V-I converter

.include brivel_amp.spice

.subckt brivel_vi vdd vss inp inn op on vbn vbnc vbp vbpc va

* input resistors, 1.34 kohm
* 100 mV peak a side gives 75 uA. More current runs the NMOS mirror outputs at Z out
* of headroom at the signal peaks at ss, hot and 1.71 V with low poly, and the third
* harmonic grows. Rin stays near 7% of the resistor.
XRp inp xp vss sky130_fd_pr__res_high_po w=1.41 l=5.5
XRn inn xn vss sky130_fd_pr__res_high_po w=1.41 l=5.5

* poly sinks at X, 2.4 kohm
* X sits at va (0.28 V) below the input common mode, so each resistor carries about
* 0.13 mA into X at 0.45 V in; these take it back out, so that the common-gate
* inputs keep their current and X stays at va
XRxp xp vss vss sky130_fd_pr__res_high_po w=1.41 l=9.615
XRxn xn vss vss sky130_fd_pr__res_high_po w=1.41 l=9.615

* amplifier
* wo=39.6 makes up for the signal that the poly sinks take, for a passband gain near 0 dB
Xamp vdd vss xp xn op on vbn vbnc vbp vbpc va brivel_amp wo=39.6

* estimated wire loads
Cwxp xp vss 20f
Cwxn xn vss 20f
Cwop op vss 20f
Cwon on vss 20f
.ends brivel_vi
