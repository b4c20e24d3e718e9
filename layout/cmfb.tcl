set cmfb_W 38.52          ;# cell width: 6 unit columns (5.86 um plates) with 0.44 / 0.54 um gaps, 1.4 um centre gap
set cmfb_ay0 19.5         ;# bottom of the MIM array

# Paint on side SIDE (P: as given; N: mirrored about the cell's vertical centre line).
proc cmfb_rect {side layer x0 y0 x1 y1} {
    global cmfb_W
    if {$side eq "N"} {
        set t [expr {$cmfb_W - $x1}]
        set x1 [expr {$cmfb_W - $x0}]
        set x0 $t
    }
    rect $layer $x0 $y0 $x1 $y1
}

# A kit device placed as on side P with its generator origin at (x, y); on side N the mirror image.
proc cmfb_dev {side type inst x y args} {
    global cmfb_W
    if {$side eq "P"} {
        return [device $type $inst $x $y {*}$args]
    }
    # the generator's box around its origin (x from -0.265 to 1.845 for the nfet, to 2.045 for
    # the pfet): put the mirrored box in place, then flip the device inside it
    set dx1 [expr {[string match *pfet* $type] ? 2.045 : 1.845}]
    set nx [expr {$cmfb_W - $x - $dx1 + 0.265}]
    set bb [device $type $inst $nx $y {*}$args]
    select cell $inst
    sideways
    select clear
    return $bb
}

# One MIM unit with its plate's lower-left corner at (px, py) on side P; FLIP puts its bottom-plate
# contact strip on the left. On side N the unit is mirrored.
proc cmfb_mim {side inst px py flip} {
    global cmfb_W
    if {$side eq "N"} {
        set px [expr {$cmfb_W - $px - 5.86}]
        set flip [expr {!$flip}]
    }
    device sky130_fd_pr__cap_mim_m3_1 $inst $px $py w 4 l 4
    if {$flip} {
        select cell $inst
        sideways
        select clear
    }
}

# A via (via1, via2 or via3) over the rectangle, with both metals grown 0.04 um around it
# (the one-direction overlap of via.5a, via2.4a, via3.4a).
proc cmfb_via {side layer x0 y0 x1 y1} {
    set metals [dict get {via1 {m1 m2} via2 {m2 m3} via3 {m3 m4}} $layer]
    foreach m $metals {
        cmfb_rect $side $m [expr {$x0 - 0.04}] [expr {$y0 - 0.04}] [expr {$x1 + 0.04}] [expr {$y1 + 0.04}]
    }
    cmfb_rect $side $layer $x0 $y0 $x1 $y1
}

# Metal1 -> metal2 -> metal3 stack at x (centre), via1 on [y, y+0.4], via2 on [y+0.6, y+1.0].
proc cmfb_stack12 {side x y} {
    set a [expr {$x - 0.2}]
    set b [expr {$x + 0.2}]
    cmfb_via $side via1 $a $y $b [expr {$y + 0.4}]
    cmfb_rect $side m2 [expr {$a - 0.04}] [expr {$y - 0.04}] [expr {$b + 0.04}] [expr {$y + 1.04}]
    cmfb_via $side via2 $a [expr {$y + 0.6}] $b [expr {$y + 1.0}]
}

# The drawing of one side (the other is its mirror image).
proc cmfb_side {s} {
    global cmfb_ay0
    set ay0 $cmfb_ay0
    set yn 3.6            ;# nfet generator origin
    set yp 8.6            ;# pfet generator origin
    # unit rows 5.6 um apart between bottom plates (capm.11), 4.9 um on the CC plate (capm.2a)
    set rows [list $ay0 [expr {$ay0 + 5.6}] [expr {$ay0 + 10.5}] [expr {$ay0 + 15.4}] \
                  [expr {$ay0 + 20.3}] [expr {$ay0 + 25.9}]]
    # columns: outer dummy (strip right), c0 (strip left), c1 (strip right)
    set cols {0.0 6.3 12.7}
    set flips {0 1 0}

    # MIM ARRAY
    for {set r 0} {$r < 6} {incr r} {
        for {set c 0} {$c < 3} {incr c} {
            set px [lindex $cols $c]
            set py [lindex $rows $r]
            set f [lindex $flips $c]
            if {$c == 0 || $r == 5} {
                set role D
            } elseif {$r == 0} {
                set role S
            } else {
                set role C
            }
            cmfb_mim $s c${role}${s}_${r}_${c} $px $py $f
            if {$role eq "D"} {
                # dummy: top plate tied to its own bottom-plate strip (VSS)
                if {$f} {
                    cmfb_rect $s m4 [expr {$px + 0.4}] [expr {$py + 1.5}] [expr {$px + 1.95}] [expr {$py + 2.9}]
                } else {
                    cmfb_rect $s m4 [expr {$px + 3.9}] [expr {$py + 1.5}] [expr {$px + 5.46}] [expr {$py + 2.9}]
                }
            }
        }
    }
    set ytop [expr {[lindex $rows 5] + 4.4}]
    # dummy plates (VSS): outer column and top row, one metal3 piece
    cmfb_rect $s m3 0 $ay0 5.86 $ytop
    cmfb_rect $s m3 0 [lindex $rows 5] 19.26 $ytop
    # CMFB: the CC bottom plate, one metal3 piece across both sides and the centre gap
    cmfb_rect $s m3 6.3 [lindex $rows 1] 19.26 [expr {[lindex $rows 4] + 4.4}]
    # CS bottom plate BP: both row-0 units
    cmfb_rect $s m3 6.3 $ay0 18.56 [expr {$ay0 + 4.4}]

    # OUTP: CC top plates; a strap down each column, bridges across the c0-c1 corridor
    set y1 [expr {[lindex $rows 1] + 0.5}]
    set y4 [expr {[lindex $rows 4] + 3.9}]
    cmfb_rect $s m4 9.46 $y1 10.46 $y4
    cmfb_rect $s m4 14.4 $y1 15.4 $y4
    for {set r 1} {$r < 5} {incr r} {
        set py [lindex $rows $r]
        cmfb_rect $s m4 11.6 [expr {$py + 1.5}] 13.2 [expr {$py + 2.9}]
    }
    # OUTP leaves the array down the corridor between the CS units (metal4), then metal3
    cmfb_rect $s m4 12.18 16.86 12.68 [expr {[lindex $rows 1] + 2.9}]
    cmfb_rect $s m3 10.855 16.86 12.72 17.34
    cmfb_rect $s via3 12.18 16.9 12.68 17.3
    cmfb_rect $s m3 10.855 8.6 11.255 17.34

    # TP: CS top plates; metal4 tongues below the array, joined on metal3
    foreach {xa xb} {9.7 10.5 13.7 14.5} {
        cmfb_rect $s m4 $xa 17.76 $xb [expr {$ay0 + 0.9}]
        cmfb_rect $s via3 [expr {$xa + 0.04}] 17.8 [expr {$xb - 0.04}] 18.2
    }
    cmfb_rect $s m3 7.155 17.76 14.5 18.24
    cmfb_rect $s m3 7.155 8.6 7.555 18.2

    # BP: a tongue of the CS plate, down to the switches
    cmfb_rect $s m3 17.1 16.4 17.7 $ay0
    cmfb_rect $s m3 14.555 16.4 17.7 16.8
    cmfb_rect $s m3 14.555 8.6 14.955 16.8

    # SWITCHES S3 (VCM|TP), S1 (TP|OUTP), S4 (VCMB|BP), S2 (BP|CMFB)
    set tgs {S3 4.615 PH2 S1 8.315 PH1 S4 12.015 PH2 S2 15.715 PH1}
    foreach {sw o ph} $tgs {
        cmfb_dev $s sky130_fd_pr__nfet_01v8_lvt X${sw}${s}N $o $yn w 1 l 0.15 \
            topc 0 botc 1 viagl 100 viagr 100
        cmfb_dev $s sky130_fd_pr__pfet_01v8_lvt X${sw}${s}P $o $yp w 2 l 0.35 \
            topc 1 botc 0 viagl 100 viagr 100
        # source/drain: the left and right lines join the nfet's strips to the pfet's
        cmfb_rect $s m1 [expr {$o + 0.455}] [expr {$yn + 1.7}] [expr {$o + 0.685}] [expr {$yp + 0.55}]
        cmfb_rect $s m1 [expr {$o + 0.895}] [expr {$yn + 1.7}] [expr {$o + 1.125}] 8.4
        cmfb_rect $s m1 [expr {$o + 0.895}] 8.0 [expr {$o + 1.325}] 8.4
        cmfb_rect $s m1 [expr {$o + 1.095}] 8.0 [expr {$o + 1.325}] [expr {$yp + 0.55}]
        # guard rings: nfet's to the VSS bus, pfet's to the VDD bus
        foreach dx {0 1.58} {
            set xr [expr {$o + $dx}]
            cmfb_rect $s m1 [expr {$xr - 0.115}] 2.6 [expr {$xr + 0.115}] [expr {$yn + 0.2}]
            cmfb_via $s via1 [expr {$xr - 0.13}] 2.67 [expr {$xr + 0.13}] 2.93
        }
        foreach dx {0 1.78} {
            set xr [expr {$o + $dx}]
            cmfb_rect $s m1 [expr {$xr - 0.115}] [expr {$yp + 3.1}] [expr {$xr + 0.115}] 12.9
            cmfb_via $s via1 [expr {$xr - 0.13}] 12.57 [expr {$xr + 0.13}] 12.83
        }
        # gates: nfet down to PH1 / PH2, pfet up to PH1B / PH2B
        if {$ph eq "PH1"} {
            set nb {1.8 2.2}
            set pb {13.3 13.7}
        } else {
            set nb {1.1 1.5}
            set pb {14.0 14.4}
        }
        cmfb_rect $s m1 [expr {$o + 0.645}] [lindex $nb 0] [expr {$o + 0.935}] [expr {$yn + 0.6}]
        cmfb_via $s via1 [expr {$o + 0.66}] [expr {[lindex $nb 0] + 0.07}] [expr {$o + 0.92}] [expr {[lindex $nb 1] - 0.07}]
        cmfb_rect $s m1 [expr {$o + 0.735}] [expr {$yp + 2.7}] [expr {$o + 1.045}] [lindex $pb 1]
        cmfb_via $s via1 [expr {$o + 0.76}] [expr {[lindex $pb 0] + 0.07}] [expr {$o + 1.02}] [expr {[lindex $pb 1] - 0.07}]
    }
    # source/drain stubs to the metal3 lines (TP, OUTP, BP) and to the VCM / VCMB buses
    cmfb_rect $s m1 5.51 8.0 9.0 8.4           ;# S3 right and S1 left: TP
    cmfb_stack12 $s 7.355 8.0
    cmfb_rect $s m1 9.21 8.0 11.255 8.4        ;# S1 right: OUTP
    cmfb_stack12 $s 11.055 8.0
    cmfb_rect $s m1 12.91 8.0 16.4 8.4         ;# S4 right and S2 left: BP
    cmfb_stack12 $s 14.755 8.0
    cmfb_rect $s m1 16.61 8.0 19.26 8.4        ;# S2 right: CMFB (stack at the centre)
    cmfb_via $s via1 5.055 6.57 5.315 6.83    ;# S3 left: VCM
    cmfb_via $s via1 12.455 7.37 12.715 7.63  ;# S4 left: VCMB
}

proc draw_storc_cmfb {} {
    global cmfb_W cmfb_ay0
    new_cell storc_cmfb
    # new_cell keeps what an earlier run left in build/layout/storc_cmfb.mag: clear it
    box -10um -10um 100um 100um
    select area
    delete
    select clear
    set W $cmfb_W
    set ay0 $cmfb_ay0
    set xc [expr {$W / 2.0}]
    cmfb_side P
    cmfb_side N

    # CMFB: down the centre gap; to the left edge under the dummy column from a via2 in the
    # row gap, 0.25 um from the MIMs (capm.8 asks 0.1)
    rect m3 [expr {$xc - 0.25}] 8.6 [expr {$xc + 0.25}] [expr {$ay0 + 5.6}]
    cmfb_stack12 P $xc 8.0
    set yg [expr {$ay0 + 10.05}]
    cmfb_via P via2 6.9 [expr {$yg}] 7.3 [expr {$yg + 0.4}]
    rect m2 0 [expr {$yg - 0.1}] 7.34 [expr {$yg + 0.5}]
    # OUTP and OUTN to the left edge
    rect m2 0 15.6 11.255 16.2
    cmfb_via P via2 10.855 15.7 11.255 16.1
    rect m2 0 16.5 [expr {$W - 10.855}] 17.1
    cmfb_via N via2 10.855 16.6 11.255 17.0

    # buses (metal2)
    rect m2 0 2.5 [expr {$W - 4.0}] 3.1              ;# VSS (nfet guard rings)
    rect m2 4.9 1.1 [expr {$W - 4.9}] 1.5            ;# PH2 (nfet gates of S3, S4)
    rect m2 4.9 1.8 [expr {$W - 4.9}] 2.2            ;# PH1 (nfet gates of S1, S2)
    rect m2 0 6.4 [expr {$W - 4.8}] 7.0              ;# VCM
    rect m2 12.3 7.3 [expr {$W - 12.3}] 7.7          ;# VCMB
    rect m2 4.2 12.4 $W 13.0                         ;# VDD (pfet guard rings)
    rect m2 5.1 13.3 [expr {$W - 2.52}] 13.7         ;# PH1B (pfet gates of S1, S2)
    rect m2 5.1 14.0 [expr {$W - 3.42}] 14.4         ;# PH2B (pfet gates of S3, S4)

    # bottom stripes (metal3) from the pins up to their buses
    set sx [dict create VSS {0 2.0} PH2 {17.5 18.1} VCMB [list [expr {$xc - 0.3}] [expr {$xc + 0.3}]] \
        PH1 {20.42 21.02} PH2B [list [expr {$W - 4.02}] [expr {$W - 3.42}]] \
        PH1B [list [expr {$W - 3.12}] [expr {$W - 2.52}]] VDD [list [expr {$W - 2.0}] $W]]
    set top [dict create VSS $ay0 PH2 1.5 VCMB 7.7 PH1 2.2 PH2B 14.4 PH1B 13.7 VDD 13.0]
    set via [dict create VSS {2.6 3.0} PH2 {1.1 1.5} VCMB {7.3 7.7} PH1 {1.8 2.2} PH2B {14.0 14.4} \
        PH1B {13.3 13.7} VDD {12.5 12.9}]
    foreach n {VSS PH2 VCMB PH1 PH2B PH1B VDD} {
        lassign [dict get $sx $n] x0 x1
        rect m3 $x0 0 $x1 [dict get $top $n]
        lassign [dict get $via $n] v0 v1
        cmfb_via P via2 [expr {$x0 + 0.1}] $v0 [expr {$x1 - 0.1}] $v1
        pin $n m3 $x0 0 $x1 1.2
    }
    # pins on the left edge
    pin VCM m2 0 6.4 1.2 7.0
    pin CMFB m2 0 [expr {$ay0 + 9.95}] 1.2 [expr {$ay0 + 10.55}]
    pin OUTP m2 0 15.6 1.2 16.2
    pin OUTN m2 0 16.5 1.2 17.1
}
