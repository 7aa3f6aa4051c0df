* Edge of a cold pick run hot, and the cold code held hot

* Needs target, cold_code, cold_vc, cold_edge and hold_floor (0 when unknown) in plot const
* and the variables setting (the target in MHz) and hold_tag. Prints, with the prefix
* c<setting>_: code_cold and vc_cold_v; edge_hot_mhz and shift_pct, the hot edge at the
* cold code and vc against the cold edge. Then holds the cold code hot from the working
* floor to vdd and prints err_pct, vc_v and steps with the prefix h<setting>_hot_.
if cold_code >= 0
  let cold_vc_v = cold_vc
  echo "c{$setting}_code_cold = $&cold_code"
  echo "c{$setting}_vc_cold_v = $&cold_vc_v"

  * hold the cold code and vc
  let code = cold_code
  .include ../code.inc
  alter @vvc[dc] = $&cold_vc
  ac dec 100 1k 1g
  .include ../edge.inc
  if edge_cross > 0
    let hot_edge_mhz = edge_cross / 1e6
    let shift_pct = 100 * (edge_cross / cold_edge - 1)
    echo "c{$setting}_edge_hot_mhz = $&hot_edge_mhz"
    echo "c{$setting}_shift_pct = $&shift_pct"
  else
    echo "codetemp: no -3 dB point below 1 GHz hot at the $setting MHz setting"
  end
  destroy $curplot

  * trim vc hot with the cold code
  setplot const
  if hold_floor > 0
    let held_code = cold_code
    .include ../hold.inc
  end
else
  echo "codetemp: no cold pick at the $setting MHz setting"
end
