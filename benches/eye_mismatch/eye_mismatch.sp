Brivel PRBS7 eye under mismatch, at the mid trim code and trimmed
.param vdd=1.8

.include ../prbs7.inc
.include ../filter.inc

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
let eye_out = v(outp) - v(outn)
linearize eye_out
wrdata eye_untrimmed.txt eye_out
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
let eye_out = v(outp) - v(outn)
linearize eye_out
wrdata eye_trimmed.txt eye_out
.endc
.end
