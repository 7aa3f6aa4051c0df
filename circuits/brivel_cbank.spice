* Brivel switched capacitor bank

* Nine equal cap_mim_m3_1 units: two always in, then one, two and four behind
* range0, range1 and range2, so C = C0 (1 + code / 2) for code 0 to 7. Each
* switched unit has its own switch beside it, on its bottom-plate side at bot,
* which is X or vss, so the switch sees almost no signal and a fixed VGS.
* The two base units may be drawn smaller (base_side) to take up wiring on top
* that does not scale with the code; by default they equal the others.
.subckt brivel_cbank top bot range0 range1 range2 vss side=20 wsw=20 base_side={side}

* base units
XCb1 top bot sky130_fd_pr__cap_mim_m3_1 w={base_side} l={base_side}
XCb2 top bot sky130_fd_pr__cap_mim_m3_1 w={base_side} l={base_side}

* range0, one unit
XC01 top s01 sky130_fd_pr__cap_mim_m3_1 w={side} l={side}
XMs01 s01 range0 bot vss sky130_fd_pr__nfet_01v8 w={wsw} l=0.15 nf=4 ad={0.15*wsw} as={0.18*wsw} pd={1.03*wsw} ps={1.2*wsw}

* range1, two units
XC11 top s11 sky130_fd_pr__cap_mim_m3_1 w={side} l={side}
XC12 top s12 sky130_fd_pr__cap_mim_m3_1 w={side} l={side}
XMs11 s11 range1 bot vss sky130_fd_pr__nfet_01v8 w={wsw} l=0.15 nf=4 ad={0.15*wsw} as={0.18*wsw} pd={1.03*wsw} ps={1.2*wsw}
XMs12 s12 range1 bot vss sky130_fd_pr__nfet_01v8 w={wsw} l=0.15 nf=4 ad={0.15*wsw} as={0.18*wsw} pd={1.03*wsw} ps={1.2*wsw}

* range2, four units
XC21 top s21 sky130_fd_pr__cap_mim_m3_1 w={side} l={side}
XC22 top s22 sky130_fd_pr__cap_mim_m3_1 w={side} l={side}
XC23 top s23 sky130_fd_pr__cap_mim_m3_1 w={side} l={side}
XC24 top s24 sky130_fd_pr__cap_mim_m3_1 w={side} l={side}
XMs21 s21 range2 bot vss sky130_fd_pr__nfet_01v8 w={wsw} l=0.15 nf=4 ad={0.15*wsw} as={0.18*wsw} pd={1.03*wsw} ps={1.2*wsw}
XMs22 s22 range2 bot vss sky130_fd_pr__nfet_01v8 w={wsw} l=0.15 nf=4 ad={0.15*wsw} as={0.18*wsw} pd={1.03*wsw} ps={1.2*wsw}
XMs23 s23 range2 bot vss sky130_fd_pr__nfet_01v8 w={wsw} l=0.15 nf=4 ad={0.15*wsw} as={0.18*wsw} pd={1.03*wsw} ps={1.2*wsw}
XMs24 s24 range2 bot vss sky130_fd_pr__nfet_01v8 w={wsw} l=0.15 nf=4 ad={0.15*wsw} as={0.18*wsw} pd={1.03*wsw} ps={1.2*wsw}
.ends brivel_cbank
