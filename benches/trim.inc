* Range code and trim search of vc

* Needs target (Hz) in plot const. The code is the largest from 7 down to 1 whose edge at
* vc = vdd - 0.1 V reaches trim_headroom times the target, or else code 0 with vc up to vdd.
* vc is then bisected from 0.9 V up to that limit until the -3 dB edge of v(outp)-v(outn)
* is within 0.1% of the target. The edge rises with vc and falls with the code. Leaves in
* plot const: trim_found (1 when the closest step is within 0.5%), trim_code, trim_vc,
* trim_edge and trim_gain (dB at 1 kHz), with the pins and vvc set to them when found.
* A deck that sets trim_code_fixed takes that code and vc up to vdd instead, and one that
* sets trim_vc_floor (V) bisects from there in place of 0.9 V.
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
let trim_bottom = 0.9
if $?trim_vc_floor
  let trim_bottom = $trim_vc_floor
end

* headroom of the code pick
* A code must hold its setting from -20 to 85 C with vc alone, so that a link never steps
* it in traffic. At fixed vc the edge falls 27 to 29% over that range, and the edge at
* vdd - 0.1 V at -20 C is up to 1.317 times the edge at vdd at 85 C (ff). The pick asks
* for 1.35 times the target at -20 C, falling linearly to the target itself at 85 C. A
* code picked hot then only needs a lower vc when cold, which stays above the working
* floor. The factor must follow the temperature of the pick (the integrator's sensor in
* use, Rvc's here), because one fixed factor of 1.35 picks too small a code hot: thd25
* fell to -37.1 dB at ss_hot with it.
let trim_headroom = 1

* find the largest code that reaches the target with headroom
let code = 7
if $?trim_code_fixed
  let const.trim_code = $trim_code_fixed
  let const.trim_limit = @vdd[dc]
  let code = -1
end
while code >= 0
  .include code.inc
  let trim_top = @vdd[dc] - 0.1
  let trim_need = target
  if code = 0
    let trim_top = @vdd[dc]
  end
  alter @vvc[dc] = $&trim_top
  ac dec 100 1k 1g
  .include edge.inc

  * scale the target by the headroom
  * Rvc's temperature is read after the analysis, which takes it from the corner or from
  * an option temp.
  if code > 0
    let trim_temp = @rvc[temp]
    let trim_cold = (85 - trim_temp) / 105
    if trim_cold < 0
      let trim_cold = 0
    end
    if trim_cold > 1
      let trim_cold = 1
    end
    let const.trim_headroom = 1 + 0.35 * trim_cold
    let trim_need = trim_headroom * target
  end

  * With no -3 dB point below 1 GHz the edge lies above the target.
  let const.trim_reach = 0
  if edge_cross = 0
    let const.trim_reach = 1
  end
  if edge_cross >= trim_need
    let const.trim_reach = 1
  end
  echo "trim code $&code: vc $&trim_top V, edge $&edge_cross Hz, needs $&trim_need Hz"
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
  let trim_low = trim_bottom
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
  echo "trim: no vc from $&trim_bottom V to vdd gives an edge of $&target Hz"
end
