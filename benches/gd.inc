* Group delay at the trimmed setting

* Needs the trim search done and gd_tag set (a prefix for the printed names). Prints
* gd_low_ns and gd_dev_pct, the largest deviation of the group delay from its value at
* 100 kHz up to 0.8 times the edge.
if trim_found
  setplot const
  let gd_low_ns = 0
  let gd_dev_pct = -1
  let gd_stop = 0.8 * trim_edge
  ac lin 401 100k $&gd_stop
  let delay = group_delay(v(outp) - v(outn))
  let const.gd_low_ns = 1e9 * delay[0]
  let const.gd_dev_pct = 100 * vecmax(abs(delay - delay[0])) / delay[0]
  destroy $curplot
  echo "{$gd_tag}gd_low_ns = $&gd_low_ns"
  echo "{$gd_tag}gd_dev_pct = $&gd_dev_pct"
end
