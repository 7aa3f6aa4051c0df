* Peak swing of a node pair

* Needs swing_node (a node name without its p or n) and swing_name as variables, in a
* linearized transient plot. Prints the larger of the two sides' peak excursions from
* their own mean, in mV.
let swing_p = v({$swing_node}p)
let swing_n = v({$swing_node}n)
let swing_peak_p = vecmax(abs(swing_p - mean(swing_p)))
let swing_peak_n = vecmax(abs(swing_n - mean(swing_n)))
let swing_mv = 1000 * swing_peak_p
if swing_peak_n > swing_peak_p
  let swing_mv = 1000 * swing_peak_n
end
echo "{$swing_name}_swing_mv = $&swing_mv"
