* B1, the section after it and their children, as the netlist of the b1_terms bench holds them

.subckt brivel_amp vdd vss xp xn zp zn vbn vbnc vbp vbpc va wo=43
XMcgp cdp vbnc xp vss sky130_fd_pr__nfet_01v8_lvt w=100 l=0.25 nf=10 ad=15 as=16.5 pd=103 ps=116.6
XMcgn cdn vbnc xn vss sky130_fd_pr__nfet_01v8_lvt w=100 l=0.25 nf=10 ad=15 as=16.5 pd=103 ps=116.6
XMskp xp vbn skp vss sky130_fd_pr__nfet_01v8 w=80 l=0.5 nf=8 ad=12 as=13.2 pd=83 ps=93.3
XMskn xn vbn skn vss sky130_fd_pr__nfet_01v8 w=80 l=0.5 nf=8 ad=12 as=13.2 pd=83 ps=93.3
XRskp skp vss vss sky130_fd_pr__res_high_po w=5.73 l=4
XRskn skn vss vss sky130_fd_pr__res_high_po w=5.73 l=4
XMpdp cdp cdp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=54 l=0.35 nf=12 ad=8.1 as=8.8 pd=58 ps=63
XMpdn cdn cdn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=54 l=0.35 nf=12 ad=8.1 as=8.8 pd=58 ps=63
XMo1p o1p cdp vdd vdd sky130_fd_pr__pfet_01v8_lvt w={wo} l=0.35 nf=8 ad={0.15*wo} as={0.165*wo} pd={1.03*wo} ps={1.166*wo}
XMo2p o2p cdp vdd vdd sky130_fd_pr__pfet_01v8_lvt w={wo} l=0.35 nf=8 ad={0.15*wo} as={0.165*wo} pd={1.03*wo} ps={1.166*wo}
XMo1n o1n cdn vdd vdd sky130_fd_pr__pfet_01v8_lvt w={wo} l=0.35 nf=8 ad={0.15*wo} as={0.165*wo} pd={1.03*wo} ps={1.166*wo}
XMo2n o2n cdn vdd vdd sky130_fd_pr__pfet_01v8_lvt w={wo} l=0.35 nf=8 ad={0.15*wo} as={0.165*wo} pd={1.03*wo} ps={1.166*wo}
XMc1p nip vbpc o1p vdd sky130_fd_pr__pfet_01v8_lvt w={wo} l=0.35 nf=8 ad={0.15*wo} as={0.165*wo} pd={1.03*wo} ps={1.166*wo}
XMc2p zn vbpc o2p vdd sky130_fd_pr__pfet_01v8_lvt w={wo} l=0.35 nf=8 ad={0.15*wo} as={0.165*wo} pd={1.03*wo} ps={1.166*wo}
XMc1n nin vbpc o1n vdd sky130_fd_pr__pfet_01v8_lvt w={wo} l=0.35 nf=8 ad={0.15*wo} as={0.165*wo} pd={1.03*wo} ps={1.166*wo}
XMc2n zp vbpc o2n vdd sky130_fd_pr__pfet_01v8_lvt w={wo} l=0.35 nf=8 ad={0.15*wo} as={0.165*wo} pd={1.03*wo} ps={1.166*wo}
XMnkp nip vbnc ndp vss sky130_fd_pr__nfet_01v8_lvt w={10*wo/7} l=0.25 nf=8 ad={0.21*wo} as={0.24*wo} pd={1.5*wo} ps={1.7*wo}
XMnkn nin vbnc ndn vss sky130_fd_pr__nfet_01v8_lvt w={10*wo/7} l=0.25 nf=8 ad={0.21*wo} as={0.24*wo} pd={1.5*wo} ps={1.7*wo}
XMnip ndp nip nsip vss sky130_fd_pr__nfet_01v8 w={8*wo/7} l=0.35 nf=8 ad={0.34*wo} as={0.38*wo} pd={2.4*wo} ps={2.7*wo}
XMnin ndn nin nsin vss sky130_fd_pr__nfet_01v8 w={8*wo/7} l=0.35 nf=8 ad={0.34*wo} as={0.38*wo} pd={2.4*wo} ps={2.7*wo}
XMnop zp nip nsop vss sky130_fd_pr__nfet_01v8 w={8*wo/7} l=0.35 nf=8 ad={0.34*wo} as={0.38*wo} pd={2.4*wo} ps={2.7*wo}
XMnon zn nin nson vss sky130_fd_pr__nfet_01v8 w={8*wo/7} l=0.35 nf=8 ad={0.34*wo} as={0.38*wo} pd={2.4*wo} ps={2.7*wo}
XRnip nsip vss vss sky130_fd_pr__res_high_po w=5.73 l={140/wo}
XRnin nsin vss vss sky130_fd_pr__res_high_po w=5.73 l={140/wo}
XRnop nsop vss vss sky130_fd_pr__res_high_po w=5.73 l={140/wo}
XRnon nson vss vss sky130_fd_pr__res_high_po w=5.73 l={140/wo}
Cwxp xp vss 20f
Cwxn xn vss 20f
Cwzp zp vss 20f
Cwzn zn vss 20f
.ends brivel_amp

.subckt brivel_cbank top bot range0 range1 range2 vss side=20 wsw=20
XCb1 top bot sky130_fd_pr__cap_mim_m3_1 w={side} l={side}
XCb2 top bot sky130_fd_pr__cap_mim_m3_1 w={side} l={side}
XC01 top s01 sky130_fd_pr__cap_mim_m3_1 w={side} l={side}
XMs01 s01 range0 bot vss sky130_fd_pr__nfet_01v8 w={wsw} l=0.15 nf=4 ad={0.15*wsw} as={0.18*wsw} pd={1.03*wsw} ps={1.2*wsw}
XC11 top s11 sky130_fd_pr__cap_mim_m3_1 w={side} l={side}
XC12 top s12 sky130_fd_pr__cap_mim_m3_1 w={side} l={side}
XMs11 s11 range1 bot vss sky130_fd_pr__nfet_01v8 w={wsw} l=0.15 nf=4 ad={0.15*wsw} as={0.18*wsw} pd={1.03*wsw} ps={1.2*wsw}
XMs12 s12 range1 bot vss sky130_fd_pr__nfet_01v8 w={wsw} l=0.15 nf=4 ad={0.15*wsw} as={0.18*wsw} pd={1.03*wsw} ps={1.2*wsw}
XC21 top s21 sky130_fd_pr__cap_mim_m3_1 w={side} l={side}
XC22 top s22 sky130_fd_pr__cap_mim_m3_1 w={side} l={side}
XC23 top s23 sky130_fd_pr__cap_mim_m3_1 w={side} l={side}
XC24 top s24 sky130_fd_pr__cap_mim_m3_1 w={side} l={side}
XMs21 s21 range2 bot vss sky130_fd_pr__nfet_01v8 w={wsw} l=0.15 nf=4 ad={0.15*wsw} as={0.18*wsw} pd={1.03*wsw} ps={1.2*wsw}
XMs22 s22 range2 bot vss sky130_fd_pr__nfet_01v8 w={wsw} l=0.15 nf=4 ad={0.15*wsw} as={0.18*wsw} pd={1.03*wsw} ps={1.2*wsw}
XMs23 s23 range2 bot vss sky130_fd_pr__nfet_01v8 w={wsw} l=0.15 nf=4 ad={0.15*wsw} as={0.18*wsw} pd={1.03*wsw} ps={1.2*wsw}
XMs24 s24 range2 bot vss sky130_fd_pr__nfet_01v8 w={wsw} l=0.15 nf=4 ad={0.15*wsw} as={0.18*wsw} pd={1.03*wsw} ps={1.2*wsw}
.ends brivel_cbank

.subckt brivel_sk xp xn zp zn op on vc va vss range0 range1 range2 c1=20 c2=15 w1=20 w2=10
XC1p ap xp range0 range1 range2 vss brivel_cbank side={c1} wsw={w1}
XC1n an xn range0 range1 range2 vss brivel_cbank side={c1} wsw={w1}
XC2p zp vss range0 range1 range2 vss brivel_cbank side={c2} wsw={w2}
XC2n zn vss range0 range1 range2 vss brivel_cbank side={c2} wsw={w2}
XR2p zp vc ap vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.6 ps=41.2
XR2n zn vc an vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.6 ps=41.2
XR1p ap vc op vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.6 ps=41.2
XR1n an vc on vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.6 ps=41.2
XRzp zp va vss sky130_fd_pr__res_high_po w=0.35 l=20.5
XRzn zn va vss sky130_fd_pr__res_high_po w=0.35 l=20.5
Cwap ap vss 15f
Cwan an vss 15f
.ends brivel_sk

.subckt brivel_bq1 vdd vss ip in op on vc vbn vbnc vbp vbpc va range0 range1 range2
Xamp vdd vss ip in zp zn vbn vbnc vbp vbpc va brivel_amp wo=54
Xnet ip in zp zn op on vc va vss range0 range1 range2 brivel_sk c1=22.81 c2=14.61 w1=42.2 w2=10.9
.ends brivel_bq1

.subckt brivel_bq2 vdd vss ip in op on vc vbn vbnc vbp vbpc va range0 range1 range2
Xamp vdd vss ip in zp zn vbn vbnc vbp vbpc va brivel_amp wo=36.6
Xnet ip in zp zn op on vc va vss range0 range1 range2 brivel_sk c1=17.48 c2=23.01 w1=24.9 w2=26.8
.ends brivel_bq2
