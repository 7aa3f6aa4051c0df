Brivel biquad B1 alone at the smallest and largest code
.param vdd=1.8

.include bq1.inc

.control
save vsensep#branch vsensen#branch

* code 0 at the fp of a 50 MHz edge
setplot const
let fp_reach = 0
let code = 0
let fp_target = 112.2e6
set fp_tag = "code0_"
.include fp.inc

* code 7 at the fp of a 15 MHz edge
setplot const
let code = 7
let fp_target = 33.7e6
set fp_tag = "code7_"
.include fp.inc
.endc
.end
