Brivel edge under mismatch near the 40 MHz setting
.param vdd=1.8

Vsp sp 0 dc {vicm} ac 0.5
Vsn sn 0 dc {vicm} ac 0.5 180
.include filter.inc

.control
save outp outn

* hold the code and vc of the tt 40 MHz setting
* setting_error_pct, held at tt by a row of its own, shows when the circuits have moved
* away from them.
.include setting40.inc
echo "code = $&code"
ac dec 100 1k 1g
.include edge.inc
if edge_cross > 0
  let edge_mhz = edge_cross / 1e6
  echo "edge_mhz = $&edge_mhz"
  let setting_error_pct = 100 * abs(edge_cross / 40e6 - 1)
  echo "setting_error_pct = $&setting_error_pct"
else
  echo "mc40: no -3 dB point from 1 kHz to 1 GHz"
end
.endc
.end
