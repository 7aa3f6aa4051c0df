* Brivel current amplifier

* Cascoded current-conveyor halves, turned over for a 0.28 V common mode.
* The gain io+ = -io- = alpha (ii+ - ii-) is set by the PMOS output width
* wo against the diode width of 54 um, K = 2 alpha = wo / 27 by area.
* The diode runs at its own VSG, about 0.4 V more Vsd than the cascoded
* outputs, and channel-length modulation at L = 0.35 cuts the ratio, so
* K = wo / 37 with Z held at va at tt (amp bench).
.subckt brivel_amp vdd vss xp xn zp zn vbn vbnc vbp vbpc va wo=36.6

* common-gate inputs, gate from the bias level shifter (vbnc = va + VGS)
* W=100 L=0.25 runs at the bias diode's density, gm/Id near 17, Rin about 100 ohm
XMcgp cdp vbnc xp vss sky130_fd_pr__nfet_01v8_lvt w=100 l=0.25 nf=10 ad=15 as=16.5 pd=103 ps=116.6
XMcgn cdn vbnc xn vss sky130_fd_pr__nfet_01v8_lvt w=100 l=0.25 nf=10 ad=15 as=16.5 pd=103 ps=116.6

* input sinks, 0.5 mA each, ten bias units
* X sits at va, 0.28 V: 143 ohm (70 mV) of degeneration and W=160 for a Vdsat near
* 0.1 V leave the sink in saturation at ss_cold
XMskp xp vbn skp vss sky130_fd_pr__nfet_01v8 w=160 l=0.5 nf=16 ad=24 as=25.2 pd=166 ps=176.3
XMskn xn vbn skn vss sky130_fd_pr__nfet_01v8 w=160 l=0.5 nf=16 ad=24 as=25.2 pd=166 ps=176.3
XRskp skp vss vss sky130_fd_pr__res_high_po w=5.73 l=1.273
XRskn skn vss vss sky130_fd_pr__res_high_po w=5.73 l=1.273

* PMOS diodes, plain devices
* lvt because the regular PMOS needs VSG near 1.4 V here; L=0.35 keeps the pole near 2 GHz
XMpdp cdp cdp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=54 l=0.35 nf=12 ad=8.1 as=8.8 pd=58 ps=63
XMpdn cdn cdn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=54 l=0.35 nf=12 ad=8.1 as=8.8 pd=58 ps=63

* PMOS outputs, alpha = wo/54 each by area, eight fingers
* output 1 feeds the own NMOS mirror, output 2 sources into the other half's Z
XMo1p o1p cdp vdd vdd sky130_fd_pr__pfet_01v8_lvt w={wo} l=0.35 nf=8 ad={0.15*wo} as={0.165*wo} pd={1.03*wo} ps={1.166*wo}
XMo2p o2p cdp vdd vdd sky130_fd_pr__pfet_01v8_lvt w={wo} l=0.35 nf=8 ad={0.15*wo} as={0.165*wo} pd={1.03*wo} ps={1.166*wo}
XMo1n o1n cdn vdd vdd sky130_fd_pr__pfet_01v8_lvt w={wo} l=0.35 nf=8 ad={0.15*wo} as={0.165*wo} pd={1.03*wo} ps={1.166*wo}
XMo2n o2n cdn vdd vdd sky130_fd_pr__pfet_01v8_lvt w={wo} l=0.35 nf=8 ad={0.15*wo} as={0.165*wo} pd={1.03*wo} ps={1.166*wo}

* PMOS cascodes
* vbpc holds both output drains at the same Vsd, so the Z currents stay balanced
XMc1p nip vbpc o1p vdd sky130_fd_pr__pfet_01v8_lvt w={wo} l=0.35 nf=8 ad={0.15*wo} as={0.165*wo} pd={1.03*wo} ps={1.166*wo}
XMc2p zn vbpc o2p vdd sky130_fd_pr__pfet_01v8_lvt w={wo} l=0.35 nf=8 ad={0.15*wo} as={0.165*wo} pd={1.03*wo} ps={1.166*wo}
XMc1n nin vbpc o1n vdd sky130_fd_pr__pfet_01v8_lvt w={wo} l=0.35 nf=8 ad={0.15*wo} as={0.165*wo} pd={1.03*wo} ps={1.166*wo}
XMc2n zp vbpc o2n vdd sky130_fd_pr__pfet_01v8_lvt w={wo} l=0.35 nf=8 ad={0.15*wo} as={0.165*wo} pd={1.03*wo} ps={1.166*wo}

* NMOS mirrors, 1:1, low-voltage cascode at the input
* The output drain sits at Z = va, 0.28 V: W=36wo/7 at L=0.75 keeps Vdsat near 0.08 V
* and the mirror gate low, and the longer channel keeps the output resistance high.
* the cascode holds the input drain at va, the same Vds as the output at Z
XMnkp nip vbnc ndp vss sky130_fd_pr__nfet_01v8_lvt w={10*wo/7} l=0.25 nf=8 ad={0.21*wo} as={0.24*wo} pd={1.5*wo} ps={1.7*wo}
XMnkn nin vbnc ndn vss sky130_fd_pr__nfet_01v8_lvt w={10*wo/7} l=0.25 nf=8 ad={0.21*wo} as={0.24*wo} pd={1.5*wo} ps={1.7*wo}
XMnip ndp nip nsip vss sky130_fd_pr__nfet_01v8 w={36*wo/7} l=0.75 nf=8 ad={1.53*wo} as={1.71*wo} pd={10.8*wo} ps={12.2*wo}
XMnin ndn nin nsin vss sky130_fd_pr__nfet_01v8 w={36*wo/7} l=0.75 nf=8 ad={1.53*wo} as={1.71*wo} pd={10.8*wo} ps={12.2*wo}
XMnop zp nip nsop vss sky130_fd_pr__nfet_01v8 w={36*wo/7} l=0.75 nf=8 ad={1.53*wo} as={1.71*wo} pd={10.8*wo} ps={12.2*wo}
XMnon zn nin nson vss sky130_fd_pr__nfet_01v8 w={36*wo/7} l=0.75 nf=8 ad={1.53*wo} as={1.71*wo} pd={10.8*wo} ps={12.2*wo}
* light degeneration, about 0.02 V at alpha Ib
* Z swings about 60 mV on a Vds margin near 0.11 V at ss, 85 C and 1.71 V, so more
* drop here runs the outputs out of saturation at the signal peaks. None at all lowers
* the outputs' resistance, which costs gain at vc = 0.9 V.
XRnip nsip vss vss sky130_fd_pr__res_high_po w=5.73 l={30/wo}
XRnin nsin vss vss sky130_fd_pr__res_high_po w=5.73 l={30/wo}
XRnop nsop vss vss sky130_fd_pr__res_high_po w=5.73 l={30/wo}
XRnon nson vss vss sky130_fd_pr__res_high_po w=5.73 l={30/wo}
.ends brivel_amp
