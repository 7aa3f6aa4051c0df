Brivel group delay at the 40 MHz setting
.param vdd=1.8

Vsp sp 0 dc 0.45 ac 0.5
Vsn sn 0 dc 0.45 ac 0.5 180
.include filter.inc

.control
save outp outn
let target = 40e6
.include trim.inc

if trim_found
  * sweep group delay up to 0.8 times the edge
  setplot const
  let gd_low_ns = 0
  let gd_dev_pct = -1
  let gd_stop = 0.8 * trim_edge
  ac lin 401 100k $&gd_stop
  let delay = group_delay(v(outp) - v(outn))
  let const.gd_low_ns = 1e9 * delay[0]
  let const.gd_dev_pct = 100 * vecmax(abs(delay - delay[0])) / delay[0]
  destroy $curplot
  echo "gd_low_ns = $&gd_low_ns"
  echo "gd_dev_pct = $&gd_dev_pct"

  * write the tuned response for the plots
  ac dec 50 100k 1g
  let gain_db = db(v(outp) - v(outn))
  let delay_ns = 1e9 * group_delay(v(outp) - v(outn))
  set wr_singlescale
  set wr_vecnames
  wrdata response.txt gain_db delay_ns
end
.endc
.end
