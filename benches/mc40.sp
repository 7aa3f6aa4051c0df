Brivel edge under mismatch near the 40 MHz setting
.param vdd=1.8

Vsp sp 0 dc 0.45 ac 0.5
Vsn sn 0 dc 0.45 ac 0.5 180
.include filter.inc

.control
save outp outn

* hold vc at the tt 40 MHz setting
* 1.2709 V is trim_vc_v of the gd40 bench at tt on the schematic of commit f644252, and must
* follow it when the circuits change.
alter @vvc[dc] = 1.2709
ac dec 100 1k 1g
.include edge.inc
if edge_cross > 0
  let edge_mhz = edge_cross / 1e6
  echo "edge_mhz = $&edge_mhz"
else
  echo "mc40: no -3 dB point from 1 kHz to 1 GHz"
end
.endc
.end
