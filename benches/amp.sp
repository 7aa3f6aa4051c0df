Brivel current amplifier alone
.param vdd=1.8

* supply and bias
Vdd vdd 0 {vdd}
Ibias 0 ibias dc 50u
.include ../circuits/brivel_bias.spice
.include ../circuits/brivel_amp.spice
Xbias vdd 0 ibias vbn vbnc vbp vbpc va vtb brivel_bias

* unity-gain and B1 amplifiers, input currents into X
Iup 0 xup dc 0 ac 0.5
Iun 0 xun dc 0 ac 0.5 180
Xunity vdd 0 xup xun zup zun vbn vbnc vbp vbpc va brivel_amp wo=36.6
Ibp 0 xbp dc 0 ac 0.5
Ibn 0 xbn dc 0 ac 0.5 180
Xb1 vdd 0 xbp xbn zbp zbn vbn vbnc vbp vbpc va brivel_amp wo=48.0

* outputs held at va
* A copy of va holds Z, because the output currents must not move va itself.
Ehold hold 0 va 0 1
Vzup zup hold 0
Vzun zun hold 0
Vzbp zbp hold 0
Vzbn zbn hold 0

.control
* current gain at 1 kHz
ac lin 1 1k 1k
let k_unity = real(i(vzup) - i(vzun))
let k_b1 = real(i(vzbp) - i(vzbn))
echo "k_unity = $&k_unity"
echo "k_b1 = $&k_b1"
destroy $curplot

* excess phase at 100 MHz
ac lin 1 100meg 100meg
let lag_unity_deg = 180 - 180 / pi * cph(-(i(vzup) - i(vzun)))
let lag_b1_deg = 180 - 180 / pi * cph(-(i(vzbp) - i(vzbn)))
echo "lag_unity_deg = $&lag_unity_deg"
echo "lag_b1_deg = $&lag_b1_deg"
.endc
.end
