Brivel passband at the bottom of the vc range
.param vdd=1.8

Vsp sp 0 dc {vicm} ac 0.5
Vsn sn 0 dc {vicm} ac 0.5 180
.include filter.inc

.control
save outp outn

* passband gain at the 40 MHz setting
setplot const
let vc09_ref = 0
let vc09_ref_found = 0
let target = 40e6
.include trim.inc
if trim_found
  ac lin 1 200k 200k
  let const.vc09_ref = db(v(outp) - v(outn))
  let const.vc09_ref_found = 1
  destroy $curplot
  setplot const
  echo "gain_40_db = $&vc09_ref"
else
  echo "vc09: the 40 MHz setting could not be trimmed, so the gain at vc = 0.9 V is not judged"
end

* passband gain at vc = 0.9 V at every code
* The gain at 200 kHz must stay within 3 dB of the setting's, so that the whole vc range
* passes signal. The worst drop over the codes is the figure.
let vc09_drop = -1000
let vc09_gain = 0
let code = 0
while code < 8
  .include code.inc
  alter @vvc[dc] = 0.9
  ac lin 1 200k 200k
  let const.vc09_gain = db(v(outp) - v(outn))
  destroy $curplot
  setplot const
  echo "code{$&code}_gain_db = $&vc09_gain"
  if vc09_ref - vc09_gain > vc09_drop
    let vc09_drop = vc09_ref - vc09_gain
  end
  let code = code + 1
end
if vc09_ref_found
  echo "gain_drop_db = $&vc09_drop"
end

* working floor, for the record
let floor_gain = vc09_ref - 3
.include floor.inc
echo "vc_floor_v = $&floor_vc"
.endc
.end
