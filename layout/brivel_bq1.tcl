# Brivel biquad B1 with its current amplifier

set cell brivel_bq1
set gds_out build/gds/$cell.gds

# Ports in the order of the schematic's port list
set ports {vdd vss ip in op on vc vbn vbnc vbp vbpc va vtb range0 range1 range2}

# p and n names swap under the mirror; other nets keep theirs
proc mirror_net {n} {
    if {[regexp {^(.*)p$} $n -> base] && [lsearch {ip op zp ap cdp o1p o2p nip ndp nsip nsop skp} $n] >= 0} {
        return ${base}n
    }
    if {[regexp {^(.*)n$} $n -> base] && [lsearch {in on zn an cdn o1n o2n nin ndn nsin nson skn} $n] >= 0} {
        return ${base}p
    }
    return $n
}

# Drawing primitives, in microns on the 5 nm grid

proc grid {v} { return [expr {round($v * 200.0)}] }
proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    box values [grid $x1] [grid $y1] [grid $x2] [grid $y2]
    paint $layer
}
# a wire of width w along x at y, or along y at x
# (the centre line snaps to 10 nm like the vias below)
proc snap10 {v} { return [expr {round($v * 100.0) / 100.0}] }
proc hwire {layer y x1 x2 w} { set y [snap10 $y]; rect $layer $x1 [expr {$y - $w/2.0}] $x2 [expr {$y + $w/2.0}] }
proc vwire {layer x y1 y2 w} { set x [snap10 $x]; rect $layer [expr {$x - $w/2.0}] $y1 [expr {$x + $w/2.0}] $y2 }
# a square about a centre snapped to 10 nm, so that vias keep their exact size
proc sq {layer x y h} {
    set x [expr {round($x * 100.0) / 100.0}]
    set y [expr {round($y * 100.0) / 100.0}]
    rect $layer [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}]
}

# Metal painted over a via in Magic replaces it, so the cuts wait in a list and are
# painted last, by flush_vias, in each cell
set pending_vias {}
proc via1 {x y} { global pending_vias; sq metal1 $x $y 0.16; sq metal2 $x $y 0.16; lappend pending_vias [list via1 $x $y 0.13] }
proc via2 {x y} { global pending_vias; sq metal2 $x $y 0.2; sq metal3 $x $y 0.25; lappend pending_vias [list via2 $x $y 0.14] }
proc via3 {x y} { global pending_vias; sq metal3 $x $y 0.25; sq metal4 $x $y 0.25; lappend pending_vias [list via3 $x $y 0.16] }
proc flush_vias {} {
    global pending_vias
    foreach v $pending_vias { sq {*}$v }
    set pending_vias {}
}
# Magic cannot stack two vias on one spot: a stack from metal1 at y down to metal4 at
# y - 1.1 steps down 0.55 at each via
proc stack_dn {x y} {
    via1 $x $y
    vwire metal2 $x $y [expr {$y - 0.55}] 0.32
    via2 $x [expr {$y - 0.55}]
    vwire metal3 $x [expr {$y - 0.55}] [expr {$y - 1.1}] 0.5
    via3 $x [expr {$y - 1.1}]
}

# substrate or well tap strip along x, with contacts up to metal1
proc htap {kind y x1 x2} {
    if {$kind eq "p"} { set d psubdiff; set c psc } else { set d nsubdiff; set c nsc }
    rect $d $x1 [expr {$y-0.25}] $x2 [expr {$y+0.25}]
    rect $c [expr {$x1+0.12}] [expr {$y-0.085}] [expr {$x2-0.12}] [expr {$y+0.085}]
    rect locali $x1 [expr {$y-0.17}] $x2 [expr {$y+0.17}]
    rect mcon [expr {$x1+0.1}] [expr {$y-0.085}] [expr {$x2-0.1}] [expr {$y+0.085}]
    rect metal1 $x1 [expr {$y-0.15}] $x2 [expr {$y+0.15}]
}
proc vtap {kind x y1 y2} {
    if {$kind eq "p"} { set d psubdiff; set c psc } else { set d nsubdiff; set c nsc }
    rect $d [expr {$x-0.25}] $y1 [expr {$x+0.25}] $y2
    rect $c [expr {$x-0.085}] [expr {$y1+0.12}] [expr {$x+0.085}] [expr {$y2-0.12}]
    rect locali [expr {$x-0.17}] $y1 [expr {$x+0.17}] $y2
    rect mcon [expr {$x-0.085}] [expr {$y1+0.1}] [expr {$x+0.085}] [expr {$y2-0.1}]
    rect metal1 [expr {$x-0.15}] $y1 [expr {$x+0.15}] $y2
}

# Generator cells, made once for each set of parameters

array set made {}
proc devcell {dev args} {
    global made
    set key "$dev $args"
    if {![info exists made($key)]} {
        set made($key) [magic::gencell_makecell sky130::$dev {*}$args]
    }
    return $made($key)
}
proc place {cellname x y} {
    box values 0 0 0 0
    getcell $cellname child 0 0 parent [grid $x] [grid $y]
}

# A one-finger transistor unit, gate contact below the channel only.
# Returns its terminal geometry relative to its centre: the x of the left and right
# strips, the y of the channel's top and bottom, and the y of the gate pad's middle.
proc mos_geom {type w l} {
    if {[string match *pfet* $type]} { set off 0.18; set gp -0.14 } else { set off 0.155; set gp -0.12 }
    set sx [expr {$l/2.0 + 0.145}]
    return [list [expr {-$sx}] $sx [expr {$w/2.0 + $off}] [expr {-$w/2.0 + $off}] [expr {-$w/2.0 + $gp}]]
}
proc mos_unit {type w l x y} {
    place [devcell $type w $w l $l nf 1 m 1 guard 0 topc 0 botc 1] $x $y
    return [mos_geom $type $w $l]
}
proc res_cell {w l {nx 1}} {
    set tag [string map {. p} [format %.2f $w]]
    return [devcell sky130_fd_pr__res_high_po_$tag w $w l $l m 1 nx $nx guard 0]
}
# pitch of the generator's segments side by side
proc res_pitch {w} { return [expr {$w + 0.48}] }

# Terminals: each row collects stubs that reach the channel above (up) or below (down)

# a stub: net x y layer, where y is where it leaves its device
set stubs_up {}
set stubs_dn {}
proc stub_up {net x y {layer metal2}} { global row_up; lappend row_up [list $net $x $y $layer] }
proc stub_dn {net x y {layer metal4}} { global row_dn; lappend row_dn [list $net $x $y $layer] }

# Draw one transistor unit with its three nets; the left and right strips take nl and nr.
# Sources and drains rise on metal2 from a via inside the strip (left higher, right lower,
# so that the pads of a short channel keep apart); the gate falls through a via stack.
proc mos_terms {type w l x y nl nr ng} {
    lassign [mos_unit $type $w $l $x $y] xl xr top bot gy
    set yl [expr {$y + $top - 0.45}]
    set yr [expr {$y + $top - 0.95}]
    via1 [expr {$x + $xl}] $yl
    via1 [expr {$x + $xr}] $yr
    stub_up $nl [expr {$x + $xl}] $yl
    stub_up $nr [expr {$x + $xr}] $yr
    # gate: metal1 down from the pad, then via1, via2 and via3 to a metal4 stub
    set yg [expr {$y + $bot - 1.0}]
    vwire metal1 $x [expr {$y + $gy}] $yg 0.23
    stack_dn $x $yg
    stub_dn $ng $x [expr {$yg - 1.1}]
}

# Resistor unit, vertical; its top head rises to the channel above, its foot falls
proc res_terms {w l x y ntop nbot} {
    place [res_cell $w $l] $x $y
    set yt [expr {$y + $l/2.0 + 1.0}]
    set yb [expr {$y - $l/2.0 - 1.0}]
    if {$w < 0.5} {
        vwire metal1 $x [expr {$yt - 0.2}] [expr {$yt + 0.2}] 0.32
        vwire metal1 $x [expr {$yb - 0.2}] [expr {$yb + 0.2}] 0.32
    }
    via1 $x $yt
    stub_up $ntop $x $yt
    stack_dn $x $yb
    stub_dn $nbot $x [expr {$yb - 1.1}]
}

# Resistor of n equal segments in series, the first nearest the axis (side is -1 left of
# it, 1 right). The first segment's foot falls to nin; the links alternate top and foot,
# so the last segment's free head takes nout.
proc chain_terms {w l n x y side nin nout} {
    place [res_cell $w $l $n] $x $y
    set pitch [res_pitch $w]
    set yt [expr {$y + $l/2.0 + 1.0}]
    set yb [expr {$y - $l/2.0 - 1.0}]
    set x0 [expr {$x - $side * ($n - 1) * $pitch / 2.0}]
    # series links on metal1, no wider than the heads
    for {set k 0} {$k < $n - 1} {incr k} {
        set xa [expr {$x0 + $side * $k * $pitch}]
        set xb [expr {$xa + $side * $pitch}]
        set yk [expr {$k % 2 == 0 ? $yt : $yb}]
        rect metal1 [expr {min($xa, $xb) - 0.125}] [expr {$yk - 0.6}] [expr {max($xa, $xb) + 0.125}] [expr {$yk + 0.6}]
    }
    vwire metal1 $x0 [expr {$yb - 0.2}] [expr {$yb + 0.2}] 0.32
    stack_dn $x0 $yb
    stub_dn $nin $x0 [expr {$yb - 1.1}]
    set xe [expr {$x0 + $side * ($n - 1) * $pitch}]
    if {$n % 2} {
        vwire metal1 $xe [expr {$yt - 0.2}] [expr {$yt + 0.2}] 0.32
        via1 $xe $yt
        stub_up $nout $xe $yt
    } else {
        vwire metal1 $xe [expr {$yb - 0.2}] [expr {$yb + 0.2}] 0.32
        stack_dn $xe $yb
        stub_dn $nout $xe [expr {$yb - 1.1}]
    }
}

# Rows of transistors and resistors

# unit kinds: {mos TYPE W L NETL NETR NETG}, {res W L NETTOP NETBOT},
# {chain W L N NETIN NETOUT} or {tap}, a tie column that its row draws
proc unit_width {u} {
    switch [lindex $u 0] {
        mos { return [expr {[lindex $u 3] + 0.58}] }
        chain { return [expr {([lindex $u 3] - 1) * [res_pitch [lindex $u 1]] + [lindex $u 1] + 1.6}] }
        tap { return 0.5 }
    }
    return [expr {[lindex $u 1] + 1.6}]
}
proc unit_height {u} {
    switch [lindex $u 0] {
        mos { return [list [expr {[lindex $u 2]/2.0 + 0.5}] [expr {[lindex $u 2]/2.0 + 2.6}]] }
        tap { return {0 0} }
    }
    set l [lindex $u 2]
    return [list [expr {$l/2.0 + 2.2}] [expr {$l/2.0 + 3.6}]]
}
# half width of a row from the axis to its outer end
proc row_half {units gap} {
    global axis_gap
    set x [expr {$axis_gap/2.0}]
    foreach u $units { set x [expr {$x + [unit_width $u] + $gap}] }
    return [expr {$x - $gap}]
}

# Lay a row whose p half is listed from the outer end towards the axis; the n half is
# its mirror. gap is the space between units. Returns {left right top bottom}.
proc row_place {units y gap axisgap} {
    global row_taps
    # positions from the axis outwards
    set n [llength $units]
    set x [expr {-$axisgap/2.0}]
    set placed {}
    for {set i [expr {$n - 1}]} {$i >= 0} {incr i -1} {
        set u [lindex $units $i]
        set wu [unit_width $u]
        set xc [expr {$x - $wu/2.0}]
        lappend placed [list $u $xc]
        set x [expr {$x - $wu - $gap}]
    }
    set top 0; set bot 0
    foreach p $placed {
        lassign $p u xc
        lassign [unit_height $u] ht hb
        if {$ht > $top} { set top $ht }
        if {$hb > $bot} { set bot $hb }
        foreach side {-1 1} {
            set xu [expr {$side * $xc}]
            if {[lindex $u 0] eq "mos"} {
                lassign $u kind type w l nl nr ng
                if {$side < 0} {
                    mos_terms $type $w $l $xu $y $nl $nr $ng
                } else {
                    mos_terms $type $w $l $xu $y [mirror_net $nr] [mirror_net $nl] [mirror_net $ng]
                }
            } elseif {[lindex $u 0] eq "tap"} {
                lappend row_taps $xu
            } elseif {[lindex $u 0] eq "chain"} {
                lassign $u kind w l n na nb
                if {$side > 0} { set na [mirror_net $na]; set nb [mirror_net $nb] }
                chain_terms $w $l $n $xu $y $side $na $nb
            } else {
                lassign $u kind w l nt nb
                if {$side > 0} { set nt [mirror_net $nt]; set nb [mirror_net $nb] }
                res_terms $w $l $xu $y $nt $nb
            }
        }
    }
    set left [expr {$x + $gap}]
    return [list $left [expr {-$left}] [expr {$y + $top}] [expr {$y - $bot}]]
}

# n copies of a unit
proc rep {n args} { set l {}; for {set i 0} {$i < $n} {incr i} { lappend l {*}$args }; return $l }

# Capacitor arrays: two rows of nine units in common centroid, a ring of dummy units,
# each range switch in the column gap on the left of its unit

# MIM unit of side s, placed by its centre; its generator centres the bottom plate
proc mim_geom {s} {
    set h [expr {$s/2.0}]
    # capm left, capm right, plate half width, plate half height
    return [list [expr {-$h - 0.73}] [expr {$h - 0.73}] [expr {$h + 0.93}] [expr {$h + 0.2}]]
}

# Top row as drawn for the p side of the centroid: bank (p or n), group (b r0 r1 r2)
set cc_top {{p r2} {p r2} {p r1} {p b} {p r0} {n b} {n r1} {n r2} {n r2}}
set cc_bot {{n r2} {n r2} {n r1} {n b} {n r0} {p b} {p r1} {p r2} {p r2}}

proc cap_array {y0 s sb wsw topnet botnet} {
    # topnet, botnet: dicts from bank to the nets of the plates (botnet: X or vss)
    # s: side of the switched units and dummies, which sets the pitch; sb: the base units
    global cc_top cc_bot
    lassign [mim_geom $s] cl cr hw hh
    set gapx 8.6
    set gapy 5.0
    set pitchx [expr {2*$hw + $gapx}]
    set pitchy [expr {2*$hh + $gapy}]
    set cellname [devcell sky130_fd_pr__cap_mim_m3_1 w $s l $s nx 1 ny 1]
    set basecell [devcell sky130_fd_pr__cap_mim_m3_1 w $sb l $sb nx 1 ny 1]
    # 11 columns, 4 rows; active units at rows 1 and 2, columns 1 to 9
    set x0 [expr {-5 * $pitchx}]
    set swcell [devcell sky130_fd_pr__nfet_01v8 w $wsw l 0.15 nf 1 m 1 guard 0 topc 0 botc 1]
    lassign [mos_geom sky130_fd_pr__nfet_01v8 $wsw 0.15] sxl sxr stop sbot sgy
    for {set r 0} {$r < 4} {incr r} {
        set yc [expr {$y0 + ($r - 1.5) * $pitchy}]
        for {set c 0} {$c < 11} {incr c} {
            lassign [mim_geom $s] cl cr hw hh
            set xc [expr {$x0 + $c * $pitchx}]
            set active [expr {($r == 1 || $r == 2) && $c >= 1 && $c <= 9}]
            if {!$active} {
                place $cellname $xc $yc
                # dummy: top plate tied to its own bottom plate, plates of the ring joined
                rect metal4 [expr {$xc + $cr - 1.5}] [expr {$yc - 1.0}] [expr {$xc + $hw - 0.02}] [expr {$yc + 1.0}]
                if {($r == 0 || $r == 3) && $c < 10} {
                    rect metal3 [expr {$xc + $hw - 0.1}] [expr {$yc - $hh + 1.0}] [expr {$xc + $pitchx - $hw + 0.1}] [expr {$yc + $hh - 1.0}]
                }
                if {$r < 3 && ($c == 0 || $c == 10)} {
                    rect metal3 [expr {$xc - $hw + 1.0}] [expr {$yc + $hh - 0.1}] [expr {$xc + $hw - 1.0}] [expr {$yc + $pitchy - $hh + 0.1}]
                }
                continue
            }
            # active unit: r == 2 is the top row (stubs up), r == 1 the bottom row (down)
            if {$r == 2} {
                set dir 1; lassign [lindex $cc_top [expr {$c - 1}]] bank grp
            } else {
                set dir -1; lassign [lindex $cc_bot [expr {$c - 1}]] bank grp
            }
            # a base unit is centred on its site and wired by its own plate edges
            if {$grp eq "b"} {
                place $basecell $xc $yc
                lassign [mim_geom $sb] cl cr hw hh
            } else {
                place $cellname $xc $yc
            }
            set tnet [dict get $topnet $bank]
            set bnet [dict get $botnet $bank]
            # top plate: metal4 out past the plate's edge, down to a metal3 pad, then metal2
            set xt [expr {$xc + ($cl + $cr)/2.0}]
            set ye [expr {$yc + $dir * ($hh + 2.0)}]
            vwire metal4 $xt [expr {$yc + $dir * ($hh - 1.0)}] [expr {$ye + $dir * 0.3}] 1.0
            via3 $xt $ye
            sq metal3 $xt $ye 0.4
            set ye2 [expr {$ye + $dir * 0.6}]
            vwire metal3 $xt $ye $ye2 0.5
            via2 $xt $ye2
            cap_stub $dir $tnet $xt $ye2
            if {$grp eq "b"} {
                # fixed unit: bottom plate straight to its net
                set xb [expr {$xc + $hw - 0.3}]
                set yb [expr {$yc + $dir * ($hh - 0.4)}]
                via2 $xb $yb
                cap_stub $dir $bnet $xb $yb
                continue
            }
            # switched unit: four fingers in the gap on its left
            set gl [expr {$xc - $pitchx + $hw}]
            set rng [dict get {r0 range0 r1 range1 r2 range2} $grp]
            set xpt [expr {$gl + 1.2}]
            set xgl [expr {$gl + 2.2}]
            # substrate tie beside the switch
            vtap p $xpt [expr {$yc + $sbot - 0.8}] [expr {$yc + $stop + 0.3}]
            set ypt [expr {$dir > 0 ? $yc + $stop : $yc + $sbot - 0.5}]
            via1 $xpt $ypt
            cap_stub $dir vss $xpt $ypt
            set xd_first {}
            for {set f 0} {$f < 4} {incr f} {
                set xf [expr {$gl + 3.2 + 1.33 * $f}]
                place $swcell $xf $yc
                # left strip: source, to X or vss; right strip: drain, to the plate
                if {$dir > 0} {
                    set ys [expr {$yc + $stop - 0.45}]
                    set yd [expr {$yc + $sbot + 0.6}]
                } else {
                    set ys [expr {$yc + $sbot + 0.45}]
                    set yd [expr {$yc + $stop - 0.6}]
                }
                via1 [expr {$xf + $sxl}] $ys
                cap_stub $dir $bnet [expr {$xf + $sxl}] $ys
                via1 [expr {$xf + $sxr}] $yd
                via2 [expr {$xf + $sxr}] $yd
                if {$xd_first eq ""} { set xd_first [expr {$xf + $sxr}] }
            }
            # drains to the bottom plate on metal3
            hwire metal3 $yd $xd_first [expr {$xc - $hw + 0.5}] 0.5
            # gates: one metal1 bar along the pads, then metal2 to the channel
            set ygb [expr {$yc + $sgy}]
            hwire metal1 $ygb [expr {$xgl - 0.16}] [expr {$gl + 3.2 + 1.33 * 3 + 0.145}] 0.23
            via1 $xgl $ygb
            cap_stub $dir $rng $xgl $ygb
        }
    }
    # the dummy ring to vss, from the top and bottom rows' left corners
    lassign [mim_geom $s] cl cr hw hh
    foreach r {3 0} dir {1 -1} {
        set yc [expr {$y0 + ($r - 1.5) * $pitchy}]
        set xv [expr {$x0 + $hw - 0.3}]
        via2 $xv $yc
        cap_stub $dir vss $xv $yc
    }
    set w [expr {11 * $pitchx}]
    return [list [expr {$x0 - $hw}] [expr {$x0 - $hw + 11*$pitchx - $gapx}] \
                [expr {$y0 + 2*$pitchy}] [expr {$y0 - 2*$pitchy}]]
}
proc cap_stub {dir net x y} {
    if {$dir > 0} { stub_up $net $x $y metal2 } else { stub_dn $net $x $y metal2 }
}

# Rows are built as cells of their own at y = 0, then stacked in the top cell

# rows: list of {cellname up-stubs down-stubs left right top bottom}, bottom row first
set rows {}
proc row_build {name body} {
    global rows row_up row_dn
    set row_up {}
    set row_dn {}
    load $name -silent
    snap internal
    set ext [uplevel #0 $body]
    flush_vias
    lassign $ext left right top bot
    lappend rows [list $name $row_up $row_dn $left $right $top $bot]
}

# A row of transistors with a tap strip above it; kind n (substrate tie), p (in an
# n-well with its own tie) or iso (an isolated p-well with its tie on bulk). Dummies at
# both ends are tied to the row's bulk.
proc mos_row {kind units gap taphalf {bulk vss}} {
    global axis_gap row_taps
    set units [with_taps $units $gap]
    set wmax [max_finger $units]
    set row_taps {}
    lassign [row_place $units 0.0 $gap $axis_gap] left right top bot
    set yt [expr {$top + 0.6}]
    if {$taphalf < $right + 1.0} { set taphalf [expr {$right + 1.0}] }
    if {$kind eq "p"} {
        htap n $yt [expr {$left - 1.0}] [expr {$right + 1.0}]
        rect nwell [expr {$left - 1.5}] [expr {$bot - 0.3}] [expr {$right + 1.5}] [expr {$yt + 0.7}]
        set bulk vdd
        set taphalf [expr {$right + 1.0}]
        set tapkind n
    } else {
        htap p $yt [expr {-$taphalf}] $taphalf
        set tapkind p
    }
    # Stop each column's contacts short of the tie's, since contacts that run into each
    # other come out too close; the tap itself joins the tie.
    foreach xc $row_taps {
        vtap $tapkind $xc [expr {-$wmax/2.0}] [expr {$yt - 0.3}]
        if {$tapkind eq "p"} { set d psubdiff } else { set d nsubdiff }
        rect $d [expr {$xc - 0.25}] [expr {$yt - 0.5}] [expr {$xc + 0.25}] $yt
        rect locali [expr {$xc - 0.17}] [expr {$yt - 0.5}] [expr {$xc + 0.17}] $yt
        rect metal1 [expr {$xc - 0.15}] [expr {$yt - 0.5}] [expr {$xc + 0.15}] $yt
    }
    # the tie reaches the bulk net's track at both ends
    foreach xs {-1 1} {
        set xv [expr {$xs * ($taphalf - 0.4)}]
        via1 $xv $yt
        stub_up $bulk $xv $yt
    }
    if {$kind ne "iso"} {
        return [list [expr {-$taphalf}] $taphalf [expr {$yt + 0.5}] $bot]
    }
    # Deep n-well under the row, and an n-well ring on its edge, 1.25 inside and 0.75
    # outside, for the kit's 1.03 and 0.4
    set hx [expr {$taphalf + 0.6}]
    set hy0 $bot
    set hy1 [expr {$yt + 0.85}]
    rect dnwell [expr {-$hx - 1.25}] [expr {$hy0 - 1.25}] [expr {$hx + 1.25}] [expr {$hy1 + 1.25}]
    rect nwell [expr {-$hx - 2.0}] [expr {$hy0 - 2.0}] [expr {$hx + 2.0}] $hy0
    rect nwell [expr {-$hx - 2.0}] $hy1 [expr {$hx + 2.0}] [expr {$hy1 + 2.0}]
    rect nwell [expr {-$hx - 2.0}] $hy0 [expr {-$hx}] $hy1
    rect nwell $hx $hy0 [expr {$hx + 2.0}] $hy1
    # ring ties to vdd
    set rx [expr {$hx + 0.8}]
    htap n [expr {$hy0 - 0.8}] [expr {-$rx - 0.25}] [expr {$rx + 0.25}]
    htap n [expr {$hy1 + 0.8}] [expr {-$rx - 0.25}] [expr {$rx + 0.25}]
    vtap n [expr {-$rx}] [expr {$hy0 - 1.05}] [expr {$hy1 + 1.05}]
    vtap n $rx [expr {$hy0 - 1.05}] [expr {$hy1 + 1.05}]
    foreach xs {-1 1} {
        via1 [expr {$xs * $rx}] [expr {$hy1 + 0.8}]
        stub_up vdd [expr {$xs * $rx}] [expr {$hy1 + 0.8}]
    }
    return [list [expr {-$hx - 2.5}] [expr {$hx + 2.5}] [expr {$hy1 + 2.5}] [expr {$hy0 - 2.5}]]
}

proc max_finger {units} {
    set wmax 0.0
    foreach u $units { if {[lindex $u 0] eq "mos" && [lindex $u 2] > $wmax} { set wmax [lindex $u 2] } }
    return $wmax
}
# tie columns once the tie above cannot reach the foot of the tallest channel
proc with_taps {units gap} {
    global lu_reach
    if {[max_finger $units] + 0.95 > $lu_reach} { return [tap_columns $units $gap] }
    return $units
}

# Insert tie columns into a row listed from the outer end towards the axis: one at the
# axis end, then one wherever the units since the last would pass twice the reach, and
# one at the outer end if the last units lie beyond the reach
proc tap_columns {units gap} {
    global lu_reach
    set out [list {tap}]
    set d 0.0
    foreach u [lreverse $units] {
        set wu [expr {[unit_width $u] + $gap}]
        if {$d + $wu > 2 * $lu_reach} { lappend out {tap}; set d 0.0 }
        lappend out $u
        set d [expr {$d + $wu}]
    }
    if {$d > $lu_reach} { lappend out {tap} }
    return [lreverse $out]
}

# Device types

set N sky130_fd_pr__nfet_01v8
set NL sky130_fd_pr__nfet_01v8_lvt
set PL sky130_fd_pr__pfet_01v8_lvt

# Sizes

proc fail {message} {
    puts stderr "brivel_bq1: $message"
    exit 1
}

# The section's own sizes come from its schematic, circuits/brivel_bq1.spice: the
# amplifier's output width wo, the unit sides c1 and c2, the base units' sides c1b and c2b
# and the switch widths w1 and w2 (each switch is four fingers).
set fh [open circuits/brivel_bq1.spice]
set sch [read $fh]
close $fh
if {![regexp {brivel_amp wo=([0-9.]+)} $sch -> wo] ||
    ![regexp {brivel_sk c1=([0-9.]+) c2=([0-9.]+) w1=([0-9.]+) w2=([0-9.]+)} $sch -> c1 c2 w1 w2]} {
    fail "the sizes of circuits/brivel_bq1.spice cannot be read"
}
# base units: their own sides when the schematic gives them, else those of the others
if {![regexp {brivel_sk [^\n]* c1b=([0-9.]+)} $sch -> c1b]} { set c1b $c1 }
if {![regexp {brivel_sk [^\n]* c2b=([0-9.]+)} $sch -> c2b]} { set c2b $c2 }
proc finger {w} { return [expr {round($w / 4.0 * 200) / 200.0}] }

# Every device of the amplifier and of the network takes its sizes from its own line in
# circuits/brivel_amp.spice or circuits/brivel_sk.spice, with B1's wo put in
array set netlist {}
foreach block {amp sk} {
    set fh [open circuits/brivel_$block.spice]
    set netlist($block) [string map {"\n+" " "} [read $fh]]
    close $fh
}
proc size {block inst key} {
    global netlist wo
    if {![regexp -line "^$inst\[ \t\].*" $netlist($block) line] ||
        ![regexp "\[ \t\]$key=(\\{\[^\}\]*\\}|\[^ \t\]+)" $line -> v]} {
        fail "circuits/brivel_$block.spice gives no $key for $inst"
    }
    regsub -all {\mwo\M} [string trim $v "{}"] $wo v
    if {[catch {expr "double($v)"} x]} {
        fail "circuits/brivel_$block.spice gives $key=$v for $inst, which is no number"
    }
    return $x
}
# w, l and nf of a transistor, or w and l of a resistor, and the same of the others that
# the layout draws alike
proc sizes {block keys inst args} {
    set s {}
    foreach k $keys { lappend s [size $block $inst $k] }
    foreach other $args {
        set o {}
        foreach k $keys { lappend o [size $block $other $k] }
        if {$o ne $s} { fail "circuits/brivel_$block.spice sizes $other unlike $inst, which the layout draws alike" }
    }
    return $s
}
proc mos_sizes {block args} {
    lassign [sizes $block {w l nf} {*}$args] w l nf
    set nf [expr {int($nf)}]
    return [list [snap5 [expr {$w / $nf}]] [snap5 $l] $nf]
}
proc res_sizes {block args} {
    lassign [sizes $block {w l} {*}$args] w l
    return [list $w [snap5 $l]]
}
proc snap5 {v} { return [expr {round($v * 200) / 200.0}] }

# finger widths, lengths and finger counts
lassign [mos_sizes amp XMcgp XMcgn] w_cg l_cg nf_cg
lassign [mos_sizes amp XMskp XMskn] w_sk l_sk nf_sk
lassign [mos_sizes amp XMnip XMnin XMnop XMnon] w_nm l_nm nf_nm
lassign [mos_sizes amp XMnkp XMnkn] w_nk l_nk nf_nk
lassign [mos_sizes amp XMpdp XMpdn] w_pd l_pd nf_pd
lassign [mos_sizes amp XMo1p XMo2p XMo1n XMo2n] w_o l_o nf_o
lassign [mos_sizes amp XMc1p XMc2p XMc1n XMc2n] w_c l_c nf_c
lassign [mos_sizes sk XR2p XR2n XR1p XR1n] w_tri l_tri nf_tri
lassign [res_sizes amp XRskp XRskn] w_rs l_rs
lassign [res_sizes amp XRnip XRnin XRnop XRnon] w_rn l_rn
lassign [res_sizes sk XRzp XRzn] w_rz l_rz

# the finger patterns below hold only for these counts
if {$nf_tri != 2} { fail "the triode row draws one finger of each device in each half, so nf must be 2" }
if {$nf_c % 2} { fail "the PMOS cascodes are drawn in groups of two fingers, so nf must be even" }
if {$nf_pd < $nf_o || $nf_pd > 2 * $nf_o} {
    fail "the PMOS row draws one or two diode fingers beside each output finger"
}

# Z paths: the fewest series segments of at most 19 um
set n_z [expr {int(ceil($l_rz / 19.0))}]
set l_zseg [snap5 [expr {$l_rz / $n_z}]]

# The high-impedance nodes Z and A run on metal5 trunks near the axis, over the
# capacitor arrays, so that their tracks reach no further than their own devices.
# The rows keep this gap free at the axis for the trunks' vias.
set axis_gap 13.0
array set centre_x {ap -4.8 zp -1.6 zn 1.6 an 4.8}
# latch-up: each channel within 13 um of a tie, inside the kit's 15 um
set lu_reach 13.0

# Units of the rows, each listed from the outer end towards the axis

# Triode devices R1 and R2 of both halves interleaved under one vc line, dummies at the ends
set tri_d [list mos $NL $w_tri $l_tri vtb vtb vtb]
set tri_units [list $tri_d \
    [list mos $NL $w_tri $l_tri ap op vc] [list mos $NL $w_tri $l_tri an on vc] \
    [list mos $NL $w_tri $l_tri zp ap vc] [list mos $NL $w_tri $l_tri zn an vc]]

# Resistors: mirror degeneration, input sink degeneration, and the Z path nearest the axis
set res_units [list [list res $w_rn $l_rn nsop vss] [list res $w_rn $l_rn nsip vss] \
    [list res $w_rs $l_rs skp vss] [list chain $w_rz $l_zseg $n_z zp va]]

# Input sinks
set sk_d [list mos $N $w_sk $l_sk vss vss vss]
set sk [list mos $N $w_sk $l_sk skp ip vbn]
set sink_units [concat [list $sk_d] [rep $nf_sk $sk]]

# NMOS mirrors, input and output fingers interdigitated
set nm_d [list mos $N $w_nm $l_nm vss vss vss]
set nmi [list mos $N $w_nm $l_nm nsip ndp nip]
set nmo [list mos $N $w_nm $l_nm nsop zp nip]
set mirror_units [concat [list $nm_d] [rep $nf_nm $nmi $nmo]]

# Common-gate inputs and the mirrors' low-voltage cascodes, gates at vbnc
set cg_d [list mos $NL $w_cg $l_cg vss vss vss]
set cg [list mos $NL $w_cg $l_cg ip cdp vbnc]
set nk [list mos $NL $w_nk $l_nk ndp nip vbnc]
set cgate_units [concat [list $cg_d] [rep $nf_cg $cg] [rep $nf_nk $nk]]

# PMOS cascodes, the two outputs interdigitated
set pc_d [list mos $PL $w_c $l_c vdd vdd vdd]
set pc1 [list mos $PL $w_c $l_c o1p nip vbpc]
set pc2 [list mos $PL $w_c $l_c o2p zn vbpc]
set pcasc_units [concat [list $pc_d] [rep [expr {$nf_c / 2}] $pc1 $pc2 $pc2 $pc1]]

# PMOS diodes and outputs interdigitated in one row, one or two diode fingers after each
# output finger
set pd_d [list mos $PL $w_o $l_o vdd vdd vdd]
set pd [list mos $PL $w_pd $l_pd vdd cdp cdp]
set po1 [list mos $PL $w_o $l_o vdd o1p cdp]
set po2 [list mos $PL $w_o $l_o vdd o2p cdp]
set pmos_units [concat [list $pd_d] [rep [expr {$nf_pd - $nf_o}] $po1 $pd $po2 $pd] \
    [rep [expr {2 * $nf_o - $nf_pd}] $po1 $pd $po2]]

# half width of the amplifier rows, for the substrate ties that reach the guard ring
set amp_half [row_half $res_units 1.5]
foreach units [list $sink_units $mirror_units $cgate_units $pcasc_units $pmos_units] {
    set amp_half [expr {max($amp_half, [row_half [with_taps $units 0.7] 0.7])}]
}
set amp_half [expr {ceil($amp_half + 4.0)}]

# The rows, bottom first

# C2 array: bottom plates of the fixed units and the switches at vss
row_build bq1_c2 { cap_array 0 $c2 $c2b [finger $w2] {p zp n zn} {p vss n vss} }
# C1 array: bottom plates at X
row_build bq1_c1 { cap_array 0 $c1 $c1b [finger $w1] {p ap n an} {p ip n in} }
# triode devices in an isolated p-well on vtb
row_build bq1_triode { mos_row iso $tri_units 0.7 0 vtb }
row_build bq1_res {
    lassign [row_place $res_units 0.0 1.5 $axis_gap] left right top bot
    list [expr {-$amp_half - 1.9}] [expr {$amp_half + 1.4}] $top $bot
}
row_build bq1_sink { mos_row n $sink_units 0.7 [expr {$amp_half + 1.4}] }
row_build bq1_mirror { mos_row n $mirror_units 0.7 [expr {$amp_half + 1.4}] }
row_build bq1_cgate { mos_row n $cgate_units 0.7 [expr {$amp_half + 1.4}] }
row_build bq1_pcasc { mos_row p $pcasc_units 0.7 0 }
row_build bq1_pmos { mos_row p $pmos_units 0.7 0 }

# rows of the amplifier, inside the guard ring
set amp_rows {bq1_res bq1_sink bq1_mirror bq1_cgate bq1_pcasc bq1_pmos}

# Channels: one below each row and one above the last. A channel holds the drains and
# sources of the row below and the gates of the row above on shared metal3 tracks,
# except between two capacitor arrays, whose stubs are both metal2: there each row has
# a group of tracks of its own.

set nrows [llength $rows]
# groups: list of {channel index, stubs, side} with side lo (from below) or hi (from above)
set groups {}
for {set k 0} {$k <= $nrows} {incr k} {
    set lo {}
    set hi {}
    if {$k > 0} { set lo [lindex $rows [expr {$k-1}] 1] }
    if {$k < $nrows} { set hi [lindex $rows $k 2] }
    set split 0
    foreach s $hi { if {[lindex $s 3] eq "metal2"} { set split 1 } }
    if {$split && [llength $lo] > 0} {
        lappend groups [list $k lo $lo] [list $k hi $hi]
    } else {
        set both [concat $lo $hi]
        if {[llength $both]} { lappend groups [list $k both $both] }
    }
}

# nets of each group; nets in two groups or more, and every port, get trunks
array set ngroups {}
array set hasl {}
array set hasr {}
foreach g $groups {
    set seen {}
    foreach s [lindex $g 2] {
        set n [lindex $s 0]
        if {[lsearch $seen $n] < 0} { lappend seen $n; incr ngroups($n) }
        if {[lindex $s 1] < 0} { set hasl($n) 1 } else { set hasr($n) 1 }
    }
}
set trunk_nets {}
foreach p $ports { if {[lsearch $trunk_nets $p] < 0} { lappend trunk_nets $p } }
foreach n [lsort [array names ngroups]] {
    if {[info exists centre_x($n)]} continue
    if {$ngroups($n) > 1 && [lsearch $trunk_nets $n] < 0} { lappend trunk_nets $n }
}
# each net and its mirror take adjacent slots; a net's right trunk mirrors its mirror's left
set ordered {}
foreach n $trunk_nets {
    if {[lsearch $ordered $n] < 0} { lappend ordered $n }
    set m [mirror_net $n]
    if {[lsearch $trunk_nets $m] >= 0 && [lsearch $ordered $m] < 0} { lappend ordered $m }
}
set xouter 0.0
foreach r $rows {
    set a [expr {max(abs([lindex $r 3]), abs([lindex $r 4]))}]
    if {$a > $xouter} { set xouter $a }
}
set xouter [expr {$xouter + 3.0}]
array set xl {}
set i 0
foreach n $ordered { set xl($n) [expr {-($xouter + $i * 1.0)}]; incr i }
set xfar [expr {$xouter + $i * 1.0}]
proc trunk_x {n side} {
    global xl
    if {$side eq "l"} { return $xl($n) }
    return [expr {-$xl([mirror_net $n])}]
}
proc has_side {n side} {
    global hasl hasr
    if {$side eq "l"} { return [info exists hasl($n)] }
    return [info exists hasr($n)]
}

# pack the tracks of each group: a net's track spans its stubs and its trunks
array set gslots {}
array set gslot_of {}
set gi 0
foreach g $groups {
    set ivs {}
    array unset xlo
    array unset xhi
    set nets {}
    foreach s [lindex $g 2] {
        set n [lindex $s 0]
        if {[lsearch $nets $n] < 0} { lappend nets $n; set xlo($n) 1e9; set xhi($n) -1e9 }
        set x [lindex $s 1]
        if {$x < $xlo($n)} { set xlo($n) $x }
        if {$x > $xhi($n)} { set xhi($n) $x }
    }
    # order: trunk order, then the rest by name, each followed by its mirror
    set order {}
    foreach n $ordered { if {[lsearch $nets $n] >= 0} { lappend order $n } }
    foreach n [lsort $nets] { if {[lsearch $order $n] < 0} { lappend order $n } }
    set slots {}
    foreach n $order {
        if {[lsearch $ordered $n] >= 0} {
            if {[has_side $n l]} { set xlo($n) [trunk_x $n l] }
            if {[has_side $n r]} { set xhi($n) [trunk_x $n r] }
        }
        if {[info exists centre_x($n)]} {
            set xlo($n) [expr {min($xlo($n), $centre_x($n))}]
            set xhi($n) [expr {max($xhi($n), $centre_x($n))}]
        }
        set a [expr {$xlo($n) - 1.0}]
        set b [expr {$xhi($n) + 1.0}]
        set placed -1
        for {set t 0} {$t < [llength $slots]} {incr t} {
            set ok 1
            foreach iv [lindex $slots $t] {
                if {!($b < [lindex $iv 0] || $a > [lindex $iv 1])} { set ok 0; break }
            }
            if {$ok} { set placed $t; break }
        }
        if {$placed < 0} { lappend slots {}; set placed [expr {[llength $slots] - 1}] }
        lset slots $placed [concat [lindex $slots $placed] [list [list $a $b]]]
        set gslot_of($gi,$n) $placed
        set span($gi,$n) [list $xlo($n) $xhi($n)]
    }
    set gslots($gi) [llength $slots]
    incr gi
}

# vertical stacking: channel heights from their track counts
set pitch_t 1.0
array set chan_h {}
for {set k 0} {$k <= $nrows} {incr k} { set chan_h($k) 3.0 }
set gi 0
foreach g $groups {
    set k [lindex $g 0]
    set chan_h($k) [expr {$chan_h($k) + $gslots($gi) * $pitch_t + 1.0}]
    incr gi
}
set y [expr {$chan_h(0)}]
array set row_y {}
for {set k 0} {$k < $nrows} {incr k} {
    set r [lindex $rows $k]
    set y [expr {$y - [lindex $r 6]}]
    set row_y($k) $y
    set y [expr {$y + [lindex $r 5] + $chan_h([expr {$k+1}])}]
}
# channel k runs from the top of row k-1 to the bottom of row k
proc chan_bounds {k} {
    global rows row_y nrows chan_h
    if {$k < $nrows} {
        set top [expr {$row_y($k) + [lindex $rows $k 6]}]
    } else {
        set r [lindex $rows end]
        set top [expr {$row_y([expr {$nrows-1}]) + [lindex $r 5] + $chan_h($nrows)}]
    }
    return [list [expr {$top - $chan_h($k)}] $top]
}

# The top cell

load $cell -silent
snap internal
for {set k 0} {$k < $nrows} {incr k} {
    place [lindex $rows $k 0] 0 $row_y($k)
}

# track y of each group's slots: lo groups fill from the bottom, hi and both groups from
# the top of the lo group
array set track_y {}
array set trunk_span {}
set gi 0
array set chan_fill {}
foreach g $groups {
    lassign $g k side stubs
    lassign [chan_bounds $k] cb ct
    if {![info exists chan_fill($k)]} { set chan_fill($k) [expr {$cb + 1.5}] }
    set base [expr {$chan_fill($k) + 0.5}]
    set chan_fill($k) [expr {$base + $gslots($gi) * $pitch_t + 0.5}]
    # stubs, each from its device to its track
    set shift 0.0
    if {$k > 0 && ($side eq "lo" || $side eq "both")} { set ylo $row_y([expr {$k-1}]) }
    if {$k < $nrows} { set yhi $row_y($k) }
    array unset padx
    foreach s $stubs {
        lassign $s n x ys layer
        set ty [expr {$base + $gslot_of($gi,$n) * $pitch_t}]
        set track_y($gi,$n) $ty
        # a stub from below is an up stub of row k-1; from above a down stub of row k
        set from_below [expr {[lsearch -exact [lindex $rows [expr {max($k-1,0)}] 1] $s] >= 0 && $k > 0}]
        if {$from_below} {
            set y0 [expr {$ys + $row_y([expr {$k-1}])}]
        } else {
            set y0 [expr {$ys + $row_y($k)}]
        }
        if {$layer eq "metal2"} {
            vwire metal2 $x $y0 $ty 0.14
            via2 $x $ty
        } else {
            vwire metal4 $x $y0 $ty 0.3
            via3 $x $ty
        }
        lappend padx($n,$layer) $x
    }
    # pads of one net on one track that stand close are joined
    foreach key [array names padx] {
        lassign [split $key ,] n layer
        set xs [lsort -real $padx($key)]
        set ty $track_y($gi,$n)
        for {set j 1} {$j < [llength $xs]} {incr j} {
            set a [lindex $xs [expr {$j-1}]]
            set b [lindex $xs $j]
            if {$b - $a < 1.0 && $b > $a} {
                if {$layer eq "metal2"} { hwire metal2 $ty $a $b 0.4 } else { hwire metal4 $ty $a $b 0.5 }
            }
        }
    }
    # the tracks, and their vias to the trunks
    foreach key [array names span $gi,*] {
        set n [lindex [split $key ,] 1]
        lassign $span($key) a b
        set ty [expr {$base + $gslot_of($gi,$n) * $pitch_t}]
        hwire metal3 $ty [expr {$a - 0.25}] [expr {$b + 0.25}] 0.5
        if {[lsearch $ordered $n] >= 0} {
            foreach side {l r} {
                if {![has_side $n $side]} continue
                set tx [trunk_x $n $side]
                via2 $tx $ty
                lappend trunk_span($n,$side) $ty
            }
        }
        if {[info exists centre_x($n)]} {
            # metal3 track to metal4, then up 0.9 to the metal5 trunk
            set cx $centre_x($n)
            via3 $cx $ty
            rect metal4 [expr {$cx - 0.6}] [expr {$ty - 0.25}] [expr {$cx + 0.6}] [expr {$ty + 1.5}]
            lappend pending_vias [list via4 $cx [expr {$ty + 0.9}] 0.59]
            lappend centre_span($n) [expr {$ty + 0.9}]
        }
    }
    incr gi
}

# trunks on metal2, each from its lowest track to its highest
foreach key [array names trunk_span] {
    lassign [split $key ,] n side
    set ys [lsort -real $trunk_span($key)]
    vwire metal2 [trunk_x $n $side] [expr {[lindex $ys 0] - 0.3}] [expr {[lindex $ys end] + 0.3}] 0.3
}

foreach n [array names centre_span] {
    set ys [lsort -real $centre_span($n)]
    vwire metal5 $centre_x($n) [expr {[lindex $ys 0] - 0.8}] [expr {[lindex $ys end] + 0.8}] 1.6
}

# guard ring around the amplifier, joined to the substrate ties of its NMOS rows
set ka [lsearch -index 0 $rows [lindex $amp_rows 0]]
set kb [lsearch -index 0 $rows [lindex $amp_rows end]]
set gy0 [expr {[lindex [chan_bounds $ka] 0] + 0.5}]
set gy1 [expr {[lindex [chan_bounds [expr {$kb + 1}]] 1] - 0.5}]
set gx [expr {$amp_half + 2.0}]
htap p $gy0 [expr {-$gx - 0.25}] [expr {$gx + 0.25}]
htap p $gy1 [expr {-$gx - 0.25}] [expr {$gx + 0.25}]
vtap p [expr {-$gx}] [expr {$gy0 - 0.25}] [expr {$gy1 + 0.25}]
vtap p $gx [expr {$gy0 - 0.25}] [expr {$gy1 + 0.25}]

# ports: a label on each port's left trunk (or right), in the order of the port list;
# a port that no device uses gets a short piece of metal2 of its own
set pi 1
foreach p $ports {
    if {[info exists trunk_span($p,l)]} {
        set tx [trunk_x $p l]; set ty [lindex [lsort -real $trunk_span($p,l)] 0]
    } elseif {[info exists trunk_span($p,r)]} {
        set tx [trunk_x $p r]; set ty [lindex [lsort -real $trunk_span($p,r)] 0]
    } else {
        set tx [trunk_x $p l]; set ty [expr {[lindex [chan_bounds $nrows] 1] - 2.0}]
        vwire metal2 $tx [expr {$ty - 1.0}] [expr {$ty + 1.0}] 0.3
    }
    box values [grid [expr {$tx - 0.15}]] [grid [expr {$ty - 0.15}]] [grid [expr {$tx + 0.15}]] [grid [expr {$ty + 0.15}]]
    label $p FreeSans 0.1 0 0 0 c metal2
    port make $pi
    incr pi
}

flush_vias
select top cell
file mkdir build/gds
gds write $gds_out
puts "brivel_bq1: wrote $gds_out"
quit -noprompt
