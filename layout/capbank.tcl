# HELPERS
proc capbank_r {layer x0 y0 x1 y1} {
    rect $layer [expr {min($x0, $x1)}] [expr {min($y0, $y1)}] [expr {max($x0, $x1)}] [expr {max($y0, $y1)}]
}
# horizontal segment of width w centred on y; vertical segment of width w centred on x
proc capbank_h {layer x0 x1 y w} {
    capbank_r $layer $x0 [expr {$y - $w / 2.0}] $x1 [expr {$y + $w / 2.0}]
}
proc capbank_v {layer x y0 y1 w} {
    capbank_r $layer [expr {$x - $w / 2.0}] $y0 [expr {$x + $w / 2.0}] $y1
}
proc capbank_box {layer x y wx wy} {
    capbank_r $layer [expr {$x - $wx / 2.0}] [expr {$y - $wy / 2.0}] [expr {$x + $wx / 2.0}] [expr {$y + $wy / 2.0}]
}
# vias centred on (x, y) with their metal pads
proc capbank_via1 {x y} {
    capbank_box metal1 $x $y 0.32 0.32
    capbank_box metal2 $x $y 0.32 0.32
    capbank_box via1 $x $y 0.26 0.26
}
proc capbank_via2 {x y {m2x 0.37} {m2y 0.37}} {
    capbank_box metal2 $x $y $m2x $m2y
    capbank_box metal3 $x $y 0.37 0.37
    capbank_box via2 $x $y 0.28 0.28
}
proc capbank_via3 {x y} {
    capbank_box metal3 $x $y 0.4 0.4
    capbank_box metal4 $x $y 0.4 0.4
    capbank_box via3 $x $y 0.32 0.32
}
proc capbank_via4 {x y} {
    capbank_box metal4 $x $y 1.18 1.18
    capbank_box metal5 $x $y 1.6 1.6
    capbank_box via4 $x $y 1.18 1.18
}

# SWITCHES OF ONE SET AND SIDE (storc_capset)
# {terminal-A terminal-B control}; REF1 is VREFP on side P, VREFN on side N
proc capbank_switches {} {
    return {
        {TOP VCM TOPVCM} {TOP SUM FB} {B1 VIN VIN} {B1 OUT OUT1} {B1 VCM BVCM} {B1 REF1 REFP}
        {B1 REF2 REFN} {BC VIN VIN} {BC OUT OUT1} {BC VCM CMVCM} {B2 VIN VIN} {B2 OUT OUT2}
        {B2 VCM BVCM} {B3 OUT FB} {B3 VCM B3VCM}
    }
}
proc capbank_net {term side set} {
    switch $term {
        TOP - B1 - BC - B2 - B3 { return "${term}${side}_${set}" }
        VCM { return VCM }
        SUM { return "SUM$side" }
        VIN { return "VIN$side" }
        OUT { return "OUT$side" }
        REF1 { return [expr {$side eq "P" ? "VREFP" : "VREFN"}] }
        REF2 { return [expr {$side eq "P" ? "VREFN" : "VREFP"}] }
    }
    error "capbank: unknown terminal $term"
}

proc draw_storc_capbank {} {
    # the switch tile, drawn first (its own cell)
    draw_storc_tg
    new_cell storc_capbank
    tg_clear

    # GEOMETRY
    set PX 7.0; set PY 5.6              ;# unit pitch: capm.11 across, 1.4 um to the next metal3 up
    set UW 5.86; set UH 4.4             ;# a unit's metal3 (bottom plate) from its lower left
    set NC 18; set NR 17                ;# columns and rows with the dummy ring
    set X0 68.4; set Y0 36.8            ;# lower left of the ring's corner unit
    # centre line: the middle of the array's metal3 (the units' bottom-plate contact sits on their
    # right, so the capm centres lie 0.73 um left of it)
    set Xc [expr {$X0 + ($NC - 1) * $PX / 2.0 + 5.86 / 2.0}]
    set TW 2.95; set TH 34.5            ;# storc_tg tile
    set BX0 6.5                         ;# left bank's left edge
    set BY0 40.3                        ;# bank bottom (row B from BY0, row A from BY0 + TH)
    set SX0 51.2                        ;# left strip: metal2 verticals from SX0 (offsets below)
    set FX0 7.0; set FP 1.0             ;# left bank's metal4 feeders at FX0 + f * FP
    set CY0 132.2; set CP 0.7           ;# control channel lines (metal3) at CY0 + l * CP, 1.34 um over the capm
    set NCL 43
    set YVDD [expr {$CY0 + $NCL * $CP + 0.6}]   ;# VDD line across the top
    set YTOP [expr {$YVDD + 1.5}]
    set W [expr {2.0 * $Xc}]

    # ARRAY: WHO SITS WHERE
    # group of each active column a (0..15), left to right. A column's top strip couples to its
    # left neighbour's bottom tracks, about 1.4 fF a track. Each group has one column beside the
    # other set's side P and one beside its side N: the other set's bottoms, which its decision
    # moves between VREFP and VREFN, then couple into each top from both sides and cancel in the
    # differential output. Each group's four columns have their centroid on the centre line.
    set order {AN BN BP AP AP BP BN AN AP BN BP AN AN BP BN AP}
    # role of a column in its group: 0 inner left, 1 inner right, 2 outer left, 3 outer right
    foreach g {AP AN BP BN} {
        set lcols {}; set rcols {}
        for {set a 0} {$a < 16} {incr a} {
            if {[lindex $order $a] ne $g} continue
            if {$a <= 7} { set lcols [linsert $lcols 0 $a] } else { lappend rcols $a }
        }
        if {[llength $lcols] != 2 || [llength $rcols] != 2} { error "capbank: $g needs two columns a side" }
        foreach a $lcols r {0 2} { set role($a) $r }
        foreach a $rcols r {1 3} { set role($a) $r }
    }
    set par {1 0 1 1}
    array set kind {}
    for {set a 0} {$a < 16} {incr a} {
        set g [lindex $order $a]
        set colgroup($a) $g
        for {set r 0} {$r < 15} {incr r} {
            if {$r == 14 && $role($a) != 3} { set kind($a,$r) D; continue }
            if {$r == 7 && $role($a) == 0} { set kind($a,$r) C; continue }
            if {$r == 7 && $role($a) == 1} { set kind($a,$r) 3; continue }
            set kind($a,$r) [expr {($r + [lindex $par $role($a)]) % 2 == 0 ? 1 : 2}]
        }
    }
    # centroids, printed for the record (column and row offsets from the array centre)
    foreach g {AP AN BP BN} {
        foreach p {1 2 C 3} {
            set n 0; set cx 0.0; set cy 0.0
            for {set a 0} {$a < 16} {incr a} {
                if {$colgroup($a) ne $g} continue
                for {set r 0} {$r < 15} {incr r} {
                    if {$kind($a,$r) eq $p} { incr n; set cx [expr {$cx + $a - 7.5}]; set cy [expr {$cy + $r - 7}] }
                }
            }
            puts "capbank: $g C$p units $n centroid ([format %.3f [expr {$cx / $n}]], [format %.3f [expr {$cy / $n}]]) pitches"
        }
    }

    # ARRAY: UNITS
    set n 0
    for {set i 0} {$i < $NC} {incr i} {
        for {set j 0} {$j < $NR} {incr j} {
            set x [expr {$X0 + $i * $PX}]
            set y [expr {$Y0 + $j * $PY}]
            device sky130_fd_pr__cap_mim_m3_1 xc[incr n] $x $y w 4 l 4
            set ring [expr {$i == 0 || $j == 0 || $i == $NC - 1 || $j == $NR - 1}]
            set dummy $ring
            if {!$ring && $kind([expr {$i - 1}],[expr {$j - 1}]) eq "D"} { set dummy 1 }
            if {$dummy} {
                # top plate to the bottom plate's contact: both plates on one net (VSS)
                capbank_r metal4 [expr {$x + 4.0}] [expr {$y + 0.4}] [expr {$x + 5.5}] [expr {$y + 4.0}]
            }
        }
    }
    # ring and spare dummies joined on metal3
    for {set i 0} {$i < $NC} {incr i} {
        set x [expr {$X0 + $i * $PX}]
        foreach j [list 0 [expr {$NR - 1}]] {
            set y [expr {$Y0 + $j * $PY}]
            if {$i < $NC - 1} { capbank_r metal3 [expr {$x + $UW}] $y [expr {$x + $PX}] [expr {$y + $UH}] }
        }
    }
    foreach i [list 0 [expr {$NC - 1}]] {
        set x [expr {$X0 + $i * $PX}]
        for {set j 0} {$j < $NR - 1} {incr j} {
            set y [expr {$Y0 + $j * $PY}]
            capbank_r metal3 $x [expr {$y + $UH}] [expr {$x + $UW}] [expr {$y + $PY}]
        }
    }
    for {set a 0} {$a < 16} {incr a} {
        if {$kind($a,14) eq "D"} {
            set x [expr {$X0 + ($a + 1) * $PX}]
            set y [expr {$Y0 + 15 * $PY}]
            capbank_r metal3 $x [expr {$y + $UH}] [expr {$x + $UW}] [expr {$y + $PY}]
        }
    }

    # BUSES BELOW THE ARRAY
    # top-plate buses (metal4); A's side N lowest, which evens out side P's outer columns
    set tgroups {AN AP BP BN}
    set topnet(AP) TOPP_A; set topnet(AN) TOPN_A; set topnet(BP) TOPP_B; set topnet(BN) TOPN_B
    # a VSS shield only where side P faces side N; AP and BP 4.6 um apart
    set ytop(AN) 20.4; set ytop(AP) 25.4; set ytop(BP) 30.0; set ytop(BN) 35.0
    set shields {22.9 32.5}
    # bottom-plate buses (metal3): side P's eight, then side N's
    set bnets {}
    foreach s {P N} { foreach set {A B} { foreach b {B1 BC B2 B3} { lappend bnets "${b}${s}_${set}" } } }
    set k 0
    foreach bn $bnets { set ybus($bn) [expr {7.6 + $k * 0.7}]; incr k }

    # bottom-plate tracks of a column (local x from the unit's lower left)
    set trk(1) 4.55; set trk(2) 5.10; set trk(C) 5.65; set trk(3) 5.65
    # per-column wiring
    for {set a 0} {$a < 16} {incr a} {
        set g $colgroup($a)
        set s [string index $g 1]; set set [string index $g 0]
        set x [expr {$X0 + ($a + 1) * $PX}]
        # top strip over rows 0..last active
        set rlast [expr {$kind($a,14) eq "D" ? 13 : 14}]
        for {set r 0} {$r < $rlast} {incr r} {
            set yu [expr {$Y0 + ($r + 1) * $PY}]
            capbank_r metal4 [expr {$x + 2.0}] [expr {$yu + 3.9}] [expr {$x + 2.4}] [expr {$yu + $PY + 0.5}]
        }
        # down on metal5 from row 0's top plate to the group's bus
        set xm [expr {$x + 2.2}]
        capbank_via4 $xm [expr {$Y0 + $PY + 2.2}]
        capbank_v metal5 $xm $ytop($g) [expr {$Y0 + $PY + 2.2}] 1.6
        capbank_via4 $xm $ytop($g)
        lappend topx($g) $xm
        # bottoms: one metal2 track per plate kind present in the column
        foreach p {1 2 C 3} {
            set rows {}
            for {set r 0} {$r < 15} {incr r} { if {$kind($a,$r) eq $p} { lappend rows $r } }
            if {$rows eq ""} continue
            set bn "B[expr {$p eq "C" ? "C" : $p}]${s}_${set}"
            set xt [expr {$x + $trk($p)}]
            foreach r $rows { capbank_via2 $xt [expr {$Y0 + ($r + 1) * $PY + 2.2}] 0.3 0.37 }
            capbank_v metal2 $xt $ybus($bn) [expr {$Y0 + ([lindex $rows end] + 1) * $PY + 2.2}] 0.3
            capbank_via2 $xt $ybus($bn) 0.3 0.37
            lappend busx($bn) $xt
        }
    }

    # SIDES: STRIPS, BANKS, FEEDERS
    set ctl {TOPVCM FB VIN OUT1 OUT2 BVCM CMVCM B3VCM REFP REFN}
    # control channel: one line per net that comes from the top edge
    set cnets {}
    foreach set {A B} { foreach c $ctl { lappend cnets ${set}_$c ${set}_${c}B } }
    lappend cnets VREFP VREFN VIN
    set l 0
    foreach cn $cnets { set ychan($cn) [expr {$CY0 + $l * $CP}]; incr l }
    set ychan(VINP) $ychan(VIN); set ychan(VINN) $ychan(VIN)

    foreach side {P N} {
        set sg [expr {$side eq "P" ? 1 : -1}]
        # mirror for side N
        set mx [list apply {{sg Xc x} { expr {$sg > 0 ? $x : 2.0 * $Xc - $x} }} $sg $Xc]
        # strip nets
        # (the top-plate and summing-node lines each between VSS lines)
        set snets [list VSS1 TOP${side}_A VSS2 TOP${side}_B VSS3 SUM$side VSS4 OUT$side VCM]
        foreach set {A B} { foreach b {B1 BC B2 B3} { lappend snets "${b}${side}_${set}" } }
        # the signal lines 1.2 um apart (0.9 um gaps), the bottom-plate lines at 0.68 um
        set soff {0 1.2 2.4 3.6 4.8 6.0 7.2 8.4 9.6}
        for {set k 0} {$k < 8} {incr k} { lappend soff [expr {10.4 + $k * 0.68}] }
        foreach sn $snets off $soff { set sx($sn) [{*}$mx [expr {$SX0 + $off}]] }
        # feeders: 20 controls of each set, then VIN, VREFP, VREFN
        set fnets {}
        foreach set {A B} { foreach c $ctl { lappend fnets ${set}_$c ${set}_${c}B } }
        lappend fnets VIN$side VREFP VREFN
        set f 0
        foreach fn $fnets { set fx($fn) [{*}$mx [expr {$FX0 + $f * $FP}]]; incr f }

        # tiles: row A above (flipped), row B below (upright), sharing the VDD rail; switch n at
        # tile 15 - n from the outside, so the top-plate switches sit next to the strip
        array unset trk_y
        array unset pts
        foreach set {A B} {
            set flip [expr {$set eq "A"}]
            set ry0 [expr {$BY0 + ($flip ? $TH : 0)}]
            # tracks of the row: gate lines in the nfet half, the rest in the pfet half
            set en {}; set rest {}
            # (top plate and summing node on the tracks nearest the bank's middle... and the strip's foot)
            foreach t {TOP SUM B1 BC B2 B3 VCM VIN OUT REF1 REF2} { lappend rest [capbank_net $t $side $set] }
            foreach c $ctl { lappend en ${set}_$c; lappend rest ${set}_${c}B }
            if {$flip} { set rest [lreverse $rest] }
            set q 0
            foreach t $en { set ly [expr {2.2 + $q * 0.9}]; set trk_y($set,$t) [expr {$flip ? $ry0 + $TH - $ly : $ry0 + $ly}]; incr q }
            set q 0
            foreach t $rest { set ly [expr {14.0 + $q * 0.95}]; set trk_y($set,$t) [expr {$flip ? $ry0 + $TH - $ly : $ry0 + $ly}]; incr q }
            set nsw 0
            foreach sw [capbank_switches] {
                incr nsw
                lassign $sw ta tb c
                set t [expr {15 - $nsw}]
                set tx0 [expr {$BX0 + $t * $TW}]
                if {$side eq "N"} { set tx0 [expr {2.0 * $Xc - $tx0 - $TW}] }
                box ${tx0}um ${ry0}um ${tx0}um ${ry0}um
                getcell storc_tg
                if {$flip} { upsidedown }
                if {$side eq "N"} { sideways }
                set bb [box values]
                set sc [cif scale out]
                if {abs([lindex $bb 0] * $sc - $tx0) > 0.001 || abs([lindex $bb 1] * $sc - $ry0) > 0.001} {
                    error "capbank: tile at [lmap v $bb {expr {$v * $sc}}], wanted $tx0 $ry0"
                }
                select clear
                set na [capbank_net $ta $side $set]
                set nb [capbank_net $tb $side $set]
                # tile pins (local, mirrored on side N): A spine x 0.26, B spine 1.475, gate stubs 2.355
                set xa_t [expr {$side eq "P" ? $tx0 + 0.26 : $tx0 + $TW - 0.26}]
                set xg_t [expr {$side eq "P" ? $tx0 + 2.355 : $tx0 + $TW - 2.355}]
                lappend pts($set,$na) [list $xa_t A]
                lappend pts($set,$nb) [list [expr {$tx0 + 1.475}] B]
                lappend pts($set,${set}_$c) [list $xg_t EN]
                lappend pts($set,${set}_${c}B) [list $xg_t ENB]
                # gate stubs (metal2) from the pads to the tracks
                set yen [expr {11.52}]; set yenb [expr {13.335}]
                set ye [expr {$flip ? $ry0 + $TH - $yen : $ry0 + $yen}]
                set yeb [expr {$flip ? $ry0 + $TH - $yenb : $ry0 + $yenb}]
                capbank_v metal2 $xg_t $ye $trk_y($set,${set}_$c) 0.32
                capbank_v metal2 $xg_t $yeb $trk_y($set,${set}_${c}B) 0.32
            }
            # the row's tracks with their taps
            foreach key [array names pts $set,*] {
                set net [lindex [split $key ,] 1]
                set y $trk_y($set,$net)
                set xs {}
                foreach p $pts($key) {
                    lassign $p x what
                    lappend xs $x
                    if {$what eq "B"} { capbank_via2 $x $y 0.32 0.37 } elseif {$what eq "A"} { capbank_via2 $x $y 0.37 0.37 } else { capbank_via2 $x $y 0.32 0.37 }
                }
                if {[info exists fx($net)]} {
                    lappend xs $fx($net)
                    capbank_via3 $fx($net) $y
                    lappend flow($net) $y
                } elseif {[info exists sx($net)]} {
                    lappend xs $sx($net)
                    capbank_via2 $sx($net) $y 0.4 0.37
                    lappend slow($net) $y
                } else {
                    error "capbank: no feed for $net"
                }
                capbank_h metal3 [expr {[tcl::mathfunc::min {*}$xs] - 0.35}] [expr {[tcl::mathfunc::max {*}$xs] + 0.35}] $y 0.3
            }
        }
        # feeders: from the control channel down to the lowest track
        foreach fn $fnets {
            set cn [expr {[string match VIN* $fn] ? "VIN" : $fn}]
            set yc $ychan($cn)
            capbank_v metal4 $fx($fn) [tcl::mathfunc::min {*}$flow($fn)] $yc 0.4
            capbank_via3 $fx($fn) $yc
            lappend chx($fn) $fx($fn)
        }
        # strip verticals: from their source below to the highest track
        foreach sn $snets {
            if {[string match VSS* $sn]} continue
            set ytr [tcl::mathfunc::max {*}$slow($sn)]
            set ytop_of($sn) $ytr
            if {[string match TOP* $sn]} {
                set g [expr {[string index $sn end] eq "A" ? "A" : "B"}]$side
                set ysrc $ytop($g)
                # bus (metal4) to the strip
                set xs [concat $topx($g) $sx($sn)]
                capbank_h metal4 [expr {[tcl::mathfunc::min {*}$xs] - 0.8}] [expr {[tcl::mathfunc::max {*}$xs] + 0.8}] $ysrc 0.4
                capbank_via3 $sx($sn) $ysrc
                capbank_via2 $sx($sn) $ysrc 0.4 0.37
                capbank_box metal3 $sx($sn) $ysrc 0.5 0.5
            } elseif {[string match B* $sn]} {
                set ysrc $ybus($sn)
                set xs [concat $busx($sn) $sx($sn)]
                capbank_h metal3 [expr {[tcl::mathfunc::min {*}$xs] - 0.25}] [expr {[tcl::mathfunc::max {*}$xs] + 0.25}] $ysrc 0.4
                capbank_via2 $sx($sn) $ysrc 0.4 0.37
            } else {
                # pin rows: SUM at 2.0, OUT at 5.2, VCM at 6.4
                set ysrc [dict get {SUMP 2.0 SUMN 2.0 OUTP 5.2 OUTN 5.2 VCM 6.4} $sn]
                capbank_via2 $sx($sn) $ysrc 0.4 0.37
                lappend rowx($sn) $sx($sn)
            }
            capbank_v metal2 $sx($sn) $ysrc $ytr [expr {[string match B* $sn] ? 0.4 : 0.3}]
        }
        # VSS lines of the strip, from the pin rows' VSS line (3.8) to the top of their neighbours
        foreach {sn nb} [list VSS1 TOP${side}_A VSS2 TOP${side}_B VSS3 SUM$side VSS4 SUM$side] {
            set yt [expr {$ytop_of($nb) + 0.6}]
            if {$sn eq "VSS2"} { set yt [expr {max($yt, $ytop_of(TOP${side}_A) + 0.6)}] }
            if {$sn eq "VSS3"} { set yt [expr {max($yt, $ytop_of(TOP${side}_B) + 0.6)}] }
            capbank_via2 $sx($sn) 3.8 0.4 0.37
            capbank_v metal2 $sx($sn) 3.8 $yt 0.3
        }
        # rails: VSS at the bank's top and bottom, VDD in the middle; the edge verticals (metal3,
        # VDD outermost), each rail tied to its own by a via stack
        set xa [{*}$mx $BX0]
        set xvdd [{*}$mx 1.25]; set xvss [{*}$mx 4.25]
        foreach yr [list [expr {$BY0 + 0.32}] [expr {$BY0 + 2 * $TH - 0.32}]] {
            capbank_h metal1 $xvss $xa $yr 0.64
            foreach d {-0.6 0 0.6} { capbank_via1 [expr {$xvss + $d}] $yr; capbank_via2 [expr {$xvss + $d}] $yr }
        }
        set yr [expr {$BY0 + $TH}]
        # the two rows' n-wells joined under the VDD rail
        capbank_r nwell $xa [expr {$yr - 0.2}] [{*}$mx [expr {$BX0 + 15 * $TW}]] [expr {$yr + 0.2}]
        capbank_h metal1 $xvdd $xa $yr 1.2
        foreach d {-0.6 0 0.6} { foreach e {-0.3 0.3} { capbank_via1 [expr {$xvdd + $d}] [expr {$yr + $e}]; capbank_via2 [expr {$xvdd + $d}] [expr {$yr + $e}] } }
        capbank_v metal3 $xvdd [expr {$BY0 + $TH - 0.6}] [expr {$YVDD + 0.5}] 2.5
        capbank_v metal3 $xvss 0.7 [expr {$BY0 + 2 * $TH}] 2.5
        # ring to VSS: a metal2 line from under the corner unit's plate (clear of its capm) down to
        # the pin rows' VSS line
        set xd [expr {$side eq "P" ? $X0 + 5.1 : $X0 + ($NC - 1) * $PX + 5.1}]
        capbank_via2 $xd [expr {$Y0 + 2.2}] 0.6 0.6
        capbank_v metal2 $xd 3.8 [expr {$Y0 + 2.2}] 0.6
        capbank_via2 $xd 3.8 0.6 0.6
        # shields' tie: a metal3 riser just outside the array, joined to the corner unit's plate
        # along the plate's full height (no metal3 edge within 1.34 um of its capm)
        set xr [expr {$side eq "P" ? $X0 - 1.0 : $X0 + ($NC - 1) * $PX + $UW + 1.0}]
        set xrr($side) $xr
        capbank_r metal3 [expr {$xr - 0.4}] [expr {[lindex $shields 0] - 0.3}] [expr {$xr + 0.4}] [expr {$Y0 + $UH}]
        set xp [expr {$side eq "P" ? $X0 : $X0 + ($NC - 1) * $PX + $UW}]
        capbank_r metal3 $xr $Y0 $xp [expr {$Y0 + $UH}]
        foreach ysh $shields { capbank_via3 $xr $ysh }
        # pins on the edge: VDD on its vertical, VSS on the pin rows' VSS lines
        if {$side eq "P"} {
            pin VDD metal3 0 [expr {$BY0 + $TH + 10}] 2.5 [expr {$BY0 + $TH + 20}]
            pin VSS metal3 0 0.7 5.5 3.3
        } else {
            pin VDD metal3 [expr {$W - 2.5}] [expr {$BY0 + $TH + 10}] $W [expr {$BY0 + $TH + 20}]
            pin VSS metal3 [expr {$W - 5.5}] 0.7 $W 3.3
        }
    }
    # shields (metal4) across the array's width between the two risers
    foreach ysh $shields { capbank_h metal4 [expr {$xrr(P) - 0.4}] [expr {$xrr(N) + 0.4}] $ysh 0.6 }
    # VSS line of the pin rows (3.8) across, VDD line across the top; no VSS line under the
    # summing nodes' row (the cell's lower edge is 2 um below it)
    capbank_h metal3 3.0 [expr {$W - 3.0}] 3.8 0.6
    capbank_h metal3 0 $W $YVDD 1.0

    # PINS
    # bottom: OUTP, SUMP, VCM, SUMN, OUTN
    # (the pin rows 0.4 um wide: SUM 1.3 um under the VSS line, OUT 0.8 um from VCM)
    foreach {net x y} [list OUTP [expr {$Xc - 40}] 5.2 SUMP [expr {$Xc - 3}] 2.0 VCM $Xc 6.4 \
                           SUMN [expr {$Xc + 3}] 2.0 OUTN [expr {$Xc + 40}] 5.2] {
        lappend rowx($net) $x
        set xs $rowx($net)
        capbank_h metal3 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] [expr {[tcl::mathfunc::max {*}$xs] + 0.3}] $y 0.4
        capbank_via2 $x $y 0.6 0.6
        pin $net metal2 [expr {$x - 0.3}] 0 [expr {$x + 0.3}] [expr {$y + 0.3}]
    }
    # top: the control channel's nets, VINP leftmost and VINN rightmost
    set tpins [concat VINP $cnets]
    set tpins [lreplace $tpins end end VINN]
    set np [llength $tpins]
    set p 0
    foreach net $tpins {
        set x [expr {$Xc - ($np - 1) * 1.6 / 2.0 + $p * 1.6}]
        incr p
        set cn [expr {[string match VIN* $net] ? "VIN" : $net}]
        set y $ychan($cn)
        set xs [concat $x $chx($net)]
        capbank_h metal3 [expr {[tcl::mathfunc::min {*}$xs] - 0.25}] [expr {[tcl::mathfunc::max {*}$xs] + 0.25}] $y 0.4
        capbank_via2 $x $y 0.6 0.6
        pin $net metal2 [expr {$x - 0.3}] $y [expr {$x + 0.3}] $YTOP
    }
    puts "capbank: cell 0 0 $W $YTOP"
}
