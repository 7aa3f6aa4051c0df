Brivel step response at the 25 MHz setting
.param vdd=1.8

Vsp sp 0 dc {vicm} ac 0.5 pulse({vicm-0.05} {vicm+0.05} 20n 0.625n 0.625n 1 2)
Vsn sn 0 dc {vicm} ac 0.5 180 pulse({vicm+0.05} {vicm-0.05} 20n 0.625n 0.625n 1 2)
.include filter.inc

.control
save outp outn
let target = 25e6
.include trim.inc
if trim_found
  .include step.inc
end
.endc
.end
