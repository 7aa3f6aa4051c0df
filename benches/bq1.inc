* B1 alone with its bias and next input

* supply, bias and tuning
Vdd vdd 0 {vdd}
Ibias 0 ibias dc 50u
Vvc vcs 0 dc 1.35
Rvc vcs vc 1k
Vrange0 range0s 0 dc 0
Vrange1 range1s 0 dc 0
Vrange2 range2s 0 dc 0
Rrange0 range0s range0 1k
Rrange1 range1s range1 1k
Rrange2 range2s range2 1k
.include ../circuits/brivel_bias.spice
.include ../circuits/brivel_bq1.spice
Xbias vdd 0 ibias vbn vbnc vbp vbpc va vtb brivel_bias

* input current into X
Iip 0 ip dc 0 ac 0.5
Iin 0 in dc 0 ac 0.5 180

* section under test
Xdut vdd 0 ip in op on vc vbn vbnc vbp vbpc va vtb range0 range1 range2 brivel_bq1

* output current sense
Vsensep op xp 0
Vsensen on xn 0

* next section's input
* Its Z outputs end on a copy of va, because a resistor to va itself carries their DC
* imbalance into va and moves the operating point of B1.
Xload vdd 0 xp xn zp zn vbn vbnc vbp vbpc va brivel_amp wo=36.6
Ehold hold 0 va 0 1
Rzp zp hold 1k
Rzn zn hold 1k
