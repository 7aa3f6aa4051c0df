* Brivel under test

* supply and bias
Vdd vdd 0 {vdd}
Ibias 0 ibias dc 50u

* tuning voltage
Vvc vcs 0 dc 1.35

* range code pins
Vrange0 range0s 0 dc 0
Vrange1 range1s 0 dc 0
Vrange2 range2s 0 dc 0

* offset trim pins at the mid code, 64
Vtrim0 trim0s 0 dc 0
Vtrim1 trim1s 0 dc 0
Vtrim2 trim2s 0 dc 0
Vtrim3 trim3s 0 dc 0
Vtrim4 trim4s 0 dc 0
Vtrim5 trim5s 0 dc 0
Vtrim6 trim6s 0 dc {vdd}

.include pins.inc
