# kit MOS geometry from the box that `device` returns (topc 1, guard 1): width nf (l + 0.29) + 1.67,
# strips 0.23 wide at pitch l + 0.29 from 0.835 in; ring 0.18 in, 0.17 wide, its met1 0.15..0.38 up;
# diffusion bottom 0.74 or 1.05 (botc 1) up, top 1.05 (nfet) or 1.1 (pfet) down; top pads 0.16 or
# 0.205 above it; rings 0.3 apart, bridged with tap to keep the implants and the n-well whole
array set ota_k {
    nfet,dtop 1.05 nfet,p0 0.16 pfet,dtop 1.1 pfet,p0 0.205
    ring 0.18 rm0 0.15 rm1 0.38 db0 0.74 db1 1.05
}
proc ota_wid {nf l} { return [expr {$nf * ($l + 0.29) + 1.67}] }

proc ota_f {v} { return [format %.3f [expr {round($v * 200.0) / 200.0}]] }

proc ota_r {layer x0 y0 x1 y1} {
    if {$x0 > $x1} { lassign [list $x1 $x0] x0 x1 }
    if {$y0 > $y1} { lassign [list $y1 $y0] y0 y1 }
    rect $layer [ota_f $x0] [ota_f $y0] [ota_f $x1] [ota_f $y1]
}

# Vias (sizes with the kit's enclosures): via1 0.32, via2 and via3 0.4 square, centred.
proc ota_v1 {x y} { ota_r via1 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}] }
proc ota_v2 {x y} { ota_r via2 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}] }
proc ota_v3 {x y} { ota_r via3 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}] }
# li to met1 on a strip whose met1 the kit did not draw (viadrn/viasrc 0): an mcon with its met1
# (0.23 wide) under the bar's via1 only, so that the strip carries no met1 beside its neighbours
proc ota_mc {x y} {
    ota_r mcon [expr {$x-0.085}] [expr {$y-0.085}] [expr {$x+0.085}] [expr {$y+0.085}]
    ota_r metal1 [expr {$x-0.115}] [expr {$y-0.2}] [expr {$x+0.115}] [expr {$y+0.2}]
}
# li gate pad to met1 (the kit drew no met1 on the pad: viagate 0): an mcon under the via1
proc ota_pc {x y} {
    ota_r mcon [expr {$x-0.085}] [expr {$y-0.085}] [expr {$x+0.085}] [expr {$y+0.085}]
}
# met1 to met3 at one point, with a met2 landing pad
proc ota_v13 {x y} {
    ota_r metal2 [expr {$x-0.25}] [expr {$y-0.25}] [expr {$x+0.25}] [expr {$y+0.25}]
    ota_v1 $x $y
    ota_v2 $x $y
}

# Place a kit MOS with its lower-left box corner at (x0, y0). kind nfet|pfet; pads top (botc 0,
# the sources free to reach the bottom ring) or both. Returns a dict of its geometry.
proc ota_mos {kind inst x0 y0 w l nf {pads top} args} {
    global ota_k
    set type [expr {$kind eq "nfet" ? "sky130_fd_pr__nfet_01v8" : "sky130_fd_pr__pfet_01v8"}]
    set botc [expr {$pads eq "both" ? 1 : 0}]
    set bb [device $type $inst [expr {$x0 + 0.265}] [expr {$y0 + 0.265}] \
                w $w l $l nf $nf botc $botc topc 1 viagb 100 guard 1 {*}$args]
    set dx [expr {$x0 - [lindex $bb 0]}]
    set dy [expr {$y0 - [lindex $bb 1]}]
    if {abs($dx) > 0.0001 || abs($dy) > 0.0001} {
        select cell $inst
        if {$dx > 0} { move e [ota_f $dx]um } elseif {$dx < 0} { move w [ota_f [expr {-$dx}]]um }
        if {$dy > 0} { move n [ota_f $dy]um } elseif {$dy < 0} { move s [ota_f [expr {-$dy}]]um }
        select clear
        set bb [list [expr {[lindex $bb 0]+$dx}] [expr {[lindex $bb 1]+$dy}] \
                    [expr {[lindex $bb 2]+$dx}] [expr {[lindex $bb 3]+$dy}]]
    }
    lassign $bb bx0 by0 bx1 by1
    set dtop [expr {$by1 - $ota_k($kind,dtop)}]
    set dbot [expr {$by0 + ($botc ? $ota_k(db1) : $ota_k(db0))}]
    return [dict create kind $kind inst $inst x0 $bx0 y0 $by0 x1 $bx1 y1 $by1 \
                cx [expr {($bx0 + $bx1) / 2.0}] w $w l $l nf $nf p [expr {$l + 0.29}] \
                dtop $dtop dbot $dbot]
}

proc ota_abut {d} { return [expr {[dict get $d x1] - 0.06}] }
# Bridge the 0.3 um between two rings with tap: sideways (A left of B) or A below B (x range given)
proc ota_bridge_x {a b} {
    set tap [expr {[dict get $a kind] eq "nfet" ? "psd" : "nsd"}]
    set y0 [expr {max([dict get $a y0], [dict get $b y0]) + 0.18}]
    set y1 [expr {min([dict get $a y1], [dict get $b y1]) - 0.18}]
    ota_r $tap [expr {[dict get $a x1] - 0.2}] $y0 [expr {[dict get $b x0] + 0.2}] $y1
}
proc ota_bridge_y {kind ya xa xb} {
    set tap [expr {$kind eq "nfet" ? "psd" : "nsd"}]
    ota_r $tap [expr {$xa + 0.18}] [expr {$ya - 0.2}] [expr {$xb - 0.18}] [expr {$ya + 0.26}]
}
# x of strip k (0..nf) and of finger j's gate pad
proc ota_sx {d k} { dict with d {}; return [expr {$cx + ($k - $nf / 2.0) * $p}] }
proc ota_gx {d j} { return [expr {[ota_sx $d $j] + [dict get $d p] / 2.0}] }
# y range of the top gate pads and of the bottom ring met1 (rail)
proc ota_pad {d} { global ota_k; set k [dict get $d kind]
    set p0 [expr {[dict get $d dtop] + $ota_k($k,p0)}]
    return [list $p0 [expr {$p0 + 0.23}]] }
proc ota_rail_y {d} { global ota_k
    return [list [expr {[dict get $d y0] + $ota_k(rm0)}] [expr {[dict get $d y0] + $ota_k(rm1)}]] }

# Strips k down to the bottom ring met1 (the rail: VSS in an NMOS row, VDD in a PMOS row).
proc ota_to_rail {d strips} {
    lassign [ota_rail_y $d] r0 r1
    foreach k $strips {
        set x [ota_sx $d $k]
        ota_r metal1 [expr {$x-0.115}] $r0 [expr {$x+0.115}] [expr {[dict get $d dbot] + 0.3}]
    }
}
# A met2 bar over the diffusion (y0..y1) from xa to xb, via1 on strips k
proc ota_bar {d y0 y1 xa xb strips} {
    ota_r metal2 $xa $y0 $xb $y1
    set yc [expr {($y0 + $y1) / 2.0}]
    foreach k $strips {
        if {[dict exists $d bare]} { ota_mc [ota_sx $d $k] $yc }
        ota_v1 [ota_sx $d $k] $yc
    }
}
# The bar over strips (xa, xb default to the first and last strip listed)
proc ota_sbar {d yrel strips} {
    set y0 [expr {[dict get $d dbot] + $yrel}]
    set xs [lmap k $strips {ota_sx $d $k}]
    set xa [expr {[tcl::mathfunc::min {*}$xs] - 0.2}]
    set xb [expr {[tcl::mathfunc::max {*}$xs] + 0.2}]
    ota_bar $d $y0 [expr {$y0 + 0.6}] $xa $xb $strips
}
# Gate bar (met1) over the top pads of every finger, from xa to xb (default: over the end strips,
# 0.16 above their ends, so that a diode strip joins it)
proc ota_gbar {d {xa ""} {xb ""}} {
    lassign [ota_pad $d] p0 p1
    if {$xa eq ""} { set xa [expr {[ota_sx $d 0] - 0.115}] }
    if {$xb eq ""} { set xb [expr {[ota_sx $d [dict get $d nf]] + 0.115}] }
    ota_r metal1 $xa $p0 $xb [expr {$p0 + 0.34}]
}
# Diode: strip k up to the gate bar
proc ota_diode {d k} {
    lassign [ota_pad $d] p0 p1
    set x [ota_sx $d $k]
    ota_r metal1 [expr {$x-0.115}] [expr {[dict get $d dtop] - 0.2}] [expr {$x+0.115}] [expr {$p0 + 0.1}]
}
# Gate bar up to a met2 track at y (met1 stub and via1 at x)
proc ota_gup {d x y} {
    lassign [ota_pad $d] p0 p1
    ota_r metal1 [expr {$x-0.13}] $p0 [expr {$x+0.13}] [expr {$y+0.16}]
    ota_v1 $x $y
}
proc ota_track {y xa xb} { ota_r metal2 $xa [expr {$y-0.2}] $xb [expr {$y+0.2}] }
proc ota_m3 {x ya yb} { ota_r metal3 [expr {$x-0.3}] $ya [expr {$x+0.3}] $yb }

proc draw_storc_ota {} {
    new_cell storc_ota
    # columns: IBIAS (met3 0 .. 0.8), VSS (1.3 .. 3.8), the rows (4.5 .. 104.87, centre line xc),
    # IBIAS again (103.2 .. 103.8, the right tail half), CMFB (104.2 .. 104.8), VDD (105.5 .. 108)
    set xc 54.685
    set xIB 0.4
    set xIB2 103.5          ;# second IBIAS column, for the right tail half
    set xVSS 2.55
    set xVDD 106.75
    set xCM 104.5
    # vertical nets (met3) about the centre line: side P left, side N right
    set xVCP [expr {$xc - 2.0}];  set xVBP [expr {$xc + 2.0}]
    set xINN [expr {$xc - 3.0}];  set xINP [expr {$xc + 3.0}]
    set xVCN [expr {$xc - 8.0}];  set xVSN [expr {$xc + 8.0}]
    set xF2  [expr {$xc - 14.0}]; set xF1  [expr {$xc + 14.0}]
    set xOP  [expr {$xc - 30.0}]; set xON  [expr {$xc + 30.0}]
    set xS2  [expr {$xc - 40.0}]; set xS1  [expr {$xc + 40.0}]

    # ROW F: SINKS AND BIAS REPLICAS (NMOS)
    set yF 1.5
    # centre group MB8 | MB3 MB0 MB1 | MB6 | MA2, rings bridged, centred on the line
    set wc [expr {[ota_wid 1 3] + [ota_wid 5 1] + [ota_wid 1 1] + [ota_wid 1 4] - 3 * 0.06}]
    # MB8: VSN diode, 4.5/3
    set mb8 [ota_mos nfet xmb8 [expr {$xc - $wc / 2.0}] $yF 4.5 3 1]
    # MB3 (VCP, finger 0), MB0 (IBIAS diode, fingers 1-2), MB1 (VBP, fingers 3-4): 6/1 fingers on
    # one IBIAS gate bar; odd strips VSS
    set mbi [ota_mos nfet xmbi [ota_abut $mb8] $yF 6 1 5]
    # MB6: VCN diode over YN, 5/1; MA2: YN from VSS, gate VCN, 2/4
    set mb6 [ota_mos nfet xmb6 [ota_abut $mbi] $yF 5 1 1]
    set ma2 [ota_mos nfet xma2 [ota_abut $mb6] $yF 2 4 1]
    ota_bridge_x $mb8 $mbi; ota_bridge_x $mbi $mb6; ota_bridge_x $mb6 $ma2
    # sinks, mirrored: MN6 (S2, 8 x 4.5/3) and MN8 (S2, gate CMFB, 4 x 6/1) left; MN5, MN7 right
    set gap 1.2
    set mn6 [ota_mos nfet xmn6 [expr {$xc - $wc / 2.0 - $gap - [ota_wid 8 3]}] $yF 4.5 3 8]
    set mn8 [ota_mos nfet xmn8 [expr {[dict get $mn6 x0] + 0.06 - [ota_wid 4 1]}] $yF 6 1 4]
    set mn5 [ota_mos nfet xmn5 [expr {$xc + $wc / 2.0 + $gap}] $yF 4.5 3 8]
    set mn7 [ota_mos nfet xmn7 [ota_abut $mn5] $yF 6 1 4]
    ota_bridge_x $mn8 $mn6; ota_bridge_x $mn5 $mn7
    # sources to the VSS rail
    foreach d [list $mn6 $mn5] { ota_to_rail $d {0 2 4 6 8} }
    foreach d [list $mn8 $mn7] { ota_to_rail $d {0 2 4} }
    ota_to_rail $mb8 {1}
    ota_to_rail $mbi {1 3 5}
    ota_to_rail $ma2 {1}
    lassign [ota_rail_y $mn8] r0 r1
    ota_r metal1 [expr {$xVSS - 0.3}] $r0 [expr {[dict get $mn7 x1] - 0.3}] $r1
    ota_v13 $xVSS [expr {($r0 + $r1) / 2.0}]
    # S2 over MN8 and MN6, S1 over MN5 and MN7 (odd strips)
    set yS [expr {[dict get $mn6 dbot] + 1.0}]
    ota_bar $mn6 $yS [expr {$yS + 0.6}] [expr {[ota_sx $mn8 1] - 0.2}] [expr {[ota_sx $mn6 7] + 0.2}] {1 3 5 7}
    foreach k {1 3} { ota_v1 [ota_sx $mn8 $k] [expr {$yS + 0.3}] }
    ota_bar $mn5 $yS [expr {$yS + 0.6}] [expr {[ota_sx $mn5 1] - 0.2}] [expr {[ota_sx $mn7 3] + 0.2}] {1 3 5 7}
    foreach k {1 3} { ota_v1 [ota_sx $mn7 $k] [expr {$yS + 0.3}] }
    # bias group: VCP bar (strip 0) to the VCP column, VBP bar (strip 4) to the VBP column
    set yVCPF [expr {[dict get $mbi dbot] + 1.5}]
    ota_bar $mbi [expr {$yVCPF - 0.3}] [expr {$yVCPF + 0.3}] [expr {[ota_sx $mbi 0] - 0.2}] [expr {$xVCP + 0.3}] {0}
    ota_v2 $xVCP $yVCPF
    set yVBPF [expr {[dict get $mbi dbot] + 3.5}]
    ota_bar $mbi [expr {$yVBPF - 0.3}] [expr {$yVBPF + 0.3}] [expr {[ota_sx $mbi 4] - 0.2}] [expr {$xVBP + 0.3}] {4}
    ota_v2 $xVBP $yVBPF
    ota_diode $mbi 2
    ota_diode $mb8 0
    ota_diode $mb6 0
    # YN: MB6 strip 1, MA2 strip 0
    set yb [expr {[dict get $ma2 dbot] + 1.0}]
    ota_bar $ma2 [expr {$yb - 0.3}] [expr {$yb + 0.3}] [expr {[ota_sx $mb6 1] - 0.2}] [expr {[ota_sx $ma2 0] + 0.2}] {0}
    ota_v1 [ota_sx $mb6 1] $yb
    foreach d [list $mn6 $mn8 $mn5 $mn7 $mb8 $mbi $mb6 $ma2] { ota_gbar $d }
    # channel F/P0: met2 tracks IBIAS, VCN, VSN, CMFB
    set top [expr {[dict get $mn8 y1]}]
    set tIB [expr {$top + 0.6}]; set tVCN [expr {$tIB + 0.8}]
    set tVSN [expr {$tVCN + 0.8}]; set tCM [expr {$tVSN + 0.8}]
    ota_gup $mbi [ota_gx $mbi 1] $tIB
    ota_track $tIB [expr {$xIB - 0.3}] [expr {$xIB2 + 0.3}]
    ota_v2 $xIB $tIB
    ota_v2 $xIB2 $tIB
    ota_gup $mb6 [ota_gx $mb6 0] $tVCN
    ota_gup $ma2 [ota_gx $ma2 0] $tVCN
    ota_track $tVCN [expr {$xVCN - 0.3}] [expr {[ota_gx $ma2 0] + 0.2}]
    ota_v2 $xVCN $tVCN
    ota_gup $mn6 [ota_gx $mn6 7] $tVSN
    ota_gup $mn5 [ota_gx $mn5 0] $tVSN
    ota_gup $mb8 [ota_gx $mb8 0] $tVSN
    ota_track $tVSN [expr {[ota_gx $mn6 7] - 0.2}] [expr {[ota_gx $mn5 0] + 0.2}]
    ota_v2 $xVSN $tVSN
    ota_gup $mn8 [ota_gx $mn8 0] $tCM
    ota_gup $mn7 [ota_gx $mn7 3] $tCM
    ota_track $tCM [expr {[ota_gx $mn8 0] - 0.2}] [expr {$xCM + 0.3}]
    ota_v2 $xCM $tCM

    # ROWS P0..P3: PMOS SOURCES, 30 FINGERS OF 15/3 EACH
    # strips 0 and 30: the bias fingers' drains (P0, P1 MB2, the VBP diode; P2 MB7, VSN; P3 MB5,
    # VCN); odd strips VDD; even strips 2..28 pairs of fingers of MP1 (A, F1) and MP2 (B, F2),
    # A first in P0 and P3, B first in P1 and P2 (a common centroid)
    set odd {}; for {set k 1} {$k < 30} {incr k 2} { lappend odd $k }
    set y [expr {$tCM + 0.6}]
    set rows {}
    foreach i {0 1 2 3} first {A B B A} {
        set d [ota_mos pfet xmp_r$i 4.5 $y 15 3 30]
        if {$i > 0} { ota_bridge_y pfet $y 4.5 [dict get $d x1] }
        lappend rows $d
        set y [expr {[dict get $d y1] - 0.06}]
        ota_to_rail $d $odd
        lassign [ota_rail_y $d] r0 r1
        ota_r metal1 [expr {[dict get $d x0] + 0.3}] $r0 [expr {$xVDD + 0.3}] $r1
        ota_v13 $xVDD [expr {($r0 + $r1) / 2.0}]
        set sa {}; set sb {}
        for {set pp 0} {$pp < 14} {incr pp} {
            set k [expr {2 * $pp + 2}]
            if {($pp % 2 == 0) == ($first eq "A")} { lappend sa $k } else { lappend sb $k }
        }
        set xa [expr {[ota_sx $d 0] - 0.2}]
        set xb [expr {[ota_sx $d 30] + 0.2}]
        set y1 [expr {[dict get $d dbot] + 10.5}]
        set y2 [expr {[dict get $d dbot] + 6.5}]
        ota_bar $d [expr {$y1 - 0.3}] [expr {$y1 + 0.3}] $xa $xb $sa
        ota_bar $d [expr {$y2 - 0.3}] [expr {$y2 + 0.3}] $xa $xb $sb
        ota_v2 $xF1 $y1
        ota_v2 $xF2 $y2
        if {$i == 0} { set yF1low $y1; set yF2low $y2 }
        ota_gbar $d
        # gate bar to the VBP column
        set ygv [expr {[lindex [ota_pad $d] 0] + 0.17}]
        ota_v13 $xVBP $ygv
        set ygtop $ygv
        # the bias fingers
        set yx [expr {[dict get $d dbot] + 2.5}]
        switch $i {
            0 - 1 { ota_diode $d 0; ota_diode $d 30 }
            2 { ota_bar $d [expr {$yx - 0.3}] [expr {$yx + 0.3}] $xa $xb {0 30}; ota_v2 $xVSN $yx; set yVSNP $yx }
            3 { ota_bar $d [expr {$yx - 0.3}] [expr {$yx + 0.3}] $xa $xb {0 30}; ota_v2 $xVCN $yx; set yVCNP $yx }
        }
    }
    set p3 [lindex $rows 3]
    ota_m3 $xVSN [expr {$tVSN - 0.3}] [expr {$yVSNP + 0.3}]
    ota_m3 $xVBP [expr {$yVBPF - 0.3}] [expr {$ygtop + 0.3}]

    # ROW B: PMOS CASCODES MP4 | MA1 MB4 | MP3
    set yB [expr {[dict get $p3 y1] - 0.06}]
    set wm [expr {[ota_wid 2 4] + [ota_wid 3 0.5] - 0.06}]
    # MA1: YP from VDD, gate VCP, 2 x 7/4; MB4: VCP diode over YP, 3 x 5/0.5
    set ma1 [ota_mos pfet xma1 [expr {$xc - $wm / 2.0}] $yB 7 4 2]
    set mb4 [ota_mos pfet xmb4 [ota_abut $ma1] $yB 5 0.5 3]
    # MP4 (F2 -> OUTP) and MP3 (F1 -> OUTN): 30 x 10/0.5 each
    set mp4 [ota_mos pfet xmp4 [expr {[dict get $ma1 x0] + 0.06 - [ota_wid 30 0.5]}] $yB 10 0.5 30 top viasrc +10 viadrn -10]
    set mp3 [ota_mos pfet xmp3 [ota_abut $mb4] $yB 10 0.5 30 top viasrc +10 viadrn -10]
    ota_bridge_x $mp4 $ma1; ota_bridge_x $ma1 $mb4; ota_bridge_x $mb4 $mp3
    # NMOS cascodes MN4 (S2 -> OUTP) and MN3 (S1 -> OUTN), 10 x 10/1, 1.5 um off the n-wells
    set wn [ota_wid 10 1]
    set mn4 [ota_mos nfet xmn4 [expr {[dict get $mp4 x0] - 1.5 - $wn}] [expr {$yB + 1.56}] 10 1 10 top viasrc +10 viadrn -22]
    set mn3 [ota_mos nfet xmn3 [expr {[dict get $mp3 x1] + 1.5}] [expr {$yB + 1.56}] 10 1 10 top viasrc +10 viadrn -22]
    ota_bridge_y pfet $yB [dict get $mp4 x0] [dict get $mp3 x1]
    ota_to_rail $ma1 {1}
    lassign [ota_rail_y $mp4] r0 r1
    ota_r metal1 [expr {[dict get $mp4 x0] + 0.3}] $r0 [expr {$xVDD + 0.3}] $r1
    ota_v13 $xVDD [expr {($r0 + $r1) / 2.0}]
    set yVDDtop [expr {$r1 + 0.3}]
    # YP: MA1 strips 0 and 2, MB4 strips 1 and 3
    set yb [expr {[dict get $ma1 dbot] + 1.0}]
    ota_bar $ma1 [expr {$yb - 0.3}] [expr {$yb + 0.3}] [expr {[ota_sx $ma1 0] - 0.2}] [expr {[ota_sx $mb4 3] + 0.2}] {0 2}
    ota_v1 [ota_sx $mb4 1] $yb
    ota_v1 [ota_sx $mb4 3] $yb
    ota_diode $mb4 0
    ota_diode $mb4 2
    # cascodes: even strips OUT, odd strips F; the kit's met1 covers 10% of each strip (22% of
    # the NMOS drains), at the end where its bar runs: the F bars at the bottom, OUT at the top
    set evn {}; for {set k 0} {$k <= 30} {incr k 2} { lappend evn $k }
    set yOUTB [expr {[dict get $mp4 dbot] + 9.4}]
    set yFB [expr {[dict get $mp4 dbot] + 0.3}]
    foreach d [list $mp4 $mp3] { ota_sbar $d 0.3 $odd }
    # one OUT bar over the NMOS and the PMOS cascode of a side (their drains: even strips)
    ota_bar $mp4 [expr {$yOUTB - 0.3}] [expr {$yOUTB + 0.3}] [expr {[ota_sx $mn4 0] - 0.2}] [expr {[ota_sx $mp4 30] + 0.2}] $evn
    ota_bar $mp3 [expr {$yOUTB - 0.3}] [expr {$yOUTB + 0.3}] [expr {[ota_sx $mp3 0] - 0.2}] [expr {[ota_sx $mn3 10] + 0.2}] $evn
    foreach d [list $mn4 $mn3] {
        foreach k {0 2 4 6 8 10} { ota_v1 [ota_sx $d $k] $yOUTB }
        ota_sbar $d 0.3 {1 3 5 7 9}
        ota_gbar $d
    }
    set ySB [expr {[dict get $mn4 dbot] + 0.6}]
    foreach xs [list $xS2 $xS1] {
        ota_m3 $xs [expr {$yS}] [expr {$ySB + 0.3}]
        ota_v2 $xs [expr {$yS + 0.3}]
        ota_v2 $xs $ySB
    }
    # VCN track over the NMOS cascodes, fed by the VCN column
    set tVCNB [expr {[dict get $mn4 y1] + 0.5}]
    ota_gup $mn4 [ota_gx $mn4 5] $tVCNB
    ota_gup $mn3 [ota_gx $mn3 4] $tVCNB
    ota_track $tVCNB [expr {[ota_gx $mn4 5] - 0.2}] [expr {[ota_gx $mn3 4] + 0.2}]
    ota_v2 $xVCN $tVCNB
    ota_m3 $xVCN [expr {$tVCN - 0.3}] [expr {$tVCNB + 0.3}]
    foreach d [list $mp4 $ma1 $mb4 $mp3] { ota_gbar $d }
    # channel B/T: VCP track
    set tVCP [expr {[dict get $mp4 y1] + 0.8}]
    ota_gup $mp4 [ota_gx $mp4 15] $tVCP
    ota_gup $mp3 [ota_gx $mp3 14] $tVCP
    ota_gup $ma1 [ota_gx $ma1 0] $tVCP
    ota_gup $mb4 [ota_gx $mb4 1] $tVCP
    ota_track $tVCP [expr {[ota_gx $mp4 15] - 0.2}] [expr {[ota_gx $mp3 14] + 0.2}]
    ota_v2 $xVCP $tVCP
    ota_m3 $xVCP [expr {$yVCPF - 0.3}] [expr {$tVCP + 0.3}]

    # ROW T: TAIL HALVES, DUMMIES, INPUT PAIR (NMOS)
    set yT [expr {$tVCNB + 0.9}]
    set pr [ota_mos nfet xpair [expr {$xc - [ota_wid 36 1] / 2.0}] $yT 8 1 36 both viadrn 0 viasrc 0 viagate 0 \
                full_metal 0 viagb 0 viagl 100 viagr 100]
    dict set pr bare 1
    set dl [ota_mos nfet xduml [expr {[dict get $pr x0] + 0.06 - [ota_wid 1 1]}] $yT 8 1 1]
    set tl [ota_mos nfet xtaill [expr {[dict get $dl x0] + 0.06 - [ota_wid 12 1]}] $yT 8.5 1 12]
    set dr [ota_mos nfet xdumr [ota_abut $pr] $yT 8 1 1]
    set tr [ota_mos nfet xtailr [ota_abut $dr] $yT 8.5 1 12]
    ota_bridge_x $tl $dl; ota_bridge_x $dl $pr; ota_bridge_x $pr $dr; ota_bridge_x $dr $tr
    lassign [ota_rail_y $pr] r0 r1
    set yVSST [expr {($r0 + $r1) / 2.0}]
    # the rail leaves the pair's ring (li only, tied at its sides) and passes 0.45 um under the
    # pair's box, away from the INN bar; it joins the rings at the dummies
    set xdl [expr {[ota_sx $dl 1] + 0.115}]
    set xdr [expr {[ota_sx $dr 0] - 0.115}]
    ota_r metal1 [expr {$xVSS - 0.3}] $r0 $xdl $r1
    ota_r metal1 $xdr $r0 [expr {[dict get $mn3 x1]}] $r1
    ota_r metal1 [expr {[ota_sx $dl 0] - 0.115}] [expr {$yT - 0.45}] $xdl $r1
    ota_r metal1 $xdr [expr {$yT - 0.45}] [expr {[ota_sx $dr 1] + 0.115}] $r1
    ota_r metal1 [expr {[ota_sx $dl 0] - 0.115}] [expr {$yT - 0.45}] [expr {[ota_sx $dr 1] + 0.115}] [expr {$yT - 0.15}]
    # the pair's ring sides joined in met1 to the dummies' rings
    foreach {a b} [list $dl $pr $pr $dr] {
        ota_r metal1 [expr {[dict get $a x1] - 0.35}] [expr {[dict get $pr y0] + 1.5}] \
            [expr {[dict get $b x0] + 0.35}] [expr {[dict get $pr y1] - 1.5}]
    }
    ota_v13 $xVSS $yVSST
    # the NMOS cascodes' rings: their rails to the VSS column and up to the row T rail
    foreach d [list $mn4 $mn3] xr [list [expr {[dict get $mn4 x0] + 0.15}] [expr {[dict get $mn3 x1] - 0.15}]] {
        lassign [ota_rail_y $d] q0 q1
        ota_r metal1 [expr {$xr - 0.15}] $q0 [expr {$xr + 0.15}] $r1
    }
    lassign [ota_rail_y $mn4] q0 q1
    ota_r metal1 [expr {$xVSS - 0.3}] $q0 [expr {[dict get $mn4 x1] - 0.3}] $q1
    ota_v13 $xVSS [expr {($q0 + $q1) / 2.0}]
    # dummies: one met1 plate over both strips and the gate pad, down to the rail
    foreach d [list $dl $dr] {
        lassign [ota_pad $d] p0 p1
        ota_r metal1 [expr {[ota_sx $d 0] - 0.115}] $r0 [expr {[ota_sx $d 1] + 0.115}] $p1
    }
    # tails: even strips VSS, odd strips TAIL
    foreach d [list $tl $tr] {
        ota_to_rail $d {0 2 4 6 8 10 12}
        ota_gbar $d
    }
    # pair: finger f is A (M1: INP, F1) for f mod 4 in {0, 3}, else B (M2: INN, F2); even
    # strips are the drains (one or two fingers of one device), odd strips the tail
    set sA {}; set sB {}; set sT {}; set gA {}; set gB {}
    for {set f 0} {$f < 36} {incr f} {
        if {$f % 4 == 0 || $f % 4 == 3} { lappend gA $f } else { lappend gB $f }
    }
    for {set k 0} {$k <= 36} {incr k} {
        if {$k % 2} { lappend sT $k; continue }
        set f [expr {$k == 0 ? 0 : $k - 1}]
        if {$f in $gA} { lappend sA $k } else { lappend sB $k }
    }
    # strips and gate pads are li only (viadrn, viasrc, viagate 0): an mcon under each via1
    # bars from the bottom: F2 (next to the INN pads), TAIL (centre), F1 (next to the INP pads),
    # so that each input sees its own drain and the tail alike
    set yF2 [expr {[dict get $pr dbot] + 1.5}]
    set yTAIL [expr {[dict get $pr dbot] + 4.0}]
    set yF1 [expr {[dict get $pr dbot] + 6.5}]
    ota_bar $pr [expr {$yTAIL - 0.3}] [expr {$yTAIL + 0.3}] [expr {[ota_sx $tl 1] - 0.2}] [expr {[ota_sx $tr 11] + 0.2}] $sT
    foreach d [list $tl $tr] {
        foreach k {1 3 5 7 9 11} { ota_v1 [ota_sx $d $k] $yTAIL }
    }
    set xa [expr {[ota_sx $pr 0] - 0.2}]
    set xb [expr {[ota_sx $pr 36] + 0.2}]
    ota_bar $pr [expr {$yF2 - 0.3}] [expr {$yF2 + 0.3}] $xa $xb $sB
    ota_bar $pr [expr {$yF1 - 0.3}] [expr {$yF1 + 0.3}] $xa $xb $sA
    # gates: A through the top pads to the INP bar, B through the bottom pads to the INN bar
    lassign [ota_pad $pr] p0 p1
    set yINP [expr {($p0 + $p1) / 2.0}]
    set yINN [expr {[dict get $pr dbot] - 0.275}]
    ota_r metal2 [expr {[ota_gx $pr 0] - 0.3}] [expr {$yINP - 0.16}] [expr {[ota_gx $pr 35] + 0.3}] [expr {$yINP + 0.16}]
    ota_r metal2 [expr {[ota_gx $pr 1] - 0.3}] [expr {$yINN - 0.16}] [expr {[ota_gx $pr 34] + 0.3}] [expr {$yINN + 0.16}]
    foreach f $gA { ota_pc [ota_gx $pr $f] $yINP; ota_v1 [ota_gx $pr $f] $yINP }
    foreach f $gB { ota_pc [ota_gx $pr $f] $yINN; ota_v1 [ota_gx $pr $f] $yINN }
    ota_v2 $xINN $yINN
    ota_v2 $xINP $yINP
    # F1, F2 columns: pair, cascodes' sources, the PMOS source rows
    ota_v2 $xF2 $yF2
    ota_v2 $xF1 $yF1
    ota_v2 $xF2 [expr {$yFB + 0.3}]
    ota_v2 $xF1 [expr {$yFB + 0.3}]
    ota_m3 $xF2 [expr {$yF2low - 0.3}] [expr {$yF2 + 0.3}]
    ota_m3 $xF1 [expr {$yF1low - 0.3}] [expr {$yF1 + 0.3}]
    # IBIAS: each tail half's gate up to a short track to the IBIAS column on its side (no
    # IBIAS wire runs along the pair's INP bar)
    set tIBT [expr {[dict get $pr y1] + 0.6}]
    ota_gup $tl [ota_gx $tl 0] $tIBT
    ota_gup $tr [ota_gx $tr 11] $tIBT
    ota_track $tIBT [expr {$xIB - 0.3}] [expr {[ota_gx $tl 0] + 0.2}]
    ota_track $tIBT [expr {[ota_gx $tr 11] - 0.2}] [expr {$xIB2 + 0.3}]
    ota_v2 $xIB $tIBT
    ota_v2 $xIB2 $tIBT
    ota_m3 $xIB2 [expr {$tIB - 0.3}] [expr {$tIBT + 0.3}]
    set ytop [expr {$tIBT + 1.0}]
    # OUTP, OUTN: NMOS cascodes, PMOS cascodes, the loads, the top edge
    foreach xo [list $xOP $xON] { ota_v2 $xo $yOUTB }
    # both input columns reach down to the INN bar, so that each crosses the same bars
    ota_m3 $xINN [expr {$yINN - 0.3}] $ytop
    ota_m3 $xINP [expr {$yINN - 0.3}] $ytop
    ota_m3 $xCM [expr {$tCM - 0.3}] $ytop

    # MIM LOADS: 3 units of 4 x 4 in a column over P2/P3 on each side
    # top plates (met4) to the OUT columns, bottom plates through a met4 line to the VSS column
    set p3y1 [dict get $p3 y1]
    set cb {}
    foreach side {P N} xo [list $xOP $xON] {
        set cxm [expr {$side eq "P" ? $xc - 25.0 : $xc + 25.0}]
        set c [device sky130_fd_pr__cap_mim_m3_1 xcx$side $cxm [expr {$p3y1 - 20.0}] w 4 l 4 nx 1 ny 3]
        # centre the column on cxm, its top 1.5 under row B
        lassign $c c0 c1 c2 c3
        set dx [ota_f [expr {$cxm - ($c0 + $c2) / 2.0}]]
        set dy [ota_f [expr {$p3y1 - 1.5 - $c3}]]
        select cell xcx$side
        if {$dx > 0} { move e ${dx}um } elseif {$dx < 0} { move w [ota_f [expr {-$dx}]]um }
        if {$dy > 0} { move n ${dy}um } elseif {$dy < 0} { move s [ota_f [expr {-$dy}]]um }
        select clear
        set c [list [expr {$c0 + $dx}] [expr {$c1 + $dy}] [expr {$c2 + $dx}] [expr {$c3 + $dy}]]
        lassign $c c0 c1 c2 c3
        lappend cb $c
        set ccx [expr {($c0 + $c2) / 2.0}]
        set ym [expr {($c1 + $c3) / 2.0}]
        ota_r metal4 [expr {$ccx - 1.2}] $ym [expr {$ccx - 0.2}] [expr {$c3 + 1.1}]
        ota_r metal4 [expr {min($ccx - 1.2, $xo - 0.4)}] [expr {$c3 + 0.3}] \
            [expr {max($ccx - 0.2, $xo + 0.4)}] [expr {$c3 + 1.1}]
        ota_v3 $xo [expr {$c3 + 0.7}]
        ota_m3 $xo [expr {$c3 + 0.3}] $ytop
        # bottom plates: the met4 strip on the right of the column, down to the VSS line
        ota_r metal4 [expr {$c2 - 0.5}] [expr {$c1 - 1.4}] [expr {$c2 - 0.02}] [expr {$c1 + 1.0}]
    }
    lassign [lindex $cb 0] c0 c1 c2 c3
    set cN [lindex $cb 1]
    ota_r metal4 [expr {$xVSS - 0.4}] [expr {$c1 - 1.4}] [expr {[lindex $cN 2] - 0.02}] [expr {$c1 - 0.6}]
    ota_v3 $xVSS [expr {$c1 - 1.0}]

    # RAILS AND PINS
    ota_r metal3 0 0 0.8 [expr {$tIBT + 0.3}]
    ota_r metal3 1.3 0 3.8 [expr {$yVSST + 0.3}]
    ota_r metal3 105.5 0 108 $yVDDtop
    foreach {name x} [list OUTP $xOP INN $xINN INP $xINP OUTN $xON CMFB $xCM] {
        pin $name metal3 [ota_f [expr {$x - 0.3}]] [ota_f [expr {$ytop - 1.0}]] [ota_f [expr {$x + 0.3}]] [ota_f $ytop]
    }
    pin IBIAS metal3 0 0 0.8 1.0
    pin VSS metal3 1.3 0 3.8 1.0
    pin VDD metal3 105.5 0 108 1.0
}
