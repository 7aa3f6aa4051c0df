* Pole frequency and qp of B1 at one code

* Needs code (or -1 for the rule) and fp_target (Hz) in plot const and fp_tag set (a prefix for the printed
* names). Bisects vc for fp at fp_target, prints vc_v, fp_mhz, cross_gain and k_dc, and
* writes the response to section<tag>.txt.

* pick the code when it is -1
* The rule is the filter's at 85 C, where it asks for no headroom: the largest code whose
* fp at vc = vdd - 0.1 V reaches the target, or code 0 with vc up to vdd.
setplot const
let fp_high = @vdd[dc]
if code < 0
  let code = 7
  while code > 0
    .include code.inc
    let fp_top = @vdd[dc] - 0.1
    alter @vvc[dc] = $&fp_top
    ac dec 100 1k 1g
    let section_phase = cph((i(vsensep) - i(vsensen)) / (i(vsensep)[0] - i(vsensen)[0]))
    let fp_cross = 0
    meas ac fp_cross when section_phase=-1.5707963 fall=1
    let const.fp_reach = 0
    if fp_cross = 0
      let const.fp_reach = 1
    end
    if fp_cross >= fp_target
      let const.fp_reach = 1
    end
    destroy $curplot
    setplot const
    if fp_reach
      let fp_high = fp_top
      break
    end
    let code = code - 1
  end
end
echo "{$fp_tag}code = $&code"

* bisect vc for fp at fp_target
* fp is where the current transfer, taken against its 1 kHz value, crosses -90 degrees.
.include code.inc
setplot const
let fp_low = 0.9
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
* cross_gain is the gain at the -90 degree point over the 1 kHz gain. The input current
* that passes through C1 and R1 straight to the output bends the phase there, so
* the pole pair itself is fitted by scripts/response.py from the response written
* below, which prints pole_fp_mhz and pole_qp.
if fp_error < 0.005
  let fp_mhz = fp_hz / 1e6
  let vc_v = fp_vc
  let cross_gain = fp_gain
  let k_dc = fp_dc
  echo "{$fp_tag}vc_v = $&vc_v"
  echo "{$fp_tag}fp_mhz = $&fp_mhz"
  echo "{$fp_tag}cross_gain = $&cross_gain"
  echo "{$fp_tag}k_dc = $&k_dc"

else
  echo "bq1: no vc from 0.9 V to vdd puts fp at $&fp_target Hz"
end

* write the section's response at the closest step
* A section whose phase turns back short of -90 degrees near the target is still
* written at its closest step, so its pole pair is judged rather than lost.
if fp_vc > 0
  alter @vvc[dc] = $&fp_vc
  ac dec 200 1k 1g
  let gain = i(vsensep) - i(vsensen)
  set wr_singlescale
  set wr_vecnames
  wrdata section{$fp_tag}.txt gain
  destroy $curplot
end
