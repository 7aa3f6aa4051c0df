* Held code at another temperature

* Needs target, held_code and hold_floor in plot const and the variables setting (the
* target in MHz) and hold_tag (cold or hot). Bisects vc with the held code from the working
* floor to vdd and prints, with the prefix h<setting>_<hold_tag>_: err_pct, the closest
* edge against the target; vc_v when the edge is reached; steps, the fewest code steps that
* reach the target within the same vc range (0 when the held code does, 8 when none does).
* Raises hold_err_max and hold_steps_max.
setplot const
set trim_code_fixed = "$&held_code"
set trim_vc_floor = "$&hold_floor"
.include trim.inc
unset trim_code_fixed
unset trim_vc_floor
setplot const
let held_err = 100 * trim_error
echo "h{$setting}_{$hold_tag}_err_pct = $&held_err"
if held_err > hold_err_max
  let hold_err_max = held_err
end
if trim_found
  echo "h{$setting}_{$hold_tag}_vc_v = $&trim_vc"
end

* count the code steps
* A larger code lowers the edge. A code reaches the target when its edge at the floor is
* at most the target and its edge at vdd at least the target.
let held_steps = 0
let held_way = 1
let held_high = 0
let held_low = 0
if trim_found = 0
  let held_steps = 8
  let code = held_code
  .include code.inc
  let held_top = @vdd[dc]
  alter @vvc[dc] = $&held_top
  ac dec 100 1k 1g
  .include edge.inc
  if edge_cross > 0 & edge_cross < target
    let const.held_way = -1
  end
  destroy $curplot
  setplot const
  let held_distance = 1
  while held_distance < 8
    let code = held_code + held_way * held_distance
    if code < 0 | code > 7
      break
    end
    .include code.inc
    alter @vvc[dc] = $&held_top
    ac dec 100 1k 1g
    .include edge.inc
    let const.held_high = edge_cross
    destroy $curplot
    setplot const
    alter @vvc[dc] = $&hold_floor
    ac dec 100 1k 1g
    .include edge.inc
    let const.held_low = edge_cross
    destroy $curplot
    setplot const
    if (held_high = 0 | held_high >= target) & held_low > 0 & held_low <= target
      let held_steps = held_distance
      break
    end
    let held_distance = held_distance + 1
  end
end
echo "h{$setting}_{$hold_tag}_steps = $&held_steps"
if held_steps > hold_steps_max
  let hold_steps_max = held_steps
end
