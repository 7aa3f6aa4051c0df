Brivel idle power
.param vdd=1.8

Vsp sp 0 dc {vicm} ac 0.5
Vsn sn 0 dc {vicm} ac 0.5 180
.include filter.inc

.control
save vdd#branch ibias outp outn

* idle at the 40 MHz setting
* A failed operating point would silently start the transient elsewhere, so the
* current is averaged well after the start.
let target = 40e6
.include trim.inc
tran 1n 400n 0 1n
let idle_current = -1 * i(vdd)
let idle_bias = v(ibias)
let idd = 0
let bias_volts = 0
meas tran idd avg idle_current from=200n to=400n
meas tran bias_volts avg idle_bias from=200n to=400n
if idd > 0 & bias_volts > 0
  let idd_ma = 1000 * idd
  let power_mw = 1000 * (@vdd[dc] * idd + bias_volts * 50e-6)
  echo "idd_ma = $&idd_ma"
  echo "ibias_v = $&bias_volts"
  echo "power_mw = $&power_mw"
else
  echo "power: no supply current measured"
end
.endc
.end
