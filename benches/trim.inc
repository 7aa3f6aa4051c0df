* Range code and trim search of vc

* Needs target (Hz) in plot const. The code is the largest from 7 down to 1 whose edge at
* vc = vdd - 0.1 V reaches trim_headroom times the target, or else code 0 with vc up to vdd.
* The edge falls with the code, so the codes are halved rather than tried in turn. vc is
* then searched from 0.9 V up to that limit until the -3 dB edge of v(outp)-v(outn) is
* within 0.1% of the target. The edge rises with vc, nearly in proportion, so each step
* interpolates the edge against vc and falls back to halving the bracket when that lands
* outside it or stops shrinking it. Leaves in plot const: trim_found (1 when the closest
* step is within 0.5%), trim_code, trim_vc, trim_edge and trim_gain (dB at 1 kHz), with
* the pins and vvc set to them when found. A deck that sets trim_code_fixed takes that
* code and vc up to vdd instead, and one that sets trim_vc_floor (V) searches from there
* in place of 0.9 V.
setplot const
let trim_code = -1
let trim_limit = 0
let trim_limit_edge = 0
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
let trim_pick_low = 1
let trim_pick_high = 7
let trim_pick_stage = 0
let code = 0
if $?trim_code_fixed
  let const.trim_code = $trim_code_fixed
  let const.trim_limit = @vdd[dc]
  let trim_pick_stage = 2
end
while trim_pick_stage < 2
  setplot const
  let code = floor((trim_pick_low + trim_pick_high) / 2)
  let trim_top = @vdd[dc] - 0.1
  if trim_pick_stage
    let code = 0
    let trim_top = @vdd[dc]
  end
  .include code.inc
  let trim_need = target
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
  if trim_reach
    let const.trim_code = code
    let const.trim_limit = trim_top
    let const.trim_limit_edge = edge_cross
    let const.trim_pick_low = code + 1
  else
    let const.trim_pick_high = code - 1
  end
  destroy $curplot
  setplot const

  * Code 0 is tried last, and only when no larger code reaches.
  if trim_pick_stage
    let trim_pick_stage = 2
  end
  if trim_pick_low > trim_pick_high & trim_pick_stage = 0
    let trim_pick_stage = 2
    if trim_code < 0
      let trim_pick_stage = 1
    end
  end
end

if trim_code >= 0
  let const.code = trim_code
  .include code.inc
  let trim_low = trim_bottom
  let trim_high = trim_limit
  let trim_width = trim_high - trim_low
  let trim_stall = 0
  let trim_near_vc = trim_limit
  let trim_near_edge = trim_limit_edge
  let trim_far_vc = 0
  let trim_far_edge = 0

  * search vc within the code
  while trim_step < 20
    setplot const
    let trim_step = trim_step + 1
    let trim_next = (trim_low + trim_high) / 2

    * interpolate on the last two edges, or in proportion on the only one
    if trim_stall < 2 & trim_near_edge > 0
      let trim_guess = trim_near_vc * target / trim_near_edge
      if trim_far_edge > 0 & abs(trim_near_edge - trim_far_edge) > 0
        let trim_slope = (trim_near_vc - trim_far_vc) / (trim_near_edge - trim_far_edge)
        let trim_guess = trim_near_vc + (target - trim_near_edge) * trim_slope
      end
      let trim_margin = 0.01 * (trim_high - trim_low)
      if trim_guess > trim_low + trim_margin & trim_guess < trim_high - trim_margin
        let trim_next = trim_guess
      end
    end
    alter @vvc[dc] = $&trim_next
    ac dec 100 1k 1g

    .include edge.inc

    * narrow the bracket
    * With no -3 dB point below 1 GHz the edge lies above the target.
    if edge_cross > 0
      echo "trim step $&trim_step: vc $&trim_next V, edge $&edge_cross Hz"
      if edge_cross < target
        let const.trim_low = trim_next
      else
        let const.trim_high = trim_next
      end
      let const.trim_far_vc = trim_near_vc
      let const.trim_far_edge = trim_near_edge
      let const.trim_near_vc = trim_next
      let const.trim_near_edge = edge_cross
      let trim_miss = abs(edge_cross / target - 1)
      if trim_miss < trim_error
        let const.trim_error = trim_miss
        let const.trim_vc = trim_next
        let const.trim_edge = edge_cross
        let const.trim_gain = edge_ref
      end
    else
      echo "trim step $&trim_step: vc $&trim_next V, no edge found below 1 GHz"
      let const.trim_high = trim_next
    end
    destroy $curplot
    setplot const

    * count the steps that did not halve the bracket
    if trim_high - trim_low > trim_width / 2
      let trim_stall = trim_stall + 1
    else
      let trim_width = trim_high - trim_low
      let trim_stall = 0
    end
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
