# HELPERS (um)
proc st_r {layer x0 y0 x1 y1} {
    rect $layer [expr {min($x0, $x1)}] [expr {min($y0, $y1)}] [expr {max($x0, $x1)}] [expr {max($y0, $y1)}]
}
proc st_h {layer x0 x1 y w} { st_r $layer $x0 [expr {$y - $w / 2.0}] $x1 [expr {$y + $w / 2.0}] }
proc st_v {layer x y0 y1 w} { st_r $layer [expr {$x - $w / 2.0}] $y0 [expr {$x + $w / 2.0}] $y1 }
proc st_box {layer x y s} { st_r $layer [expr {$x - $s / 2.0}] [expr {$y - $s / 2.0}] [expr {$x + $s / 2.0}] [expr {$y + $s / 2.0}] }
# vias with their metal pads, centred on (x, y)
proc st_via1 {x y} { st_box metal1 $x $y 0.5; st_box metal2 $x $y 0.5; st_box via1 $x $y 0.32 }
proc st_via2 {x y} { st_box metal2 $x $y 0.5; st_box metal3 $x $y 0.5; st_box via2 $x $y 0.4 }
proc st_via3 {x y} { st_box metal3 $x $y 0.6; st_box metal4 $x $y 0.6; st_box via3 $x $y 0.4 }
proc st_via4 {x y} { st_box metal4 $x $y 1.6; st_box metal5 $x $y 1.8; st_box via4 $x $y 1.18 }

# The rectangle of port NAME of CELL placed with its bounding box's lower-left corner at (x, y).
proc st_pin {cell x y name} {
    lassign [st_cellbox $cell] cx0 cy0
    lassign [label_rect $cell $name] x0 y0 x1 y1
    if {$x1 <= $x0 || $y1 <= $y0} { error "no port $name in $cell" }
    return [list [expr {$x0 - $cx0 + $x}] [expr {$y0 - $cy0 + $y}] [expr {$x1 - $cx0 + $x}] [expr {$y1 - $cy0 + $y}]]
}
proc st_cellbox {cell} {
    set top [cellname list self]
    set sc [cif scale out]
    load $cell -silent
    select top cell
    set b [box values]
    select clear
    load $top -silent
    return [lmap v $b {expr {round($v * $sc * 1000) / 1000.0}}]
}
proc st_cx {r} { return [expr {([lindex $r 0] + [lindex $r 2]) / 2.0}] }
proc st_cy {r} { return [expr {([lindex $r 1] + [lindex $r 3]) / 2.0}] }

proc draw_storc_stage {} {
    draw_storc_capbank
    draw_storc_ota
    draw_storc_cmfb
    new_cell storc_stage
    box -5000um -5000um 5000um 5000um
    select area
    catch {delete}
    select clear

    lassign [st_cellbox storc_capbank] - - cbw cbh
    lassign [st_cellbox storc_ota] - - ow oh
    lassign [st_cellbox storc_cmfb] - - cw ch
    lassign [st_cellbox storc_tg] - - tw th

    # FLOOR PLAN
    # channel: tracks' band under the bank, hold switches' band over the OTA
    set tb 26.0                                    ;# tracks' band
    set yc [expr {$tb + $th + 2.0}]
    set yb [expr {$oh + $yc}]                      ;# bank's lower edge
    # the OTA's INN straight under the bank's SUMP
    set sump_c [st_pin storc_capbank 0 $yb SUMP]
    set inn_o [st_pin storc_ota 0 0 INN]
    set xo [expr {[st_cx $sump_c] - [st_cx $inn_o]}]
    place storc_capbank xbank 0 $yb
    place storc_ota xota $xo 0
    set xcm [expr {$xo + $ow + 12.0}]              ;# CMFB: a 12 um gap for four verticals
    set ycm [expr {$yb - $tb - $ch}]               ;# top level with the switches' band: pins near the tracks
    place storc_cmfb xcmfb $xcm $ycm
    # hold switches in the channel, just left of the SUMP riser: short summing-node tracks
    set xt [expr {[st_cx $sump_c] - 3 * $tw - 2.0}]
    set yt [expr {$yb - $tb - $th}]
    place storc_tg xhp $xt $yt
    place storc_tg xhn [expr {$xt + $tw}] $yt
    place storc_tg xho [expr {$xt + 2 * $tw}] $yt
    if {$xt < 12.0 || $xcm + $cw > $cbw - 12.0} { error "stage: the blocks under the bank do not fit its width" }

    set XL -10.0
    set XR [expr {$cbw + 10.0}]
    set YBOT -12.0

    # CHANNEL TRACKS (metal2)
    set names {VSS1 SUMP VSS2 SUMN VSS3 OUTP VSS4 OUTN VSS5 VCM CMFB}
    set ty [expr {$yb - 2.0}]
    foreach n $names { set trk($n) $ty; set ty [expr {$ty - 2.2}] }
    foreach n $names { set xs($n) {} }

    # risers from the bank (metal3 down from its bottom-edge pins) and from the OTA (metal3 up)
    foreach {net cellpin} {SUMP SUMP SUMN SUMN OUTP OUTP OUTN OUTN VCM VCM} {
        set r [st_pin storc_capbank 0 $yb $cellpin]
        set x [st_cx $r]
        # the pin's metal2 continues out of the bank; the via sits outside its metal3 rows
        st_v metal2 $x [expr {$yb - 0.85}] [expr {$yb + 0.1}] [expr {[lindex $r 2] - [lindex $r 0]}]
        st_via2 $x [expr {$yb - 0.6}]
        st_v metal3 $x $trk($net) [expr {$yb - 0.6}] 0.5
        st_via2 $x $trk($net)
        lappend xs($net) $x
    }
    foreach {net cellpin} {SUMP INN SUMN INP OUTP OUTP OUTN OUTN CMFB CMFB} {
        set r [st_pin storc_ota $xo 0 $cellpin]
        set x [st_cx $r]
        st_v metal3 $x [lindex $r 1] $trk($net) [expr {[lindex $r 2] - [lindex $r 0]}]
        st_via2 $x $trk($net)
        lappend xs($net) $x
    }
    # the summing nodes: each OTA input joined straight to its bank pin as well
    foreach {net cellpin} {SUMP INN SUMN INP} {
        set x [st_cx [st_pin storc_ota $xo 0 $cellpin]]
        st_v metal3 $x $oh [expr {$yb - 0.6}] 0.5
    }

    # hold switches: xhp SUMP-VCM, xhn SUMN-VCM, xho OUTP-OUTN; risers on metal4
    set i 0
    foreach {inst a b} {xhp SUMP VCM xhn SUMN VCM xho OUTP OUTN} {
        set x0 [expr {$xt + $i * $tw}]
        foreach {p net} [list A $a B $b] {
            set r [st_pin storc_tg $x0 $yt $p]
            set x [st_cx $r]; set y [st_cy $r]
            st_via2 $x $y
            st_via3 $x $y
            st_v metal4 $x $y $trk($net) 0.6
            st_via3 $x $trk($net)
            st_via2 $x $trk($net)
            lappend xs($net) $x
        }
        incr i
    }
    # HOLD, HOLDB: metal3 across the gates, metal5 to the left edge
    foreach {p net dy} {EN HOLD -2.5 ENB HOLDB 2.7} {
        set y [st_cy [st_pin storc_tg $xt $yt $p]]
        for {set i 0} {$i < 3} {incr i} {
            set r [st_pin storc_tg [expr {$xt + $i * $tw}] $yt $p]
            st_via2 [st_cx $r] $y
        }
        set xj [expr {$xt - 1.5}]
        set y5 [expr {$y + $dy}]
        st_h metal3 [expr {$xj - 0.25}] [expr {[st_cx [st_pin storc_tg [expr {$xt + 2 * $tw}] $yt $p]] + 0.25}] $y 0.5
        st_v metal3 $xj $y $y5 0.5
        st_via3 $xj $y5
        st_h metal4 [expr {$xj - 3.0}] $xj $y5 0.6
        st_via4 [expr {$xj - 3.0}] $y5
        st_h metal5 $XL [expr {$xj - 3.0}] $y5 1.6
        pin $net metal5 $XL [expr {$y5 - 0.8}] [expr {$XL + 2.0}] [expr {$y5 + 0.8}]
    }

    # the CMFB's left-edge pins from four metal3 verticals in the gap; VCM between the outputs
    set xg [expr {$xo + $ow + 2.0}]
    foreach net {OUTP VCM OUTN CMFB} {
        set r [st_pin storc_cmfb $xcm $ycm $net]
        set y [st_cy $r]
        st_v metal3 $xg $y $trk($net) 0.5
        st_via2 $xg $trk($net)
        st_via2 $xg $y
        st_h metal2 $xg [lindex $r 2] $y [expr {[lindex $r 3] - [lindex $r 1]}]
        lappend xs($net) $xg
        set xg [expr {$xg + 2.4}]
    }

    # VSS shields: beside the summing-node tracks, from the hold switches to past the OTA inputs
    set xsh0 [expr {$xt - 1.0}]
    set xsh1 [expr {[tcl::mathfunc::max {*}$xs(SUMN)] + 2.0}]
    foreach n {VSS1 VSS2 VSS3} { set xs($n) [list $xsh0 $xsh1] }
    # the shields between and under the outputs, from the hold switches to the gap's verticals
    foreach n {VSS4 VSS5} { set xs($n) [list $xsh0 [expr {$xg - 1.0}]] }
    foreach n $names {
        set x0 [tcl::mathfunc::min {*}$xs($n)]
        set x1 [tcl::mathfunc::max {*}$xs($n)]
        st_h metal2 [expr {$x0 - 0.25}] [expr {$x1 + 0.25}] $trk($n) 0.5
    }
    # the stage's outputs and VCM: labelled where their tracks meet the gap's verticals
    foreach n {OUTP OUTN VCM} {
        set x1 [tcl::mathfunc::max {*}$xs($n)]
        pin $n metal2 [expr {$x1 - 1.25}] [expr {$trk($n) - 0.25}] [expr {$x1 - 0.25}] [expr {$trk($n) + 0.25}]
    }

    # SUPPLIES
    set yvdd -5.0                                  ;# VDD bus, metal5, 2.6 um
    set yvss -9.2                                  ;# VSS bus, metal4, 2.6 um
    st_h metal5 $XL $XR $yvdd 2.6
    st_h metal4 $XL $XR $yvss 2.6
    pin VDD metal5 $XL [expr {$yvdd - 1.3}] [expr {$XL + 2.0}] [expr {$yvdd + 1.3}]
    pin VSS metal4 $XL [expr {$yvss - 1.3}] [expr {$XL + 2.0}] [expr {$yvss + 1.3}]
    # VSS shields continued left past the OTA, tied there by a metal4 riser to the VSS bus
    set xsv [expr {$xo - 8.0}]
    foreach n {VSS1 VSS2 VSS3 VSS4 VSS5} { st_h metal2 $xsv $xsh0 $trk($n) 0.5; st_via2 $xsv $trk($n); st_via3 $xsv $trk($n) }
    st_v metal4 $xsv $yvss $trk(VSS1) 0.6
    # OTA and CMFB supply pins (metal3 on their lower edges)
    foreach {cell x y} [list storc_ota $xo 0 storc_cmfb $xcm $ycm] {
        set r [st_pin $cell $x $y VSS]
        st_v metal3 [st_cx $r] $yvss [lindex $r 3] [expr {[lindex $r 2] - [lindex $r 0]}]
        st_via3 [st_cx $r] $yvss
        set r [st_pin $cell $x $y VDD]
        st_v metal3 [st_cx $r] $yvdd [lindex $r 3] [expr {[lindex $r 2] - [lindex $r 0]}]
        st_via3 [st_cx $r] $yvdd
        st_via4 [st_cx $r] $yvdd
    }
    # bottom-edge ports: IBIAS and the CMFB's clocks and VCMB, metal3 down to the edge
    foreach {cell x y net} [list storc_ota $xo 0 IBIAS storc_cmfb $xcm $ycm VCMB storc_cmfb $xcm $ycm PH1 \
                              storc_cmfb $xcm $ycm PH1B storc_cmfb $xcm $ycm PH2 storc_cmfb $xcm $ycm PH2B] {
        set r [st_pin $cell $x $y $net]
        st_r metal3 [lindex $r 0] $YBOT [lindex $r 2] [lindex $r 3]
        pin $net metal3 [lindex $r 0] $YBOT [lindex $r 2] [expr {$YBOT + 1.0}]
    }
    # hold switches' rails continued left past the OTA to their risers
    set rv [st_pin storc_tg $xt $yt VSS]
    set rd [st_pin storc_tg $xt $yt VDD]
    set x1 [expr {$xo - 3.0}]
    set x2 [expr {$xo - 5.5}]
    st_r metal1 [expr {$x1 - 0.5}] [lindex $rv 1] $xt [lindex $rv 3]
    st_via1 $x1 [st_cy $rv]; st_via2 $x1 [st_cy $rv]
    st_v metal3 $x1 $yvss [st_cy $rv] 0.6
    st_via3 $x1 $yvss
    st_r metal1 [expr {$x2 - 0.5}] [lindex $rd 1] $xt [lindex $rd 3]
    st_via1 $x2 [st_cy $rd]; st_via2 $x2 [st_cy $rd]; st_via3 $x2 [st_cy $rd]
    st_v metal4 $x2 $yvdd [st_cy $rd] 0.8
    st_via4 $x2 $yvdd
    # the bank's supply pins (metal3 on its left and right edges) to risers outside it
    foreach {side xv xd} [list L -3.0 -6.0 R [expr {$cbw + 3.0}] [expr {$cbw + 6.0}]] {
        foreach {net xr} [list VSS $xv VDD $xd] {
            # the bank's pins are mirror images about its centre line: findlabel returns one of them
            set r [st_pin storc_capbank 0 $yb $net]
            if {([st_cx $r] > $cbw / 2.0) != ($side eq "R")} {
                set r [list [expr {$cbw - [lindex $r 2]}] [lindex $r 1] [expr {$cbw - [lindex $r 0]}] [lindex $r 3]]
            }
            if {$side eq "R"} {
                st_r metal3 [lindex $r 0] [lindex $r 1] [expr {$xr + 0.3}] [lindex $r 3]
            } else {
                st_r metal3 [expr {$xr - 0.3}] [lindex $r 1] [lindex $r 2] [lindex $r 3]
            }
            set y [st_cy $r]
            st_via3 $xr $y
            if {$net eq "VSS"} {
                st_v metal4 $xr $yvss $y 1.0
            } else {
                st_v metal4 $xr $yvdd $y 1.0
                st_via4 $xr $yvdd
            }
        }
    }

    # BANK'S TOP-EDGE PORTS, labelled in this cell
    set tp {VINP VINN VREFP VREFN}
    foreach s {A B} {
        foreach c {TOPVCM FB VIN OUT1 OUT2 BVCM CMVCM B3VCM REFP REFN} { lappend tp ${s}_$c ${s}_${c}B }
    }
    foreach net $tp {
        lassign [st_pin storc_capbank 0 $yb $net] x0 y0 x1 y1
        pin $net metal2 $x0 [expr {$y1 - 0.6}] $x1 $y1
    }
    puts "stage: cell $XL $YBOT $XR [expr {$yb + $cbh}]"
}
