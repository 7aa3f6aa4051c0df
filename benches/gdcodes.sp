Brivel group delay at the smallest and largest code
.param vdd=1.8

Vsp sp 0 dc 0.45 ac 0.5
Vsn sn 0 dc 0.45 ac 0.5 180
.include filter.inc

.control
save outp outn

* code 0 at 60 MHz
* The open switches load node A most at code 0 and not at all at code 7, so the shape
* fitted at the 40 MHz setting is checked at both ends, each well inside its range at tt.
set trim_code_fixed = 0
let target = 60e6
.include trim.inc
set gd_tag = "code0_"
.include gd.inc

* code 7 at 15 MHz
set trim_code_fixed = 7
let target = 15e6
.include trim.inc
set gd_tag = "code7_"
.include gd.inc
.endc
.end
