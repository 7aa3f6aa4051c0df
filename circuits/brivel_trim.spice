* Brivel output offset trim

* one unit, about 0.9 uA, cascoded
* W=4.5 L=6 keeps the unit's mismatch near 1% and its Vdsat near 0.17 V inside the
* 0.27 V that the cascode bias leaves it at ss_cold
.subckt brivel_trim_unit vdd dg vcas out
XMm m dg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.5 l=6 ad=1.305 as=1.305 pd=9.58 ps=9.58
XMc out vcas m vdd sky130_fd_pr__pfet_01v8_lvt w=4.5 l=1.25 ad=1.305 as=1.305 pd=9.58 ps=9.58
.ends brivel_trim_unit

* binary groups of units
* Every weight is built from whole units, because the kit bins and shifts each device by
* its total width: one device per bit put the LSB 8 to 25% off its weight.
.subckt brivel_trim_units2 vdd dg vcas out
Xa vdd dg vcas out brivel_trim_unit
Xb vdd dg vcas out brivel_trim_unit
.ends brivel_trim_units2

.subckt brivel_trim_units4 vdd dg vcas out
Xa vdd dg vcas out brivel_trim_units2
Xb vdd dg vcas out brivel_trim_units2
.ends brivel_trim_units4

.subckt brivel_trim_units8 vdd dg vcas out
Xa vdd dg vcas out brivel_trim_units4
Xb vdd dg vcas out brivel_trim_units4
.ends brivel_trim_units8

.subckt brivel_trim_units16 vdd dg vcas out
Xa vdd dg vcas out brivel_trim_units8
Xb vdd dg vcas out brivel_trim_units8
.ends brivel_trim_units16

.subckt brivel_trim_units32 vdd dg vcas out
Xa vdd dg vcas out brivel_trim_units16
Xb vdd dg vcas out brivel_trim_units16
.ends brivel_trim_units32

.subckt brivel_trim_units64 vdd dg vcas out
Xa vdd dg vcas out brivel_trim_units32
Xb vdd dg vcas out brivel_trim_units32
.ends brivel_trim_units64

.subckt brivel_trim vdd vss ip in vbnc trim0 trim1 trim2 trim3 trim4 trim5 trim6

* replica of the buffer's input, va over 19.4 kohm
* at the common-gate density (W=40 at 200 uA), so its source sits at va; nine segments
* of the buffer's load resistor, so the step follows the loads at every poly corner
XMrep dg vbnc rs vss sky130_fd_pr__nfet_01v8_lvt w=4.7 l=0.25 ad=1.363 as=1.363 pd=9.98 ps=9.98
XRrep1 rs rs1 vss sky130_fd_pr__res_high_po w=2.85 l=17.6
XRrep2 rs1 rs2 vss sky130_fd_pr__res_high_po w=2.85 l=17.6
XRrep3 rs2 rs3 vss sky130_fd_pr__res_high_po w=2.85 l=17.6
XRrep4 rs3 rs4 vss sky130_fd_pr__res_high_po w=2.85 l=17.6
XRrep5 rs4 rs5 vss sky130_fd_pr__res_high_po w=2.85 l=17.6
XRrep6 rs5 rs6 vss sky130_fd_pr__res_high_po w=2.85 l=17.6
XRrep7 rs6 rs7 vss sky130_fd_pr__res_high_po w=2.85 l=17.6
XRrep8 rs7 rs8 vss sky130_fd_pr__res_high_po w=2.85 l=17.6
XRrep9 rs8 vss vss sky130_fd_pr__res_high_po w=2.85 l=17.6

* cascoded diode, 16 units
* sets the unit at 1/16 of the replica
Xd16 vdd dg vcas dg brivel_trim_units16

* cascode bias, vcas = vdd - 7/9 va - VSG
* The unit mirrors then keep about 0.27 V at ss_cold. The wide replica
* keeps its own Vds above Vdsat there, where vcas is lowest.
XMrepb vcas vbnc rsb vss sky130_fd_pr__nfet_01v8_lvt w=18.8 l=0.25 nf=4 ad=2.726 as=4.089 pd=19.96 ps=29.94
XRrepb1 rsb rsb1 vss sky130_fd_pr__res_high_po w=2.85 l=17.6
XRrepb2 rsb1 rsb2 vss sky130_fd_pr__res_high_po w=2.85 l=17.6
XRrepb3 rsb2 rsb3 vss sky130_fd_pr__res_high_po w=2.85 l=17.6
XRrepb4 rsb3 rsb4 vss sky130_fd_pr__res_high_po w=2.85 l=17.6
XRrepb5 rsb4 rsb5 vss sky130_fd_pr__res_high_po w=2.85 l=17.6
XRrepb6 rsb5 rsb6 vss sky130_fd_pr__res_high_po w=2.85 l=17.6
XRrepb7 rsb6 rsb7 vss sky130_fd_pr__res_high_po w=2.85 l=17.6
XRrepb8 rsb7 rsb8 vss sky130_fd_pr__res_high_po w=2.85 l=17.6
XRrepb9 rsb8 vss vss sky130_fd_pr__res_high_po w=2.85 l=17.6
XRb1 vdd rb1 vss sky130_fd_pr__res_high_po w=2.85 l=17.6
XRb2 rb1 rb2 vss sky130_fd_pr__res_high_po w=2.85 l=17.6
XRb3 rb2 rb3 vss sky130_fd_pr__res_high_po w=2.85 l=17.6
XRb4 rb3 rb4 vss sky130_fd_pr__res_high_po w=2.85 l=17.6
XRb5 rb4 rb5 vss sky130_fd_pr__res_high_po w=2.85 l=17.6
XRb6 rb5 rb6 vss sky130_fd_pr__res_high_po w=2.85 l=17.6
XRb7 rb6 rbs vss sky130_fd_pr__res_high_po w=2.85 l=17.6
* at the cascodes' density, so that their VSG cancels
XMb vcas vcas rbs vdd sky130_fd_pr__pfet_01v8_lvt w=72 l=1.25 nf=16 ad=10.44 as=11.75 pd=76.64 ps=86.22

* steering reference, 2/7 of vdd
* Low enough that a bit at vdd leaves its cascode in saturation at ss_cold (tail at
* vref + VSG, 1.25 V), high enough that a bit at 0 V holds the reference side off.
XRv1 vdd rv1 vss sky130_fd_pr__res_high_po w=0.69 l=30
XRv2 rv1 rv2 vss sky130_fd_pr__res_high_po w=0.69 l=30
XRv3 rv2 rv3 vss sky130_fd_pr__res_high_po w=0.69 l=30
XRv4 rv3 rv4 vss sky130_fd_pr__res_high_po w=0.69 l=30
XRv5 rv4 vref vss sky130_fd_pr__res_high_po w=0.69 l=30
XRv6 vref rv6 vss sky130_fd_pr__res_high_po w=0.69 l=30
XRv7 rv6 vss vss sky130_fd_pr__res_high_po w=0.69 l=30
XCv vref vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15

* bits, offset binary
* A pin at vdd steers its units to ip and raises outp - outn, a pin at 0 V to in. Each
* pair is 2 um a unit, short, so that its VSG stays near Vth and its drains add under
* 0.1 pF to ip and in.
Xu0 vdd dg vcas t0 brivel_trim_unit
XMsp0 ip vref t0 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.6 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMsn0 in trim0 t0 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.6 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xu1 vdd dg vcas t1 brivel_trim_units2
XMsp1 ip vref t1 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.6 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XMsn1 in trim1 t1 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.6 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
Xu2 vdd dg vcas t2 brivel_trim_units4
XMsp2 ip vref t2 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.6 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
XMsn2 in trim2 t2 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.6 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
Xu3 vdd dg vcas t3 brivel_trim_units8
XMsp3 ip vref t3 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.6 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9
XMsn3 in trim3 t3 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.6 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9
Xu4 vdd dg vcas t4 brivel_trim_units16
XMsp4 ip vref t4 vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.6 nf=16 ad=4.64 as=5.22 pd=36.64 ps=41.22
XMsn4 in trim4 t4 vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.6 nf=16 ad=4.64 as=5.22 pd=36.64 ps=41.22
Xu5 vdd dg vcas t5 brivel_trim_units32
XMsp5 ip vref t5 vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=0.6 nf=32 ad=9.28 as=9.86 pd=73.28 ps=77.86
XMsn5 in trim5 t5 vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=0.6 nf=32 ad=9.28 as=9.86 pd=73.28 ps=77.86
Xu6 vdd dg vcas t6 brivel_trim_units64
XMsp6 ip vref t6 vdd sky130_fd_pr__pfet_01v8_lvt w=128 l=0.6 nf=64 ad=18.56 as=19.14 pd=146.6 ps=151.1
XMsn6 in trim6 t6 vdd sky130_fd_pr__pfet_01v8_lvt w=128 l=0.6 nf=64 ad=18.56 as=19.14 pd=146.6 ps=151.1

* estimated wire loads
Cwip ip vss 20f
Cwin in vss 20f
.ends brivel_trim
