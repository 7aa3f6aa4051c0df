* Range code pins

* Needs code (0 to 7) in plot const. Drives range0 to range2 to 0 V or vdd.
setplot const
let code_bit0 = code - 2 * floor(code / 2)
let code_bit1 = floor(code / 2) - 2 * floor(code / 4)
let code_bit2 = floor(code / 4)
let code_level = code_bit0 * @vdd[dc]
alter @vrange0[dc] = $&code_level
let code_level = code_bit1 * @vdd[dc]
alter @vrange1[dc] = $&code_level
let code_level = code_bit2 * @vdd[dc]
alter @vrange2[dc] = $&code_level
