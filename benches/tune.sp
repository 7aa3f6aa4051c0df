Brivel tuning range
.param vdd=1.8

Vsp sp 0 dc {vicm} ac 0.5
Vsn sn 0 dc {vicm} ac 0.5 180
.include filter.inc

* Keep the Sparse solver, because KLU, though faster, moved the edge at vc = vdd by
* 0.06% at ff_hot.

.control
save outp outn xdut.va xdut.xvi.xp xdut.xvi.xn xdut.i1p xdut.i1n xdut.i2p xdut.i2n
+ xdut.i3p xdut.i3n xdut.i4p xdut.i4n xdut.i5p xdut.i5n xdut.xs1.zp xdut.xs1.zn
+ xdut.xb1.zp xdut.xb1.zn xdut.xb2.zp xdut.xb2.zn xdut.xb3.zp xdut.xb3.zn
+ xdut.xb1.ap xdut.xb1.an xdut.xb2.ap xdut.xb2.an
+ xdut.xb3.ap xdut.xb3.an

* operating point at both ends of vc, code 0
setplot const
let code = 0
.include code.inc
alter @vvc[dc] = 0.9
set setting = low
op
.include nodes.inc
destroy $curplot
let vc_high = @vdd[dc]
alter @vvc[dc] = $&vc_high
set setting = high
op
.include nodes.inc
destroy $curplot

* passband gain at the three settings
setplot const
let tune_gain_25 = 0
let tune_gain_40 = 0
let tune_gain_50 = 0
let tune_found = 0
let target = 25e6
.include trim.inc
let const.tune_found = trim_found
let const.tune_gain_25 = trim_gain
let target = 50e6
.include trim.inc
let const.tune_found = tune_found * trim_found
let const.tune_gain_50 = trim_gain
let target = 40e6
.include trim.inc
let const.tune_found = tune_found * trim_found
let const.tune_gain_40 = trim_gain
if tune_found
  let gain_25_db = tune_gain_25
  let gain_40_db = tune_gain_40
  let gain_50_db = tune_gain_50
  let gain_spread_db = abs(tune_gain_25 - tune_gain_40)
  if abs(tune_gain_50 - tune_gain_40) > gain_spread_db
    let gain_spread_db = abs(tune_gain_50 - tune_gain_40)
  end
  if abs(tune_gain_50 - tune_gain_25) > gain_spread_db
    let gain_spread_db = abs(tune_gain_50 - tune_gain_25)
  end
  echo "gain_25_db = $&gain_25_db"
  echo "gain_40_db = $&gain_40_db"
  echo "gain_50_db = $&gain_50_db"
  echo "gain_spread_db = $&gain_spread_db"
else
  echo "tune: a setting could not be trimmed, so the gain spread is not measured"
end

* range of every code
* The lowest working edge is at the lowest vc whose gain at 1 kHz is within 3 dB of
* the 40 MHz setting's.
setplot const
let floor_gain = tune_gain_40 - 3
.include floor.inc
let vc_floor_v = floor_vc
echo "vc_floor_v = $&vc_floor_v"

* tuning law and range of every code
* Seven points from the floor to vdd. The edge must rise with vc at every code,
* because a tuning loop steers by the sign of the error. The first and last points
* give the code's edges at the floor and at vc = vdd.
setplot const
let law_points = 7
let law_step_min = 1000
let law_edge = 0
let tune_low_prev = 0
let tune_overlap = 1000
let tune_edge_low = 1e12
let tune_edge_high = 0
let tune_high = 0
let tune_low = 0
let code = 0
while code < 8
  .include code.inc
  let law_prev = 0
  let law_index = 0
  while law_index < law_points
    let law_vc = vc_floor_v + (@vdd[dc] - vc_floor_v) * law_index / (law_points - 1)
    alter @vvc[dc] = $&law_vc
    ac dec 100 1k 1g
    .include edge.inc
    let const.law_edge = edge_cross
    destroy $curplot
    setplot const
    let law_mhz = law_edge / 1e6
    echo "code{$&code}_vc{$&law_index}_v = $&law_vc"
    echo "code{$&code}_vc{$&law_index}_mhz = $&law_mhz"
    if law_index = 0
      let tune_low = law_edge
    end
    if law_index = law_points - 1
      let tune_high = law_edge
    end
    if law_index > 0
      let law_step = -1000
      if law_prev > 0
        let law_step = 100 * (law_edge - law_prev) / law_prev
      end
      if law_step < law_step_min
        let law_step_min = law_step
      end
    end
    let law_prev = law_edge
    let law_index = law_index + 1
  end

  * edges at the floor and at vc = vdd
  let low_mhz = tune_low / 1e6
  let high_mhz = tune_high / 1e6
  echo "code{$&code}_low_mhz = $&low_mhz"
  echo "code{$&code}_high_mhz = $&high_mhz"
  if tune_low > 0 & tune_high > 0
    if tune_low < tune_edge_low
      let tune_edge_low = tune_low
    end
    if code = 0
      let tune_edge_high = tune_high
    end

    * overlap with the code below, as a share of this code's top
    if code > 0
      let overlap = 100 * (tune_high - tune_low_prev) / tune_high
      echo "overlap{$&code}_pct = $&overlap"
      if overlap < tune_overlap
        let tune_overlap = overlap
      end
    end
    let tune_low_prev = tune_low
  else
    echo "tune: code $&code has no working edge"
    let tune_overlap = -1000
  end
  let code = code + 1
end
echo "law_step_min_pct = $&law_step_min"

* tuning range over every code
if tune_edge_low < 1e12
  let edge_low_mhz = tune_edge_low / 1e6
  echo "edge_low_mhz = $&edge_low_mhz"
end
if tune_edge_high > 0
  let edge_high_mhz = tune_edge_high / 1e6
  echo "edge_high_mhz = $&edge_high_mhz"
end
if tune_overlap > -1000
  echo "overlap_min_pct = $&tune_overlap"
end
.endc
.end
