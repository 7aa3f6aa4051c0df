Brivel biquad B1 alone
.param vdd=1.8

.include bq1.inc

.control
save vsensep#branch vsensen#branch

* fp of the tt 40 MHz setting, code by the rule
* The capacitors are fitted on the whole filter, where B1 alone reads fp = 2.245 times
* the edge and qp = 1.05 at the tt 40 MHz setting, not the table's 2.053 and 1.13,
* because it also takes up the loading of its neighbours.
setplot const
let code = -1
let fp_reach = 0
let fp_target = 100e6
set fp_tag = ""
.include fp.inc
.endc
.end
