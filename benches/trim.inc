* Trim search of vc

* Bisect vc between 0.9 V and vdd until the -3 dB edge of v(outp)-v(outn) is within
* 0.1% of target (Hz, in plot const). The edge rises with vc. Leaves in plot const:
* trim_found (1 when the closest step is within 0.5%), trim_vc, trim_edge and trim_gain
* (dB at 1 kHz), and vvc set to trim_vc when found.
setplot const
let trim_low = 0.9
let trim_high = @vdd[dc]
let trim_vc = 0
let trim_edge = 0
let trim_gain = 0
let trim_error = 1
let trim_found = 0
let trim_step = 0

while trim_step < 14
  let trim_step = trim_step + 1
  let trim_mid = (trim_low + trim_high) / 2
  alter @vvc[dc] = $&trim_mid
  ac dec 100 1k 1g

  .include edge.inc

  * halve the interval
  * With no -3 dB point below 1 GHz the edge lies above the target.
  if edge_cross > 0
    echo "trim step $&trim_step: vc $&trim_mid V, edge $&edge_cross Hz"
    if edge_cross < target
      let const.trim_low = trim_mid
    else
      let const.trim_high = trim_mid
    end
    let trim_miss = abs(edge_cross / target - 1)
    if trim_miss < trim_error
      let const.trim_error = trim_miss
      let const.trim_vc = trim_mid
      let const.trim_edge = edge_cross
      let const.trim_gain = edge_ref
    end
  else
    echo "trim step $&trim_step: vc $&trim_mid V, no edge found below 1 GHz"
    let const.trim_high = trim_mid
  end
  destroy $curplot
  if trim_error < 0.001
    break
  end
end

* keep the closest step
if trim_error < 0.005
  let trim_found = 1
  alter @vvc[dc] = $&trim_vc
  let trim_vc_v = trim_vc
  let trim_edge_mhz = trim_edge / 1e6
  echo "trim_vc_v = $&trim_vc_v"
  echo "trim_edge_mhz = $&trim_edge_mhz"
else
  echo "trim: no vc from 0.9 V to vdd gives an edge of $&target Hz"
end
