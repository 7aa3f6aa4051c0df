Brivel edge against the supply at the 40 MHz setting
.param vdd=1.8

Vsp sp 0 dc {vicm} ac 0.5
Vsn sn 0 dc {vicm} ac 0.5 180
.include filter.inc

.control
save outp outn xdut.va
setplot const
let edge_lv = 0
let edge_hv = 0

* hold the code and vc of the tt 40 MHz setting
.include setting40.inc
let offset_code = 64
let supply_step = 0

foreach tag lv hv

  * set the supply, then drive the code and trim pins from it again
  setplot const
  let supply_level = 1.71 + supply_step * (1.89 - 1.71)
  alter @vdd[dc] = $&supply_level
  let const.supply_step = supply_step + 1
  .include code.inc
  .include offset_code.inc
  echo "vdd_v_$tag = $&supply_level"

  * read va from the operating point
  op
  let va_level = v(xdut.va)
  echo "va_v_$tag = $&va_level"
  destroy $curplot

  * read the edge
  ac dec 100 1k 1g
  .include edge.inc
  if edge_cross > 0
    let edge_mhz = edge_cross / 1e6
    echo "edge_mhz_$tag = $&edge_mhz"
    let const.edge_$tag = edge_cross
  else
    echo "supply: no -3 dB point from 1 kHz to 1 GHz at vdd = $&supply_level V"
  end
  destroy $curplot
end

* give the edge change for 100 mV of supply, against the mean of both edges
setplot const
if edge_lv > 0 & edge_hv > 0
  let edge_mean = (edge_lv + edge_hv) / 2
  let vdd_pct_per_100mv = 100 * (edge_hv - edge_lv) / edge_mean * 0.1 / (1.89 - 1.71)
  echo "vdd_pct_per_100mv = $&vdd_pct_per_100mv"
else
  echo "supply: no sensitivity without both edges"
end
.endc
.end
