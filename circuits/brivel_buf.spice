* Brivel output buffer

.subckt brivel_buf vdd vss ip in outp outn vbn vbnc vbp vbpc va

* common-gate inputs, 0.1 mA
* same density as the amplifiers' inputs, so the input sits at va
XMcgp dp vbnc ip vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.25 nf=2 ad=2.9 as=5.8 pd=23 ps=46
XMcgn dn vbnc in vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.25 nf=2 ad=2.9 as=5.8 pd=23 ps=46

* input sinks, degenerated
XMskp ip vbn skp vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=2 ad=2.3 as=4.6 pd=19 ps=38
XMskn in vbn skn vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=2 ad=2.3 as=4.6 pd=19 ps=38
XRskp skp vss vss sky130_fd_pr__res_high_po w=1.146 l=4
XRskn skn vss vss sky130_fd_pr__res_high_po w=1.146 l=4

* poly loads, 5 kohm
* the gain is this resistor over the V-I resistor, so it does not follow vc
XRlp vdd dp vss sky130_fd_pr__res_high_po w=1.41 l=20.5
XRln vdd dn vss sky130_fd_pr__res_high_po w=1.41 l=20.5

* source followers into the 200 fF slicer load
XMfp vdd dp outp vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=23 ps=46
XMfn vdd dn outn vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=23 ps=46
XMfsp outp vbn fsp vss sky130_fd_pr__nfet_01v8 w=48 l=0.5 nf=6 ad=7 as=8 pd=55 ps=62
XMfsn outn vbn fsn vss sky130_fd_pr__nfet_01v8 w=48 l=0.5 nf=6 ad=7 as=8 pd=55 ps=62
XRfsp fsp vss vss sky130_fd_pr__res_high_po w=3.44 l=4
XRfsn fsn vss vss sky130_fd_pr__res_high_po w=3.44 l=4

* estimated wire loads
Cwop outp vss 30f
Cwon outn vss 30f
.ends brivel_buf
