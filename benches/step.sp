Brivel step response at the highest tuning voltage
.param vdd=1.8

Vsp sp 0 dc {vicm} pulse({vicm-0.05} {vicm+0.05} 20n 0.625n 0.625n 1 2)
Vsn sn 0 dc {vicm} pulse({vicm+0.05} {vicm-0.05} 20n 0.625n 0.625n 1 2)
.include filter.inc

.control
save outp outn
let vc_high = @vdd[dc]
alter @vvc[dc] = $&vc_high
.include step.inc
.endc
.end
