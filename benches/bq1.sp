Brivel biquad B1 alone
.param vdd=1.8

* supply, bias and tuning
Vdd vdd 0 {vdd}
Ibias 0 ibias dc 50u
Vvc vcs 0 dc 1.35
Rvc vcs vc 1k
.include ../circuits/brivel_bias.spice
.include ../circuits/brivel_bq1.spice
Xbias vdd 0 ibias vbn vbnc vbp vbpc va brivel_bias

* input current into X
Iip 0 ip dc 0 ac 0.5
Iin 0 in dc 0 ac 0.5 180

* section under test
Xdut vdd 0 ip in op on vc vbn vbnc vbp vbpc va brivel_bq1

* output current sense
Vsensep op xp 0
Vsensen on xn 0

* next section's input
* Its Z outputs end on a copy of va, because a resistor to va itself carries their DC
* imbalance into va and moves the operating point of B1.
Xload vdd 0 xp xn zp zn vbn vbnc vbp vbpc va brivel_amp wo=43
Ehold hold 0 va 0 1
Rzp zp hold 1k
Rzn zn hold 1k

.control
save vsensep#branch vsensen#branch

* bisect vc for fp at 89.8 MHz
* fp is where the current transfer, taken against its 1 kHz value, crosses -90 degrees.
* The capacitors are fitted on the whole filter, where B1 alone reads fp = 2.245 times
* the edge and qp = 1.05 at the tt 40 MHz setting, not the table's 2.053 and 1.13,
* because it also takes up the loading of its neighbours.
setplot const
let fp_target = 89.8e6
let fp_low = 0.9
let fp_high = @vdd[dc]
let fp_error = 1
let fp_vc = 0
let fp_found = 0
let fp_step = 0
let fp_hz = 0
let fp_gain = 0
let fp_dc = 0

while fp_step < 14
  let fp_step = fp_step + 1
  let fp_mid = (fp_low + fp_high) / 2
  alter @vvc[dc] = $&fp_mid
  ac dec 100 1k 1g
  let section_gain = i(vsensep) - i(vsensen)
  let section_shape = section_gain / section_gain[0]
  let section_phase = cph(section_shape)
  let section_mag = mag(section_shape)
  let fp_cross = 0
  meas ac fp_cross when section_phase=-1.5707963 fall=1
  if fp_cross > 0
    echo "fp step $&fp_step: vc $&fp_mid V, fp $&fp_cross Hz"
    if fp_cross < fp_target
      let const.fp_low = fp_mid
    else
      let const.fp_high = fp_mid
    end
    let fp_miss = abs(fp_cross / fp_target - 1)
    if fp_miss < fp_error
      let fp_peak = 0
      meas ac fp_peak find section_mag at=$&fp_cross
      if fp_peak > 0
        let const.fp_error = fp_miss
        let const.fp_vc = fp_mid
        let const.fp_hz = fp_cross
        let const.fp_gain = fp_peak
        let const.fp_dc = real(section_gain[0])
      end
    end
  else
    echo "fp step $&fp_step: vc $&fp_mid V, no -90 degree point below 1 GHz"
    let const.fp_high = fp_mid
  end
  destroy $curplot
  if fp_error < 0.001
    break
  end
end

* report the closest step
* qp is the gain magnitude at fp over its 1 kHz value. It reads the section's own
* peaking, so the Rin C1 zero and the amplifier's excess phase are included.
if fp_error < 0.005
  let fp_mhz = fp_hz / 1e6
  let vc_v = fp_vc
  let qp = fp_gain
  let k_dc = fp_dc
  echo "vc_v = $&vc_v"
  echo "fp_mhz = $&fp_mhz"
  echo "qp = $&qp"
  echo "k_dc = $&k_dc"
else
  echo "bq1: no vc from 0.9 V to vdd puts fp at $&fp_target Hz"
end
.endc
.end
