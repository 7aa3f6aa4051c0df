* Brivel output buffer

.subckt brivel_buf vdd vss ip in outp outn vbn vbnc vbp vbpc va

* common-gate inputs, 0.2 mA
* same density as the amplifiers' inputs, so the input sits at va; Rin near 290 ohm
* keeps B3's node A swing down, which at 500 ohm was the largest source of distortion
XMcgp dp vbnc ip vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.25 nf=4 ad=6.00 as=6.60 pd=41.20 ps=46.64
XMcgn dn vbnc in vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.25 nf=4 ad=6.00 as=6.60 pd=41.20 ps=46.64

* poly sinks, 1.04 kohm from va
* The current is va over a poly resistor, so it follows vdd and the resistor corner. The
* load drop below then moves with vdd in proportion and not with the poly corner. Each
* sink also takes the trim's constant share (63.5 units, va over 4.9 kohm), so the
* common-gate devices keep about 0.2 mA at the mid code.
XRsp ip vss vss sky130_fd_pr__res_high_po w=2.85 l=7.95
XRsn in vss vss sky130_fd_pr__res_high_po w=2.85 l=7.95

* poly loads, 2.16 kohm
* sets the passband gain near 0 dB with the 1.2 kohm V-I resistors, and the load node
* near 0.75 vdd
XRlp vdd dp vss sky130_fd_pr__res_high_po w=2.85 l=17.6
XRln vdd dn vss sky130_fd_pr__res_high_po w=2.85 l=17.6

* source followers into the 200 fF slicer load
* wide lvt devices at low density keep VGS and its spread small, for the output window
XMfp vdd dp outp vss sky130_fd_pr__nfet_01v8_lvt w=60 l=0.15 nf=6 ad=9.00 as=9.90 pd=61.80 ps=69.96
XMfn vdd dn outn vss sky130_fd_pr__nfet_01v8_lvt w=60 l=0.15 nf=6 ad=9.00 as=9.90 pd=61.80 ps=69.96
* sinks of six bias units, 0.3 mA
XMfsp outp vbn fsp vss sky130_fd_pr__nfet_01v8 w=96 l=0.5 nf=12 ad=14 as=15.4 pd=110 ps=121
XMfsn outn vbn fsn vss sky130_fd_pr__nfet_01v8 w=96 l=0.5 nf=12 ad=14 as=15.4 pd=110 ps=121
XRfsp fsp vss vss sky130_fd_pr__res_high_po w=5.73 l=3.31
XRfsn fsn vss vss sky130_fd_pr__res_high_po w=5.73 l=3.31

* estimated wire loads
Cwop outp vss 30f
Cwon outn vss 30f
.ends brivel_buf
