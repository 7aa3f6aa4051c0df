* Step overshoot

* Needs the 200 mV differential step on Vsp and Vsn at 20 ns. Prints overshoot_pct, the
* peak of v(outp)-v(outn) beyond its final value, relative to the step size. The final
* value is the mean over 250 to 300 ns, and the start the mean over 10 to 20 ns.
tran 0.05n 300n 0 0.05n
let step_out = v(outp) - v(outn)
let step_start = 0
let step_final = 0
meas tran step_start avg step_out from=10n to=20n
meas tran step_final avg step_out from=250n to=300n
let step_size = step_final - step_start
if abs(step_size) > 1e-3
  let step_shape = (step_out - step_start) / step_size
  let step_peak = 0
  meas tran step_peak max step_shape from=20n to=300n
  let step_gain = step_size / 0.2
  echo "step_gain = $&step_gain"
  if step_peak > 0
    let overshoot_pct = 100 * (step_peak - 1)
    echo "overshoot_pct = $&overshoot_pct"
  end
else
  echo "step: the output did not follow the step"
end
