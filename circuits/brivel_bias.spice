* Brivel bias generator

.subckt brivel_bias vdd vss ibias vbn vbnc vbp vbpc va vtb

* input diode, 50 uA from the pin
* a unit sink: W=16 with 1.36 kohm is one tenth of an amplifier's input sink. Every sink
* on vbn keeps this density and 68 mV of degeneration, so that the sinks at va (0.28 V)
* keep their Vds above Vdsat at ss_cold.
XMin ibias ibias sin vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=2 ad=2.4 as=4.8 pd=16.6 ps=33.2
XRin sin vss vss sky130_fd_pr__res_high_po w=1.41 l=4.82

* filter the pin into vbn
* 20 kohm and 2 pF keep bench and pin noise out of every sink
XRfl ibias vbn vss sky130_fd_pr__res_high_po w=0.35 l=21
XCbna vbn vss sky130_fd_pr__cap_mim_m3_1 w=22.5 l=22.5
XCbnb vbn vss sky130_fd_pr__cap_mim_m3_1 w=22.5 l=22.5

* PMOS reference diode, 200 uA
* every X follows this branch through the level shifter, so it is four sink units and
* long PMOS devices for low mismatch; the edge moves about 2% for each 5 mV at X.
XMn1 vbp vbn s1 vss sky130_fd_pr__nfet_01v8 w=64 l=0.5 nf=8 ad=9.6 as=11.2 pd=76 ps=89
XR1 s1 vss vss sky130_fd_pr__res_high_po w=5.73 l=4.98
XMp1 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=112 l=1.4 nf=8 ad=16.8 as=18.9 pd=120 ps=135
XCbpa vbp vdd sky130_fd_pr__cap_mim_m3_1 w=22.5 l=22.5
XCbpb vbp vdd sky130_fd_pr__cap_mim_m3_1 w=22.5 l=22.5

* PMOS cascode bias
* one diode at a sixth of the unit density, so vbpc = vdd - VSG - about 0.3 V. Each
* output then keeps about 1.4 Vdsat, and its cascode keeps room above the NMOS mirror gate.
XMn2 vbpc vbn s2 vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=2 ad=2.4 as=4.8 pd=16.6 ps=33.2
XR2 s2 vss vss sky130_fd_pr__res_high_po w=1.41 l=4.82
XMp2 vbpc vbpc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.3 as=0.3 pd=2.6 ps=2.6
XCbpca vbpc vss sky130_fd_pr__cap_mim_m3_1 w=22.5 l=22.5
XCbpcb vbpc vss sky130_fd_pr__cap_mim_m3_1 w=22.5 l=22.5

* signal common mode va
* va must stay a ratio of vdd, because the buffer's sinks are va over poly and centre
* the output common mode on it. A PMOS follower could sink the level shifter's current
* for free, but needs its gate below vss at ss_cold, so an NMOS follower drives va from
* one VGS above a high divider, and a sink takes the current.

* divider, 15.7 kohm in all, vr near 0.12 vdd
* va sits at 0.28 V at tt, low enough that every triode device keeps positive overdrive
* at vc = 0.9 V at ss_cold. About 1.7 kohm seen from vr, so the diode's 10 uA lifts vr
* by about 17 mV.
XRvu vdd vr vss sky130_fd_pr__res_high_po w=1.41 l=60.03
XRvd vr vss vss sky130_fd_pr__res_high_po w=1.41 l=8.23

* reference diode, vg = vr + VGS
* 10 uA, a twentieth of the reference branch; the type, length and density of the
* follower at vc = vdd, so that the two VGS cancel
XMpr vg vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.6 l=1.4 ad=1.68 as=1.68 pd=11.8 ps=11.8
XMr vg vg vr vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=2 ad=3 as=6 pd=21.6 ps=43.2
* about 8 kohm at vg, so these and the follower's gate filter the noise of the divider
* and the diode above about 6 MHz
XCga vg vss sky130_fd_pr__cap_mim_m3_1 w=22.5 l=22.5
XCgb vg vss sky130_fd_pr__cap_mim_m3_1 w=22.5 l=22.5

* follower and sink
* The sink is seven units (350 uA). It takes the level shifter's 200 uA and the Z
* paths' current, and the follower gives the rest. W/L is 14 times the diode's, wide
* for gm near 2.5 mS, so va sees about 400 ohm. The 200 kohm Z paths carry under 1 uA
* each.
XMf vdd vg va vss sky130_fd_pr__nfet_01v8_lvt w=280 l=1 nf=28 ad=42 as=45 pd=290 ps=310
XMsk va vbn sk vss sky130_fd_pr__nfet_01v8 w=112 l=0.5 nf=14 ad=16.8 as=19.2 pd=122 ps=140
XRsk sk vss vss sky130_fd_pr__res_high_po w=5.73 l=2.3
XCvaa va vss sky130_fd_pr__cap_mim_m3_1 w=22.5 l=22.5
XCvab va vss sky130_fd_pr__cap_mim_m3_1 w=22.5 l=22.5

* level shifter, vbnc = va + VGS
* the common-gate devices run at this density (W=40 L=0.25 at 200 uA), so every X sits at va
XMp4 vbnc vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=112 l=1.4 nf=8 ad=16.8 as=18.9 pd=120 ps=135
XMls vbnc vbnc va vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.25 nf=4 ad=6 as=8 pd=46 ps=61
XCbnca vbnc vss sky130_fd_pr__cap_mim_m3_1 w=22.5 l=22.5
XCbncb vbnc vss sky130_fd_pr__cap_mim_m3_1 w=22.5 l=22.5

* triode body bias vtb, about va + 0.34 V
* The bodies of the triode devices sit in an isolated p-well on vtb: with the source-body
* junction forward by about a third of a volt the threshold falls by about 0.1 V. A
* pin current of 10 uA across 37 kohm of poly sets the step. The diode and the follower
* run at one density, but the follower's source sits at vtb over a body at vss, so its
* body effect takes about 40 mV back (vtb - va 0.29 to 0.36 V in the op table). Kept
* under 0.38 V, where the source-body junctions begin to conduct.
XMpt tt vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.6 l=1.4 ad=1.68 as=1.68 pd=11.8 ps=11.8
XRt tt td vss sky130_fd_pr__res_high_po w=0.35 l=37.5
XMtd td td va vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.2 as=1.2 pd=8.6 ps=8.6
* follower, 10 uA into about 60 kohm of poly
XMtf vdd tt vtb vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.2 as=1.2 pd=8.6 ps=8.6
XRtf vtb vss vss sky130_fd_pr__res_high_po w=0.35 l=62
XCtba vtb vss sky130_fd_pr__cap_mim_m3_1 w=22.5 l=22.5
XCtbb vtb vss sky130_fd_pr__cap_mim_m3_1 w=22.5 l=22.5

* estimated wire loads
Cwva va vss 50f
Cwvbnc vbnc vss 50f
.ends brivel_bias
