Brivel range code picked cold and run hot
.param vdd=1.8

Vsp sp 0 dc {vicm} ac 0.5
Vsn sn 0 dc {vicm} ac 0.5 180
.include ../filter.inc

.control
save outp outn
setplot const
let cold_code_25 = -1
let cold_vc_25 = 0
let cold_edge_25 = 0
let cold_code_50 = -1
let cold_vc_50 = 0
let cold_edge_50 = 0

* pick both settings at the corner's temperature
let target = 25e6
.include ../trim.inc
if trim_found
  let const.cold_code_25 = trim_code
  let const.cold_vc_25 = trim_vc
  let const.cold_edge_25 = trim_edge
end
setplot const
let target = 50e6
.include ../trim.inc
if trim_found
  let const.cold_code_50 = trim_code
  let const.cold_vc_50 = trim_vc
  let const.cold_edge_50 = trim_edge
end

* run both at the hot end of the specification
* The deck changes its own temperature here, because the code and vc must carry over
* from the cold pick within one run.
option temp=85
setplot const
let hold_err_max = 0
let hold_steps_max = 0
set hold_tag = hot

* working floor at the hot end
let target = 40e6
.include ../trim.inc
setplot const
let hold_floor = 0
if trim_found
  let floor_gain = trim_gain - 3
  .include ../floor.inc
  let hold_floor = floor_vc
  echo "hold_hot_floor_v = $&hold_floor"
else
  echo "codetemp: no 40 MHz setting at 85 C, so no working floor"
end

setplot const
let target = 25e6
let cold_code = cold_code_25
let cold_vc = cold_vc_25
let cold_edge = cold_edge_25
set setting = 25
.include hot.inc
setplot const
let target = 50e6
let cold_code = cold_code_50
let cold_vc = cold_vc_50
let cold_edge = cold_edge_50
set setting = 50
.include hot.inc
.endc
.end
