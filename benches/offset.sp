Brivel output offset, trimmed at 27 C and read again cold and hot
.param vdd=1.8

* both inputs at the signal common mode, with AC drive for the vc search
Vsp sp 0 dc {vicm} ac 0.5
Vsn sn 0 dc {vicm} ac 0.5 180
.include filter.inc

.control
save outp outn xdut.i5p xdut.i5n xdut.va

* hold the code and vc of the tt 40 MHz setting
.include setting40.inc
let offset_failed = 0

* untrimmed offset at the mid code
let offset_code = 64
.include offset_code.inc
.include offset_read.inc
if offset_read_ok
  let offset_untrimmed_mv = offset_read_mv
  echo "offset_untrimmed_mv = $&offset_untrimmed_mv"
else
  let offset_failed = offset_failed + 1
end

* bisect the seven bits on the sign of the output
.include offset_search.inc
echo "offset_code = $&offset_found"

* residual at the code found
.include offset_read.inc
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
    let offset_code = offset_found
    .include offset_code.inc
    .include offset_read.inc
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
