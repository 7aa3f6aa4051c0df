* Brivel under test

* supply and bias
Vdd vdd 0 {vdd}
Ibias 0 ibias dc 50u

* tuning voltage through the pin's source resistance
Vvc vcs 0 dc 1.35
Rvc vcs vc 1k

* range code pins through their source resistance
Vrange0 range0s 0 dc 0
Vrange1 range1s 0 dc 0
Vrange2 range2s 0 dc 0
Rrange0 range0s range0 1k
Rrange1 range1s range1 1k
Rrange2 range2s range2 1k

* input source resistance
Rsp sp inp 100
Rsn sn inn 100

* slicer load
Clp outp 0 200f
Cln outn 0 200f

.include ../circuits/brivel.spice
Xdut vdd 0 inp inn outp outn vc ibias range0 range1 range2 brivel
