* Brivel Sallen-and-Key network

* Transposed into the current domain: the section input current and C1 meet
* at the amplifier input X, Z drives node B with C2, R2 joins B to A, and R1
* carries the output current from A into the next X.
.subckt brivel_sk xp xn zp zn ap an op on vc va vtb vss range0 range1 range2 c1=20 c2=15 w1=20 w2=10 c1b={c1} c2b={c2}

* C1 banks, A back to X
* bottom plates and switches on the low-impedance X side
* Switches are 40 um per pF of unit at X and 25 um per pF at ground (design/fit_caps.py
* keeps the ratio). Wider ones load node A more when open and narrower ones add series
* resistance when closed; these kept B1's qp within 2% over codes 0, 1 and 7.
XC1p ap xp range0 range1 range2 vss brivel_cbank side={c1} wsw={w1} base_side={c1b}
XC1n an xn range0 range1 range2 vss brivel_cbank side={c1} wsw={w1} base_side={c1b}

* C2 banks at Z
XC2p zp vss range0 range1 range2 vss brivel_cbank side={c2} wsw={w2} base_side={c2b}
XC2n zn vss range0 range1 range2 vss brivel_cbank side={c2} wsw={w2} base_side={c2b}

* R2, Z to A
* lvt triode devices gated by vc; W/L=20 gives about 800 ohm at the tt 40 MHz setting
* Their bodies sit on vtb, about 0.34 V above va in an isolated p-well, which lowers the
* threshold so that they conduct at vc = 0.9 V at ss_cold.
XR2p zp vc ap vtb sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.6 ps=41.2
XR2n zn vc an vtb sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.6 ps=41.2

* R1, A to the next section's X
XR1p ap vc op vtb sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.6 ps=41.2
XR1n an vc on vtb sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.6 ps=41.2

* Z paths to va
* 200 kohm holds Z near va when vc turns the triode devices off, and takes under 1% of
* the signal when they conduct at the bottom of the vc range
XRzp zp va vss sky130_fd_pr__res_high_po w=0.35 l=205
XRzn zn va vss sky130_fd_pr__res_high_po w=0.35 l=205
.ends brivel_sk
