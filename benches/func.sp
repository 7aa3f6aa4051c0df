Brivel PRBS7 through the whole filter at the 40 MHz setting
.param vdd=1.8

.include prbs7.inc
.include filter.inc

* KLU solver
.option klu

* Gear's integration, because the trapezoidal rule stopped the record at an input edge
* with a time step too small on the trim pins' source branch (near 2.18 us at tt), once
* the trim DAC was in.
.option method=gear

* branch current tolerance
* Test branch currents to 100 pA in place of 1 pA. The static trim pins' sources feed
* only gate capacitance, about 0.1 nA at the input edge near 2.21 us at ff_cold, and once
* the step shrank there that current never settled to 1 pA, so the record stopped. The
* tran line's 0.2 ns limit sets the step elsewhere.
.option abstol=1e-10

.control
save outp outn
let target = 40e6
.include trim.inc

if trim_found
  * run 300 ns of settling and one whole pattern
  * One pattern holds every run of bits that the eye reads, and the settled output
  * repeats from pattern to pattern, so a second one adds nothing. At tt, ss_hot and
  * ff_cold the eye of the second pattern alone was within 0.001 points of the
  * first's. Halving the step limit raised the eye by 0.07 points at tt.
  tran 0.05n 1.58u 0 0.2n
  let eye_out = v(outp) - v(outn)
  let eye_peak = vecmax(abs(eye_out))
  echo "eye_peak_v = $&eye_peak"

  * write the differential output for the eye script
  * The raw record repeats time points at the source's corners, so it is put on a
  * uniform 50 ps grid first.
  linearize eye_out
  set wr_singlescale
  set wr_vecnames
  wrdata eye.txt eye_out
end
.endc
.end
