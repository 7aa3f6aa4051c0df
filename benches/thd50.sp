Brivel distortion at the 50 MHz setting
.param vdd=1.8

Vsp sp 0 dc {vicm} ac 0.5 sin({vicm} 0.1 5meg)
Vsn sn 0 dc {vicm} ac 0.5 180 sin({vicm} -0.1 5meg)
.include filter.inc

* KLU solver
.option klu

.control
save outp outn xdut.xs1.zp xdut.xs1.zn xdut.xb1.zp xdut.xb1.zn xdut.xb2.zp xdut.xb2.zn
+ xdut.xb3.zp xdut.xb3.zn xdut.xb1.ap xdut.xb1.an xdut.xb2.ap
+ xdut.xb2.an xdut.xb3.ap xdut.xb3.an
let target = 50e6
.include thd.inc
.endc
.end
