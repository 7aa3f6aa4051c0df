Brivel setting held over temperature
.param vdd=1.8

Vsp sp 0 dc {vicm} ac 0.5
Vsn sn 0 dc {vicm} ac 0.5 180
.include filter.inc

.control
save outp outn
setplot const
let hold_err_max = 0
let hold_steps_max = 0
let pick_code_25 = -1
let pick_code_50 = -1

* pick both settings at the corner's temperature
let target = 25e6
.include trim.inc
setplot const
if trim_found
  let pick_code_25 = trim_code
  echo "h25_code = $&trim_code"
  echo "h25_pick_vc_v = $&trim_vc"
end
let target = 50e6
.include trim.inc
setplot const
if trim_found
  let pick_code_50 = trim_code
  echo "h50_code = $&trim_code"
  echo "h50_pick_vc_v = $&trim_vc"
end
if pick_code_25 < 0 | pick_code_50 < 0
  echo "hold: no setting picked at the corner's temperature"
  let hold_err_max = 100
  let hold_steps_max = 8
end
let hold_start = @rvc[temp]
echo "hold_pick_temp_c = $&hold_start"

* choose the other ends
* From tt both ends are run.
set hold_ends = ( -20 85 )
if hold_start < 0
  set hold_ends = ( 85 )
end
if hold_start > 60
  set hold_ends = ( -20 )
end

* hold both settings at each end
* The deck changes its own temperature here, because the code must carry over from the
* pick within one run.
foreach hold_end $hold_ends
  set hold_tag = hot
  if $hold_end < 0
    set hold_tag = cold
  end
  option temp=$hold_end

  * working floor at this end
  setplot const
  let target = 40e6
  .include trim.inc
  setplot const
  let hold_floor = 0
  if trim_found
    let floor_gain = trim_gain - 3
    .include floor.inc
    let hold_floor = floor_vc
    echo "hold_{$hold_tag}_floor_v = $&hold_floor"
  else
    echo "hold: no 40 MHz setting at $hold_end C, so no working floor"
    let hold_err_max = 100
    let hold_steps_max = 8
  end

  if hold_floor > 0 & pick_code_25 >= 0
    let target = 25e6
    let held_code = pick_code_25
    set setting = 25
    .include hold.inc
  end
  setplot const
  if hold_floor > 0 & pick_code_50 >= 0
    let target = 50e6
    let held_code = pick_code_50
    set setting = 50
    .include hold.inc
  end
end

setplot const
echo "hold_err_max_pct = $&hold_err_max"
echo "hold_steps_max = $&hold_steps_max"
.endc
.end
