Brivel supply ramp with a tone, a code change and a vc step
.param vdd=1.8

* supply, bias, tuning, range code, offset trim and input tone
* The control section sets every waveform, from the same times as its windows.
Vdd vdd 0 dc {vdd} pwl(0 0)
Ibias 0 ibias dc 50u pwl(0 0)
Vvc vcs 0 dc 0 pwl(0 0)
Vrange0 range0s 0 dc 0 pwl(0 0)
Vrange1 range1s 0 dc 0 pwl(0 0)
Vrange2 range2s 0 dc 0 pwl(0 0)
Vtrim0 trim0s 0 dc 0
Vtrim1 trim1s 0 dc 0
Vtrim2 trim2s 0 dc 0
Vtrim3 trim3s 0 dc 0
Vtrim4 trim4s 0 dc 0
Vtrim5 trim5s 0 dc 0
Vtrim6 trim6s 0 dc {vdd} pwl(0 0)
Vsp sp 0 dc {vicm} ac 0.5 sin(0 0 1)
Vsn sn 0 dc {vicm} ac 0.5 180 sin(0 0 1)
.include pins.inc

.control
save outp outn xdut.vbn xdut.vbnc xdut.vbp xdut.vbpc xdut.va

* times and settings
setplot const
let ramp_time = 1e-6
let code_time = 2e-6
let vc_time = 3e-6
let stop_time = 4e-6
let switch_time = 1e-9
let tone_freq = 5e6
let tone_swing = 0.1
let supply = @vdd[dc]
let bias_current = @ibias[dc]
let common = @vsp[dc]
let vc_first = supply - 0.35
let vc_second = supply - 0.15
let code_first = 4
let code_second = 1
let tone_err_max = 0
let tone_done = 0

* ramp the supply, the bias and the trim's mid code
alter @vdd[pwl] = [ 0 0 $&ramp_time $&supply ]
alter @ibias[pwl] = [ 0 0 $&ramp_time $&bias_current ]
alter @vtrim6[pwl] = [ 0 0 $&ramp_time $&supply ]

* ramp vc with the supply, then step it
let vc_switch = vc_time + switch_time
alter @vvc[pwl] = [ 0 0 $&ramp_time $&vc_first $&vc_time $&vc_first $&vc_switch $&vc_second ]

* ramp the first code with the supply, then change it
let code_switch = code_time + switch_time
let weight = 1
foreach pin vrange0 vrange1 vrange2
  let level_first = supply * (floor(code_first / weight) - 2 * floor(code_first / (2 * weight)))
  let level_second = supply * (floor(code_second / weight) - 2 * floor(code_second / (2 * weight)))
  alter @{$pin}[pwl] = [ 0 0 $&ramp_time $&level_first $&code_time $&level_first $&code_switch $&level_second ]
  let weight = 2 * weight
end

* tone on both inputs
let tone_negative = -1 * tone_swing
alter @vsp[sin] = [ $&common $&tone_swing $&tone_freq ]
alter @vsn[sin] = [ $&common $&tone_negative $&tone_freq ]

* operating point at the final setting
let op_vbn = 0
let op_vbnc = 0
let op_vbp = 0
let op_vbpc = 0
let op_va = 0
let code = code_second
.include code.inc
alter @vvc[dc] = $&vc_second
op
let const.op_vbn = v(xdut.vbn)
let const.op_vbnc = v(xdut.vbnc)
let const.op_vbp = v(xdut.vbp)
let const.op_vbpc = v(xdut.vbpc)
let const.op_va = v(xdut.va)
destroy $curplot

* AC amplitude of the tone at each setting
setplot const
let ac_start = 0
let ac_code = 0
let ac_vc = 0
let code = code_first
.include code.inc
alter @vvc[dc] = $&vc_first
ac lin 1 $&tone_freq $&tone_freq
let const.ac_start = 2 * tone_swing * mag(v(outp) - v(outn))
destroy $curplot
let code = code_second
.include code.inc
ac lin 1 $&tone_freq $&tone_freq
let const.ac_code = 2 * tone_swing * mag(v(outp) - v(outn))
destroy $curplot
setplot const
alter @vvc[dc] = $&vc_second
ac lin 1 $&tone_freq $&tone_freq
let const.ac_vc = 2 * tone_swing * mag(v(outp) - v(outn))
destroy $curplot

* run the ramp and both changes
* Halving the 1 ns step moved no amplitude by more than 0.05% at tt.
tran 1n $&stop_time 0 1n
linearize

* bias nodes over the last period against the operating point
let bias_from = length(time) - 1 - floor(1 / (tone_freq * (time[1] - time[0])) + 0.5)
let bias_to = length(time) - 1
foreach node vbn vbnc vbp vbpc va
  let bias_end = mean(v(xdut.{$node})[$&bias_from,$&bias_to])
  let bias_op = op_{$node}
  let bias_err_mv = 1000 * (bias_end - bias_op)
  echo "{$node}_end_v = $&bias_end"
  echo "{$node}_op_v = $&bias_op"
  echo "{$node}_err_mv = $&bias_err_mv"
end

* tone after start-up, after the code change and after the vc step
let tone_change = ramp_time
let tone_end = code_time
let tone_ac = ac_start
set tone_tag = start
.include tone.inc
let tone_change = code_time
let tone_end = vc_time
let tone_ac = ac_code
set tone_tag = code
.include tone.inc
let tone_change = vc_time
let tone_end = stop_time
let tone_ac = ac_vc
set tone_tag = vc
.include tone.inc
if tone_done = 3
  let tone_err_max_pct = tone_err_max
  echo "tone_err_max_pct = $&tone_err_max_pct"
end
.endc
.end
