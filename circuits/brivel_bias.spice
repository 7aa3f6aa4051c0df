* Brivel bias generator

.subckt brivel_bias vdd vss ibias vbn vbnc vbp vbpc va

* input diode, 50 uA from the pin
* a unit sink: W=8 with 2.9 kohm is one tenth of an amplifier's input sink
XMin ibias ibias sin vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.4 as=2.4 pd=16.6 ps=16.6
XRin sin vss vss sky130_fd_pr__res_high_po w=0.573 l=4

* filter the pin into vbn
* 20 kohm and 2 pF keep bench and pin noise out of every sink
XRfl ibias vbn vss sky130_fd_pr__res_high_po w=0.35 l=21
XCbn vbn vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* PMOS reference diode, one unit
* same density as the amplifier diodes (W=70 L=0.35 at 0.5 mA)
XMn1 vbp vbn s1 vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.4 as=2.4 pd=16.6 ps=16.6
XR1 s1 vss vss sky130_fd_pr__res_high_po w=0.573 l=4
XMp1 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35 ad=2.1 as=2.1 pd=14.6 ps=14.6
XCbp vbp vdd sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* PMOS cascode bias
* one diode at a sixth of the unit density, so vbpc = vdd - VSG - about 0.3 V. Each
* output then keeps about 1.4 Vdsat, and its cascode keeps room above the NMOS mirror gate.
XMn2 vbpc vbn s2 vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.4 as=2.4 pd=16.6 ps=16.6
XR2 s2 vss vss sky130_fd_pr__res_high_po w=0.573 l=4
XMp2 vbpc vbpc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.3 as=0.3 pd=2.6 ps=2.6
XCbpc vbpc vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* signal common mode va
* about 300 uA into 1.42 kohm; the low impedance absorbs the DC currents of the Z paths
XMp3 va vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=28 l=0.35 nf=4 ad=4.2 as=4.6 pd=31 ps=34
XRva va vss vss sky130_fd_pr__res_high_po w=1.41 l=4.96
XCva va vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* level shifter, vbnc = va + VGS
* the common-gate devices run at this density (W=10 L=0.25 at 50 uA), so every X sits at va
XMp4 vbnc vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35 ad=2.1 as=2.1 pd=14.6 ps=14.6
XMls vbnc vbnc va vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.25 ad=3 as=3 pd=20.6 ps=20.6
XCbnc vbnc vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* estimated wire loads
Cwva va vss 50f
Cwvbnc vbnc vss 50f
.ends brivel_bias
