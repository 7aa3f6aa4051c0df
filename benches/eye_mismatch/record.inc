* Differential output of the last transient, for the eye script

* Needs the variable eye_record. Writes eye_<eye_record>.txt on a uniform 50 ps grid, and
* only when the record reached its end, because an aborted transient keeps what it had.
let eye_end = time[length(time) - 1]
if eye_end > 2.8499e-6
  let eye_out = v(outp) - v(outn)
  linearize eye_out
  wrdata eye_{$eye_record}.txt eye_out
else
  echo "eye_mismatch: the $eye_record record stopped at $&eye_end s"
end
