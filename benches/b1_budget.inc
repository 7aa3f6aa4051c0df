* B1 copy under test with its bias and next input

* Every deck of the b1_terms bench includes this file after the cells and after its own
* copy of B1, the subcircuit budget_dut. The deck then places Xload, the amplifier of the
* section that B1 drives in the top cell as the netlist sizes it. Apart from those two
* it is the bq1 bench's setup.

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
Xbias vdd 0 ibias vbn vbnc vbp vbpc va vtb brivel_bias

* input current into X
Iip 0 ip dc 0 ac 0.5
Iin 0 in dc 0 ac 0.5 180

* section under test
Xdut vdd 0 ip in op on vc vbn vbnc vbp vbpc va vtb range0 range1 range2 budget_dut

* output current sense
Vsensep op xp 0
Vsensen on xn 0

* next section's input (Xload), its Z held on a copy of va
Ehold hold 0 va 0 1
Rzp zp hold 1k
Rzn zn hold 1k
