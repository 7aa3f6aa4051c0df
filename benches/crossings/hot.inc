* Edge of a cold pick run hot, and the codes that reach the target hot

* Needs target, cold_code, cold_vc and cold_edge in plot const and the variable setting
* (the target in MHz). Prints, with the prefix c<setting>_: code_cold and vc_cold_v;
* edge_hot_mhz and shift_pct, the hot edge at the cold code and vc against the cold
* edge; code_adjacent, the next code in the direction that the edge moved, and
* adjacent_top_mhz, its hot edge at the top of its vc range as the code rule sets it;
* code_hot, vc_hot_v and code_step from the code rule applied hot.
if cold_code >= 0
  let cold_vc_v = cold_vc
  echo "c{$setting}_code_cold = $&cold_code"
  echo "c{$setting}_vc_cold_v = $&cold_vc_v"
  let hot_shift = 0

  * hold the cold code and vc
  let code = cold_code
  .include ../code.inc
  alter @vvc[dc] = $&cold_vc
  ac dec 100 1k 1g
  .include ../edge.inc
  if edge_cross > 0
    let const.hot_shift = edge_cross / cold_edge - 1
    let hot_edge_mhz = edge_cross / 1e6
    let shift_pct = 100 * hot_shift
    echo "c{$setting}_edge_hot_mhz = $&hot_edge_mhz"
    echo "c{$setting}_shift_pct = $&shift_pct"
  else
    echo "codetemp: no -3 dB point below 1 GHz hot at the $setting MHz setting"
  end
  destroy $curplot

  * top of the adjacent code
  * A falling edge needs a smaller code, a rising one a larger.
  setplot const
  let code = cold_code - 1
  if hot_shift > 0
    let code = cold_code + 1
  end
  if code >= 0 & code <= 7 & abs(hot_shift) > 0
    .include ../code.inc
    let adjacent_top = @vdd[dc] - 0.1
    if code = 0
      let adjacent_top = @vdd[dc]
    end
    alter @vvc[dc] = $&adjacent_top
    ac dec 100 1k 1g
    .include ../edge.inc
    if edge_cross > 0
      let adjacent_top_mhz = edge_cross / 1e6
      echo "c{$setting}_code_adjacent = $&code"
      echo "c{$setting}_adjacent_top_mhz = $&adjacent_top_mhz"
    else
      echo "codetemp: no -3 dB point below 1 GHz at the top of code $&code"
    end
    destroy $curplot
  else
    echo "codetemp: no adjacent code in the direction of the shift at the $setting MHz setting"
  end

  * apply the code rule hot
  setplot const
  .include ../trim.inc
  if trim_found
    let code_step = trim_code - cold_code
    echo "c{$setting}_code_hot = $&trim_code"
    echo "c{$setting}_vc_hot_v = $&trim_vc_v"
    echo "c{$setting}_code_step = $&code_step"
  end
else
  echo "codetemp: no cold pick at the $setting MHz setting"
end
