* Brivel on its pins

* input common mode
* The input sources of every bench take this value, so that a corner's params can move it.
.param vicm=0.45

* tuning voltage through the pin's source resistance
Rvc vcs vc 1k

* range code pins through their source resistance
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
