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

.include pins.inc
