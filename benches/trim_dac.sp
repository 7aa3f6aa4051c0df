Brivel offset trim over its 128 codes
.param vdd=1.8

* inputs at the signal common mode
Vsp sp 0 dc {vicm}
Vsn sn 0 dc {vicm}
.include filter.inc

.control
save outp outn xdut.i5p xdut.i5n xdut.va

* hold the code and vc of the tt 40 MHz setting
.include setting40.inc

* output offset at every trim code
* A read that is not sane leaves the sweep with no range.
setplot const
let offset_mv = vector(128)
let offset_failed = 0
let offset_code = 0
while offset_code < 128
  .include offset_code.inc
  .include offset_read.inc
  if offset_read_ok
    let offset_mv[offset_code] = offset_read_mv
  else
    let offset_failed = offset_failed + 1
    echo "trim_dac: the operating point at code $&offset_code is not sane"
  end
  let offset_code = offset_code + 1
end

* range from the mid code and the steps between codes
if offset_failed = 0
  let trim_mid_mv = offset_mv[64]
  let trim_low_mv = offset_mv[0] - trim_mid_mv
  let trim_high_mv = offset_mv[127] - trim_mid_mv
  let trim_range_mv = min(-1 * trim_low_mv, trim_high_mv)
  let trim_steps = offset_mv[1,127] - offset_mv[0,126]
  let trim_step_max_mv = maximum(trim_steps)
  let trim_step_min_mv = minimum(trim_steps)
  echo "trim_mid_mv = $&trim_mid_mv"
  echo "trim_low_mv = $&trim_low_mv"
  echo "trim_high_mv = $&trim_high_mv"
  echo "trim_range_mv = $&trim_range_mv"
  echo "trim_step_max_mv = $&trim_step_max_mv"
  echo "trim_step_min_mv = $&trim_step_min_mv"
else
  echo "trim_dac: $&offset_failed operating points failed, no range"
end

* output common mode at both ends of the code, vc = 0.9 V and vdd
setplot const
let level = 0
foreach tag vc09 vcdd
  if level = 0
    alter @vvc[dc] = 0.9
  else
    let vc_top = @vdd[dc]
    alter @vvc[dc] = $&vc_top
  end
  let const.level = level + 1
  foreach end 0 127
    setplot const
    let offset_code = $end
    .include offset_code.inc
    op
    let offset_input = max(abs(v(xdut.i5p) - v(xdut.va)), abs(v(xdut.i5n) - v(xdut.va)))
    if offset_input < 0.05
      let out_cm = (v(outp) + v(outn)) / 2
      echo "out_cm_v_{$tag}_code$end = $&out_cm"
    else
      echo "trim_dac: the operating point at code $end, $tag, is not sane"
    end
    destroy $curplot
  end
end
.endc
.end
