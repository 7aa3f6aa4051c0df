* Brivel first-order section S1, fp 1.687

.include brivel_amp.spice

.subckt brivel_s1 vdd vss ip in op on vc vbn vbnc vbp vbpc va

* amplifier, unity gain
Xamp vdd vss ip in zp zn vbn vbnc vbp vbpc va brivel_amp wo=43

* pole capacitor at Z, 2.43 pF
XCp zp vss sky130_fd_pr__cap_mim_m3_1 w=34.70 l=34.70
XCn zn vss sky130_fd_pr__cap_mim_m3_1 w=34.70 l=34.70

* R1 into B1's X
* same lvt triode unit as the biquads
XR1p zp vc op vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.6 ps=41.2
XR1n zn vc on vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.6 ps=41.2

* Z paths to va
XRzp zp va vss sky130_fd_pr__res_high_po w=0.35 l=20.5
XRzn zn va vss sky130_fd_pr__res_high_po w=0.35 l=20.5
.ends brivel_s1
