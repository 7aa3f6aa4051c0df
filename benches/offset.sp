Brivel output offset, trimmed at 27 C and read again cold and hot
.param vdd=1.8

* both inputs at the signal common mode, with AC drive for the vc search
Vsp sp 0 dc {vicm} ac 0.5
Vsn sn 0 dc {vicm} ac 0.5 180
.include filter.inc

.control
save outp outn xdut.i5p xdut.i5n xdut.va

* hold the code and vc of the tt 40 MHz setting
* Both are trim_code and trim_vc_v of the gd40 bench at tt, as in the mc40 bench. The
* drift reads keep this code, so change both here together.
setplot const
let setting_code = 2
let setting_vc = 1.5359
let code = setting_code
.include code.inc
alter @vvc[dc] = $&setting_vc

* Every read below takes one operating point at the present pins. It counts only when both
* buffer inputs sit within 50 mV of va, because a failed operating point turns into a
* transient one without a word.
let offset_read_mv = 0
let offset_read_ok = 0
let offset_failed = 0

* untrimmed offset at the mid code
let offset_code = 64
.include offset_code.inc
op
let offset_input = max(abs(v(xdut.i5p) - v(xdut.va)), abs(v(xdut.i5n) - v(xdut.va)))
let const.offset_read_ok = offset_input lt 0.05
let const.offset_read_mv = 1000 * (v(outp) - v(outn))
destroy $curplot
setplot const
if offset_read_ok
  let offset_untrimmed_mv = offset_read_mv
  echo "offset_untrimmed_mv = $&offset_untrimmed_mv"
else
  let offset_failed = offset_failed + 1
end

* bisect the seven bits, MSB first, on the sign of the output
* A bit stays set while the output is still at or below zero with it.
let trim_result = 0
let trim_weight = 64
while trim_weight >= 1
  let offset_code = trim_result + trim_weight
  .include offset_code.inc
  op
  let offset_input = max(abs(v(xdut.i5p) - v(xdut.va)), abs(v(xdut.i5n) - v(xdut.va)))
  let const.offset_read_ok = offset_input lt 0.05
  let const.offset_read_mv = 1000 * (v(outp) - v(outn))
  destroy $curplot
  setplot const
  if offset_read_ok
    if offset_read_mv <= 0
      let trim_result = offset_code
    end
  else
    let offset_failed = offset_failed + 1
  end
  let trim_weight = trim_weight / 2
end
echo "offset_code = $&trim_result"

* residual at the code found
let offset_code = trim_result
.include offset_code.inc
op
let offset_input = max(abs(v(xdut.i5p) - v(xdut.va)), abs(v(xdut.i5n) - v(xdut.va)))
let const.offset_read_ok = offset_input lt 0.05
let const.offset_read_mv = 1000 * (v(outp) - v(outn))
destroy $curplot
setplot const
if offset_read_ok
  let offset_trimmed_mv = abs(offset_read_mv)
else
  let offset_failed = offset_failed + 1
end
if offset_failed = 0
  echo "offset_trimmed_mv = $&offset_trimmed_mv"
else
  echo "offset: $&offset_failed operating points failed, so no trimmed offset"
end

* drift: the same trim code and range code at -20 C and 85 C
* The deck changes its own temperature, because the trim code must carry over within
* one mismatch sample. At each end vc is searched again for 40 MHz at the held code.
set trim_code_fixed = $&setting_code
let drift_count = 0
let drift_worst_mv = 0
let drift_temp = -20
foreach drift_tag cold hot
  setplot const
  if drift_temp < 0
    option temp=-20
  else
    option temp=85
  end
  let target = 40e6
  .include trim.inc
  setplot const
  if trim_found
    let offset_code = trim_result
    .include offset_code.inc
    op
    let offset_input = max(abs(v(xdut.i5p) - v(xdut.va)), abs(v(xdut.i5n) - v(xdut.va)))
    let const.offset_read_ok = offset_input lt 0.05
    let const.offset_read_mv = 1000 * (v(outp) - v(outn))
    destroy $curplot
    setplot const
    if offset_read_ok
      let drift_vc = trim_vc
      let drift_mv = offset_read_mv
      echo "offset_{$drift_tag}_vc_v = $&drift_vc"
      echo "offset_{$drift_tag}_mv = $&drift_mv"
      let drift_count = drift_count + 1
      let drift_worst_mv = max(drift_worst_mv, abs(drift_mv))
    else
      echo "offset: the operating point at $&drift_temp C is not sane"
    end
  else
    echo "offset: range code $&setting_code reaches no 40 MHz edge with vc up to vdd at $&drift_temp C"
  end
  let drift_temp = 85
end
if drift_count = 2
  let offset_drift_mv = drift_worst_mv
  echo "offset_drift_mv = $&offset_drift_mv"
end
.endc
.end
