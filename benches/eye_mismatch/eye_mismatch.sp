Brivel PRBS7 eye under mismatch, at the mid trim code and trimmed
.param vdd=1.8

.include ../prbs7.inc
.include ../filter.inc

* Gear's integration, because the trapezoidal rule stopped 19 of 30 samples with a time
* step too small at an input edge (near 1.94 us in sample 1), where Gear ran through.
.option method=gear

.control
save outp outn xdut.i5p xdut.i5n xdut.va
set wr_singlescale
set wr_vecnames

* hold the code and vc of the tt 40 MHz setting
.include ../setting40.inc
let offset_failed = 0

* untrimmed offset and record
let offset_code = 64
.include ../offset_code.inc
.include ../offset_read.inc
if offset_read_ok
  let untrimmed_mv = offset_read_mv
  echo "untrimmed_mv = $&untrimmed_mv"
else
  let offset_failed = offset_failed + 1
end
tran 0.05n 2.85u 0 0.1n
set eye_record = untrimmed
.include record.inc
destroy $curplot

* trim on the sign of the output, then the same record
.include ../offset_search.inc
echo "offset_code = $&offset_found"
.include ../offset_read.inc
if offset_read_ok
  let residual_mv = offset_read_mv
  echo "residual_mv = $&residual_mv"
else
  let offset_failed = offset_failed + 1
end
if offset_failed > 0
  echo "eye_mismatch: $&offset_failed operating points failed"
end
tran 0.05n 2.85u 0 0.1n
set eye_record = trimmed
.include record.inc
.endc
.end
