* Brivel first-order section S1, fp 1.687

.include brivel_amp.spice
.include brivel_cbank.spice

.subckt brivel_s1 vdd vss ip in op on vc vbn vbnc vbp vbpc va vtb range0 range1 range2

* amplifier, unity gain
Xamp vdd vss ip in zp zn vbn vbnc vbp vbpc va brivel_amp wo=36.6

* pole capacitor banks at Z, 1.68 pF at code 0
XCp zp vss range0 range1 range2 vss brivel_cbank side=20.34 wsw=21.0
XCn zn vss range0 range1 range2 vss brivel_cbank side=20.34 wsw=21.0

* R1 into B1's X
* same lvt triode unit as the biquads, body on vtb
XR1p zp vc op vtb sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.6 ps=41.2
XR1n zn vc on vtb sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.6 ps=41.2

* Z paths to va
XRzp zp va vss sky130_fd_pr__res_high_po w=0.35 l=205
XRzn zn va vss sky130_fd_pr__res_high_po w=0.35 l=205

* estimated wire loads
Cwip ip vss 20f
Cwin in vss 20f
Cwzp zp vss 20f
Cwzn zn vss 20f
.ends brivel_s1
