Brivel group delay at the 40 MHz setting
.param vdd=1.8

Vsp sp 0 dc {vicm} ac 0.5
Vsn sn 0 dc {vicm} ac 0.5 180
.include filter.inc

.control
save outp outn
let target = 40e6
.include trim.inc
set gd_tag = ""
.include gd.inc

* write the tuned response for the plots
.include response.inc
.endc
.end
