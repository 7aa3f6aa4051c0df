* Tuned response for the plots

* Needs the trim search done. Writes response.txt in the run folder.
if trim_found
  ac dec 50 100k 1g
  let gain_db = db(v(outp) - v(outn))
  let delay_ns = 1e9 * group_delay(v(outp) - v(outn))
  set wr_singlescale
  set wr_vecnames
  wrdata response.txt gain_db delay_ns
  destroy $curplot
  setplot const
end
