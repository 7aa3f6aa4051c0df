Brivel output noise by device at the 25 and 50 MHz settings
.param vdd=1.8

Vsp sp 0 dc {vicm} ac 0.5
Vsn sn 0 dc {vicm} ac 0.5 180
.include filter.inc

.control
save outp outn

* 25 MHz setting
let target = 25e6
set noise_tag = 25
.include noise.inc

* 50 MHz setting
setplot const
let target = 50e6
set noise_tag = 50
.include noise.inc
.endc
.end
