Brivel operating point at both ends of the tuning range
.param vdd=1.8

* inputs at the signal common mode
Vsp sp 0 dc {vicm}
Vsn sn 0 dc {vicm}
.include filter.inc

* B1 runs from its schematic or from its extracted layout, whose devices carry no
* schematic names. This 1 Tohm probe sits on xdut.xb1.xamp_cdp, a net of the extracted
* netlist only: there it reads the PMOS diode level, on the schematic it reads 0 V.
Rb1probe xdut.xb1.xamp_cdp 0 1e12

.control
* Keep the step count in plot const, because every op opens a plot of its own.
setplot const
let level = 0
foreach tag vc09 vcdd

  * set vc to 0.9 V, then to vdd
  if level = 0
    alter @vvc[dc] = 0.9
  else
    let vc_top = @vdd[dc]
    alter @vvc[dc] = $&vc_top
  end
  let const.level = level + 1
  op
  let vc_level = v(vc)
  echo "vc_v_$tag = $&vc_level"

  * amplifier margins, triode network devices left out
  * B1's devices have names only on its schematic (signoff sim --schematic)
  set margin_blocks = ( vi s1 b1 b2 b3 )
  let b1_probe = v(xdut.xb1.xamp_cdp)
  if b1_probe > 0.3
    set margin_blocks = ( vi s1 b2 b3 )
    echo "b1 device margins not measured: B1 is the extracted layout, run with --schematic for them"
  end
  foreach block $margin_blocks
    let margin = 10
    foreach dev xmcgp xmcgn xmnkp xmnkn
      let vds_excess = abs(@m.xdut.x{$block}.xamp.{$dev}.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.x{$block}.xamp.{$dev}.msky130_fd_pr__nfet_01v8_lvt[vdsat])
      if vds_excess < margin
        let margin = vds_excess
      end
    end
    foreach dev xmskp xmskn xmnip xmnin xmnop xmnon
      let vds_excess = abs(@m.xdut.x{$block}.xamp.{$dev}.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.x{$block}.xamp.{$dev}.msky130_fd_pr__nfet_01v8[vdsat])
      if vds_excess < margin
        let margin = vds_excess
      end
    end
    foreach dev xmpdp xmpdn xmo1p xmo2p xmo1n xmo2n xmc1p xmc2p xmc1n xmc2n
      let vds_excess = abs(@m.xdut.x{$block}.xamp.{$dev}.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.x{$block}.xamp.{$dev}.msky130_fd_pr__pfet_01v8_lvt[vdsat])
      if vds_excess < margin
        let margin = vds_excess
      end
    end
    echo "{$block}_vds_margin_v_$tag = $&margin"
  end

  * buffer margins
  let margin = 10
  foreach dev xmcgp xmcgn xmfp xmfn
    let vds_excess = abs(@m.xdut.xbuf.{$dev}.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xbuf.{$dev}.msky130_fd_pr__nfet_01v8_lvt[vdsat])
    if vds_excess < margin
      let margin = vds_excess
    end
  end
  foreach dev xmfsp xmfsn
    let vds_excess = abs(@m.xdut.xbuf.{$dev}.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xbuf.{$dev}.msky130_fd_pr__nfet_01v8[vdsat])
    if vds_excess < margin
      let margin = vds_excess
    end
  end
  echo "buf_vds_margin_v_$tag = $&margin"

  * bias margins
  let margin = 10
  foreach dev xmls xmr xmf xmtd xmtf
    let vds_excess = abs(@m.xdut.xbias.{$dev}.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xbias.{$dev}.msky130_fd_pr__nfet_01v8_lvt[vdsat])
    if vds_excess < margin
      let margin = vds_excess
    end
  end
  foreach dev xmin xmn1 xmn2 xmsk
    let vds_excess = abs(@m.xdut.xbias.{$dev}.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xbias.{$dev}.msky130_fd_pr__nfet_01v8[vdsat])
    if vds_excess < margin
      let margin = vds_excess
    end
  end
  foreach dev xmp1 xmp2 xmp4 xmpr xmpt
    let vds_excess = abs(@m.xdut.xbias.{$dev}.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xbias.{$dev}.msky130_fd_pr__pfet_01v8_lvt[vdsat])
    if vds_excess < margin
      let margin = vds_excess
    end
  end
  echo "bias_vds_margin_v_$tag = $&margin"

  * levels against va, the worse side of each pair with its sign
  let va_level = v(xdut.va)
  echo "va_v_$tag = $&va_level"
  let body_step = v(xdut.vtb) - va_level
  echo "vtb_over_va_v_$tag = $&body_step"
  foreach block s1 b1 b2 b3
    let side_p = v(xdut.x{$block}.zp) - va_level
    let side_n = v(xdut.x{$block}.zn) - va_level
    let offset = (abs(side_p) ge abs(side_n)) * side_p + (abs(side_p) lt abs(side_n)) * side_n
    echo "{$block}_z_offset_v_$tag = $&offset"
  end
  foreach block b1 b2 b3
    let side_p = v(xdut.x{$block}.ap) - va_level
    let side_n = v(xdut.x{$block}.an) - va_level
    let offset = (abs(side_p) ge abs(side_n)) * side_p + (abs(side_p) lt abs(side_n)) * side_n
    echo "{$block}_a_offset_v_$tag = $&offset"
  end

  * X of every block, the nets between blocks past the V-I converter
  let side_p = v(xdut.xvi.xp) - va_level
  let side_n = v(xdut.xvi.xn) - va_level
  let offset = (abs(side_p) ge abs(side_n)) * side_p + (abs(side_p) lt abs(side_n)) * side_n
  echo "vi_x_offset_v_$tag = $&offset"
  set blocks = ( vi s1 b1 b2 b3 buf )
  let position = 1
  foreach net i1 i2 i3 i4 i5
    let position = position + 1
    let side_p = v(xdut.{$net}p) - va_level
    let side_n = v(xdut.{$net}n) - va_level
    let offset = (abs(side_p) ge abs(side_n)) * side_p + (abs(side_p) lt abs(side_n)) * side_n
    echo "$blocks[$&position]_x_offset_v_$tag = $&offset"
  end
  let out_cm = (v(outp) + v(outn)) / 2
  echo "out_cm_v_$tag = $&out_cm"
  destroy $curplot
end
.endc
.end
