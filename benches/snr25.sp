Brivel noise at the 25 MHz setting
.param vdd=1.8

Vsp sp 0 dc {vicm} ac 0.5
Vsn sn 0 dc {vicm} ac 0.5 180
.include filter.inc

.control
save outp outn
let target = 25e6
.include snr.inc
.endc
.end
