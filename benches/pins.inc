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

* offset trim pins through their source resistance
Rtrim0 trim0s trim0 1k
Rtrim1 trim1s trim1 1k
Rtrim2 trim2s trim2 1k
Rtrim3 trim3s trim3 1k
Rtrim4 trim4s trim4 1k
Rtrim5 trim5s trim5 1k
Rtrim6 trim6s trim6 1k

* input source resistance
Rsp sp inp 100
Rsn sn inn 100

* slicer load
Clp outp 0 200f
Cln outn 0 200f

.include ../circuits/brivel.spice
Xdut vdd 0 inp inn outp outn vc ibias range0 range1 range2 trim0 trim1 trim2 trim3 trim4 trim5 trim6 brivel
