Brivel tuning range
.param vdd=1.8

Vsp sp 0 dc 0.45 ac 0.5
Vsn sn 0 dc 0.45 ac 0.5 180
.include filter.inc

.control
save outp outn xdut.va xdut.xvi.xp xdut.xvi.xn xdut.i1p xdut.i1n xdut.i2p xdut.i2n
+ xdut.i3p xdut.i3n xdut.i4p xdut.i4n xdut.i5p xdut.i5n xdut.xs1.zp xdut.xs1.zn
+ xdut.xb1.zp xdut.xb1.zn xdut.xb2.zp xdut.xb2.zn xdut.xb3.zp xdut.xb3.zn
+ xdut.xb1.xnet.ap xdut.xb1.xnet.an xdut.xb2.xnet.ap xdut.xb2.xnet.an
+ xdut.xb3.xnet.ap xdut.xb3.xnet.an

* lowest tuning voltage
alter @vvc[dc] = 0.9
set setting = low
op
.include nodes.inc
destroy $curplot
ac dec 100 1k 1g
.include edge.inc
if edge_ref < 1000
  echo "gain_low_db = $&edge_ref"
end
if edge_cross > 0
  let edge_low_mhz = edge_cross / 1e6
  echo "edge_low_mhz = $&edge_low_mhz"
else
  echo "tune: no -3 dB point from 1 kHz to 1 GHz at vc = 0.9 V"
end
destroy $curplot

* highest tuning voltage
let vc_high = @vdd[dc]
alter @vvc[dc] = $&vc_high
set setting = high
op
.include nodes.inc
destroy $curplot
ac dec 100 1k 1g
.include edge.inc
if edge_ref < 1000
  echo "gain_high_db = $&edge_ref"
end
if edge_cross > 0
  let edge_high_mhz = edge_cross / 1e6
  echo "edge_high_mhz = $&edge_high_mhz"
else
  echo "tune: no -3 dB point from 1 kHz to 1 GHz at vc = vdd"
end
.endc
.end
