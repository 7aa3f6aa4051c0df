* Range code and trim search of vc

* Needs target (Hz) in plot const. The code is the largest whose edge at
* vc = vdd - 0.1 V reaches the target, or code 0 with vc up to vdd, searched from
* code 7 down. vc is then bisected between 0.9 V and that limit until the -3 dB edge
* of v(outp)-v(outn) is within 0.1% of the target. The edge rises with vc and falls
* with the code. Leaves in plot const: trim_found (1 when the closest step is within
* 0.5%), trim_code, trim_vc, trim_edge and trim_gain (dB at 1 kHz), with the pins
* and vvc set to them when found.
setplot const
let trim_code = -1
let trim_limit = 0
let trim_vc = 0
let trim_edge = 0
let trim_gain = 0
let trim_error = 1
let trim_found = 0
let trim_step = 0
let trim_reach = 0

* find the largest code that reaches the target
* A deck that sets trim_code_fixed takes that code and vc up to vdd instead.
let code = 7
if $?trim_code_fixed
  let const.trim_code = $trim_code_fixed
  let const.trim_limit = @vdd[dc]
  let code = -1
end
while code >= 0
  .include code.inc
  let trim_top = @vdd[dc] - 0.1
  if code = 0
    let trim_top = @vdd[dc]
  end
  alter @vvc[dc] = $&trim_top
  ac dec 100 1k 1g
  .include edge.inc

  * With no -3 dB point below 1 GHz the edge lies above the target.
  let const.trim_reach = 0
  if edge_cross = 0
    let const.trim_reach = 1
  end
  if edge_cross >= target
    let const.trim_reach = 1
  end
  echo "trim code $&code: vc $&trim_top V, edge $&edge_cross Hz"
  destroy $curplot
  if trim_reach
    let const.trim_code = code
    let const.trim_limit = trim_top
    break
  end
  setplot const
  let code = code - 1
end

if trim_code >= 0
  let const.code = trim_code
  .include code.inc
  let trim_low = 0.9
  let trim_high = trim_limit

  * bisect vc within the code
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
else
  echo "trim: no code reaches an edge of $&target Hz at vc = vdd"
end

* keep the closest step
if trim_error < 0.005
  let trim_found = 1
  alter @vvc[dc] = $&trim_vc
  let trim_vc_v = trim_vc
  let trim_edge_mhz = trim_edge / 1e6
  echo "trim_code = $&trim_code"
  echo "trim_vc_v = $&trim_vc_v"
  echo "trim_edge_mhz = $&trim_edge_mhz"
else
  echo "trim: no vc from 0.9 V to vdd gives an edge of $&target Hz"
end
