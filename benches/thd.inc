* Distortion of a 5 MHz tone at the trimmed setting

* Needs target (Hz) in plot const and the 5 MHz sine on Vsp and Vsn. Prints thd_db from
* harmonics 2 to 9 of v(outp)-v(outn) over four whole periods after 400 ns, and the peak
* swing of every Z and A node from the same run.
.include trim.inc

if trim_found
  * run the tone
  * The step is held to 0.4 ns. Halving it, on the Sparse solver, moved thd_db by
  * at most 0.011 dB at tt and ss_hot at both settings.
  tran 0.4n 1.2u 400n 0.4n
  linearize

  * drop the repeated end point so the record spans exactly four periods
  let thd_count = length(time) - 1
  let thd_last = thd_count - 1
  let thd_time = time[0,$&thd_last]
  let thd_out = v(outp)[0,$&thd_last] - v(outn)[0,$&thd_last]
  let thd_phase = 2 * pi * 5e6 * (thd_time - thd_time[0])

  * project onto each harmonic
  let thd_fund = 0
  let thd_harm = 0
  let harmonic = 1
  while harmonic < 10
    let thd_cos = 2 * mean(thd_out * cos(harmonic * thd_phase))
    let thd_sin = 2 * mean(thd_out * sin(harmonic * thd_phase))
    let thd_power = thd_cos * thd_cos + thd_sin * thd_sin
    if harmonic = 1
      let thd_fund = thd_power
    else
      let thd_harm = thd_harm + thd_power
    end
    let harmonic = harmonic + 1
  end
  let fund_mvpk = 1000 * sqrt(thd_fund)
  echo "fund_mvpk = $&fund_mvpk"
  if thd_fund > 0
    let thd_db = 10 * log10(thd_harm / thd_fund)
    echo "thd_db = $&thd_db"
  else
    echo "thd: no fundamental at the output"
  end

  * report the swing of every Z and A
  set swing_node = xdut.xs1.z
  set swing_name = s1_z
  .include swing.inc
  set swing_node = xdut.xb1.z
  set swing_name = b1_z
  .include swing.inc
  set swing_node = xdut.xb1.a
  set swing_name = b1_a
  .include swing.inc
  set swing_node = xdut.xb2.z
  set swing_name = b2_z
  .include swing.inc
  set swing_node = xdut.xb2.a
  set swing_name = b2_a
  .include swing.inc
  set swing_node = xdut.xb3.z
  set swing_name = b3_z
  .include swing.inc
  set swing_node = xdut.xb3.a
  set swing_name = b3_a
  .include swing.inc
end
