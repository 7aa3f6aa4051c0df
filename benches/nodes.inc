* DC node voltages against va

* Needs setting (low or high) as a variable. Prints each section's X, Z and A voltage
* in mV relative to va, from the current operating-point plot.
let nodes_va = v(xdut.va)

* V-I converter and S1
let nodes_value = 1000 * (v(xdut.xvi.xp) - nodes_va)
echo "vi_xp_{$setting}_mv = $&nodes_value"
let nodes_value = 1000 * (v(xdut.xvi.xn) - nodes_va)
echo "vi_xn_{$setting}_mv = $&nodes_value"
let nodes_value = 1000 * (v(xdut.i1p) - nodes_va)
echo "s1_xp_{$setting}_mv = $&nodes_value"
let nodes_value = 1000 * (v(xdut.i1n) - nodes_va)
echo "s1_xn_{$setting}_mv = $&nodes_value"
let nodes_value = 1000 * (v(xdut.xs1.zp) - nodes_va)
echo "s1_zp_{$setting}_mv = $&nodes_value"
let nodes_value = 1000 * (v(xdut.xs1.zn) - nodes_va)
echo "s1_zn_{$setting}_mv = $&nodes_value"

* B1
let nodes_value = 1000 * (v(xdut.i2p) - nodes_va)
echo "b1_xp_{$setting}_mv = $&nodes_value"
let nodes_value = 1000 * (v(xdut.i2n) - nodes_va)
echo "b1_xn_{$setting}_mv = $&nodes_value"
let nodes_value = 1000 * (v(xdut.xb1.zp) - nodes_va)
echo "b1_zp_{$setting}_mv = $&nodes_value"
let nodes_value = 1000 * (v(xdut.xb1.zn) - nodes_va)
echo "b1_zn_{$setting}_mv = $&nodes_value"
let nodes_value = 1000 * (v(xdut.xb1.ap) - nodes_va)
echo "b1_ap_{$setting}_mv = $&nodes_value"
let nodes_value = 1000 * (v(xdut.xb1.an) - nodes_va)
echo "b1_an_{$setting}_mv = $&nodes_value"

* B2
let nodes_value = 1000 * (v(xdut.i3p) - nodes_va)
echo "b2_xp_{$setting}_mv = $&nodes_value"
let nodes_value = 1000 * (v(xdut.i3n) - nodes_va)
echo "b2_xn_{$setting}_mv = $&nodes_value"
let nodes_value = 1000 * (v(xdut.xb2.zp) - nodes_va)
echo "b2_zp_{$setting}_mv = $&nodes_value"
let nodes_value = 1000 * (v(xdut.xb2.zn) - nodes_va)
echo "b2_zn_{$setting}_mv = $&nodes_value"
let nodes_value = 1000 * (v(xdut.xb2.ap) - nodes_va)
echo "b2_ap_{$setting}_mv = $&nodes_value"
let nodes_value = 1000 * (v(xdut.xb2.an) - nodes_va)
echo "b2_an_{$setting}_mv = $&nodes_value"

* B3
let nodes_value = 1000 * (v(xdut.i4p) - nodes_va)
echo "b3_xp_{$setting}_mv = $&nodes_value"
let nodes_value = 1000 * (v(xdut.i4n) - nodes_va)
echo "b3_xn_{$setting}_mv = $&nodes_value"
let nodes_value = 1000 * (v(xdut.xb3.zp) - nodes_va)
echo "b3_zp_{$setting}_mv = $&nodes_value"
let nodes_value = 1000 * (v(xdut.xb3.zn) - nodes_va)
echo "b3_zn_{$setting}_mv = $&nodes_value"
let nodes_value = 1000 * (v(xdut.xb3.ap) - nodes_va)
echo "b3_ap_{$setting}_mv = $&nodes_value"
let nodes_value = 1000 * (v(xdut.xb3.an) - nodes_va)
echo "b3_an_{$setting}_mv = $&nodes_value"

* buffer input
let nodes_value = 1000 * (v(xdut.i5p) - nodes_va)
echo "buf_xp_{$setting}_mv = $&nodes_value"
let nodes_value = 1000 * (v(xdut.i5n) - nodes_va)
echo "buf_xn_{$setting}_mv = $&nodes_value"
