* Working floor of vc

* Needs floor_gain (dB at 1 kHz) in plot const. Leaves in floor_vc the lowest vc whose
* gain at 1 kHz is at least floor_gain, 0.9 V when the bottom of the pin range passes.
* Below it the triode devices are off and the Z paths take the signal, so the -3 dB
* point there is no edge. The gain at 1 kHz does not depend on the code, so the floor
* holds for every code.
setplot const
let floor_low = 0.9
let floor_high = @vdd[dc]
let floor_step = 0

* take the bottom of the pin range when it already passes
alter @vvc[dc] = 0.9
ac lin 1 1k 1k
let floor_at = db(v(outp) - v(outn))
if floor_at >= floor_gain
  let const.floor_high = 0.9
  let const.floor_step = 12
end
destroy $curplot
setplot const

* bisect the floor
while floor_step < 12
  let floor_step = floor_step + 1
  let floor_mid = (floor_low + floor_high) / 2
  alter @vvc[dc] = $&floor_mid
  ac lin 1 1k 1k
  let floor_at = db(v(outp) - v(outn))
  if floor_at >= floor_gain
    let const.floor_high = floor_mid
  else
    let const.floor_low = floor_mid
  end
  destroy $curplot
  setplot const
end
let floor_vc = floor_high
