Brivel device thresholds and saturation voltages
.param vdd=1.8

* Every saturated class is diode-connected on its bias current, so Vdsat is
* read at its own VGS. Sources sit at their levels in the filter.

* supply and common levels
Vdd vdd 0 {vdd}
Vva va 0 dc 0.45
Vdeg deg 0 dc 0.15
Vmir mir 0 dc 0.075
Vfol fol 0 dc 0.7

* NMOS lvt common-gate input, 0.5 mA, source at va
Icg vdd dcg dc 500u
XMcg dcg dcg va 0 sky130_fd_pr__nfet_01v8_lvt w=100 l=0.25 nf=10 ad=15 as=16.5 pd=103 ps=116.6

* NMOS lvt mirror cascode, 0.307 mA, source at va
Incas vdd dncas dc 307u
XMncas dncas dncas va 0 sky130_fd_pr__nfet_01v8_lvt w=61.43 l=0.25 nf=8 ad=9 as=10.3 pd=64.5 ps=73.1

* NMOS lvt buffer input, 0.1 mA, source at va
Ibcg vdd dbcg dc 100u
XMbcg dbcg dbcg va 0 sky130_fd_pr__nfet_01v8_lvt w=20 l=0.25 nf=2 ad=2.9 as=5.8 pd=23 ps=46

* NMOS lvt level shifter, 50 uA, source at va
Ils vdd dls dc 50u
XMls dls dls va 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.25 ad=3 as=3 pd=20.6 ps=20.6

* NMOS lvt output follower, 0.3 mA, source at the output common mode
Ifol vdd dfol dc 300u
XMfol dfol dfol fol 0 sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=23 ps=46

* NMOS input sink, 0.5 mA, over its degeneration
Isk vdd dsk dc 500u
XMsk dsk dsk deg 0 sky130_fd_pr__nfet_01v8 w=80 l=0.5 nf=8 ad=12 as=13.2 pd=83 ps=93.3

* NMOS bias unit, 50 uA, over its degeneration
Iunit vdd dunit dc 50u
XMunit dunit dunit deg 0 sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.4 as=2.4 pd=16.6 ps=16.6

* NMOS follower sink, 0.3 mA, over its degeneration
Ifsk vdd dfsk dc 300u
XMfsk dfsk dfsk deg 0 sky130_fd_pr__nfet_01v8 w=48 l=0.5 nf=6 ad=7 as=8 pd=55 ps=62

* NMOS signal mirror, 0.307 mA, lightly degenerated
Inm vdd dnm dc 307u
XMnm dnm dnm mir 0 sky130_fd_pr__nfet_01v8 w=24.57 l=0.25 nf=8 ad=7.3 as=8.2 pd=51.6 ps=58.9

* PMOS lvt amplifier diode, 0.5 mA
Ipd dpd 0 dc 500u
XMpd dpd dpd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=70 l=0.35 nf=14 ad=10.5 as=11.3 pd=74 ps=81

* PMOS lvt amplifier output, 0.307 mA
Ipo dpo 0 dc 307u
XMpo dpo dpo vdd vdd sky130_fd_pr__pfet_01v8_lvt w=43 l=0.35 nf=8 ad=6.45 as=7.1 pd=44.3 ps=50.1

* PMOS lvt bias unit, 50 uA
Ipu dpu 0 dc 50u
XMpu dpu dpu vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35 ad=2.1 as=2.1 pd=14.6 ps=14.6

* triode network devices, 5 mV across, source at va
Vtd tri 0 dc 0.455
Vg09 g09 0 dc 0.9
XMt09 tri g09 va 0 sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.6 ps=41.2
Vtdd trd 0 dc 0.455
XMtdd trd vdd va 0 sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.6 ps=41.2

.control
op

* report NMOS lvt classes
let cg_vth_v = @m.xmcg.msky130_fd_pr__nfet_01v8_lvt[vth]
echo "cg_vth_v = $&cg_vth_v"
let cg_vdsat_v = @m.xmcg.msky130_fd_pr__nfet_01v8_lvt[vdsat]
echo "cg_vdsat_v = $&cg_vdsat_v"
let ncas_vth_v = @m.xmncas.msky130_fd_pr__nfet_01v8_lvt[vth]
echo "ncas_vth_v = $&ncas_vth_v"
let ncas_vdsat_v = @m.xmncas.msky130_fd_pr__nfet_01v8_lvt[vdsat]
echo "ncas_vdsat_v = $&ncas_vdsat_v"
let bcg_vth_v = @m.xmbcg.msky130_fd_pr__nfet_01v8_lvt[vth]
echo "bcg_vth_v = $&bcg_vth_v"
let bcg_vdsat_v = @m.xmbcg.msky130_fd_pr__nfet_01v8_lvt[vdsat]
echo "bcg_vdsat_v = $&bcg_vdsat_v"
let ls_vth_v = @m.xmls.msky130_fd_pr__nfet_01v8_lvt[vth]
echo "ls_vth_v = $&ls_vth_v"
let ls_vdsat_v = @m.xmls.msky130_fd_pr__nfet_01v8_lvt[vdsat]
echo "ls_vdsat_v = $&ls_vdsat_v"
let fol_vth_v = @m.xmfol.msky130_fd_pr__nfet_01v8_lvt[vth]
echo "fol_vth_v = $&fol_vth_v"
let fol_vdsat_v = @m.xmfol.msky130_fd_pr__nfet_01v8_lvt[vdsat]
echo "fol_vdsat_v = $&fol_vdsat_v"

* report NMOS classes
let sk_vth_v = @m.xmsk.msky130_fd_pr__nfet_01v8[vth]
echo "sk_vth_v = $&sk_vth_v"
let sk_vdsat_v = @m.xmsk.msky130_fd_pr__nfet_01v8[vdsat]
echo "sk_vdsat_v = $&sk_vdsat_v"
let unit_vth_v = @m.xmunit.msky130_fd_pr__nfet_01v8[vth]
echo "unit_vth_v = $&unit_vth_v"
let unit_vdsat_v = @m.xmunit.msky130_fd_pr__nfet_01v8[vdsat]
echo "unit_vdsat_v = $&unit_vdsat_v"
let fsk_vth_v = @m.xmfsk.msky130_fd_pr__nfet_01v8[vth]
echo "fsk_vth_v = $&fsk_vth_v"
let fsk_vdsat_v = @m.xmfsk.msky130_fd_pr__nfet_01v8[vdsat]
echo "fsk_vdsat_v = $&fsk_vdsat_v"
let nm_vth_v = @m.xmnm.msky130_fd_pr__nfet_01v8[vth]
echo "nm_vth_v = $&nm_vth_v"
let nm_vdsat_v = @m.xmnm.msky130_fd_pr__nfet_01v8[vdsat]
echo "nm_vdsat_v = $&nm_vdsat_v"

* report PMOS lvt classes
let pd_vth_v = @m.xmpd.msky130_fd_pr__pfet_01v8_lvt[vth]
echo "pd_vth_v = $&pd_vth_v"
let pd_vdsat_v = @m.xmpd.msky130_fd_pr__pfet_01v8_lvt[vdsat]
echo "pd_vdsat_v = $&pd_vdsat_v"
let po_vth_v = @m.xmpo.msky130_fd_pr__pfet_01v8_lvt[vth]
echo "po_vth_v = $&po_vth_v"
let po_vdsat_v = @m.xmpo.msky130_fd_pr__pfet_01v8_lvt[vdsat]
echo "po_vdsat_v = $&po_vdsat_v"
let pu_vth_v = @m.xmpu.msky130_fd_pr__pfet_01v8_lvt[vth]
echo "pu_vth_v = $&pu_vth_v"
let pu_vdsat_v = @m.xmpu.msky130_fd_pr__pfet_01v8_lvt[vdsat]
echo "pu_vdsat_v = $&pu_vdsat_v"

* report triode resistance at both gate levels
let tri09_vth_v = @m.xmt09.msky130_fd_pr__nfet_01v8_lvt[vth]
let tri09_r_ohm = 0.005 / abs(i(vtd))
let trivdd_vth_v = @m.xmtdd.msky130_fd_pr__nfet_01v8_lvt[vth]
let trivdd_r_ohm = 0.005 / abs(i(vtdd))
echo "tri09_vth_v = $&tri09_vth_v"
echo "tri09_r_ohm = $&tri09_r_ohm"
echo "trivdd_vth_v = $&trivdd_vth_v"
echo "trivdd_r_ohm = $&trivdd_r_ohm"
.endc
.end
