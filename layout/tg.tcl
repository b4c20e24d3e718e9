# via1 with its metal1 and metal2 pads, centred on (x, y)
proc tg_via1 {x y} {
    set h 0.16
    rect metal1 [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    rect metal2 [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# empty the edit cell: a cell loaded from an earlier run's .mag keeps its paint and subcells
proc tg_clear {} {
    box -2000um -2000um 2000um 2000um
    select area
    catch {delete}
    select clear
    box 0 0 0 0
}

proc draw_storc_tg {} {
    new_cell storc_tg
    tg_clear
    set W 2.95          ;# tile pitch: the pfet generator's n-well width, so wells abut
    set H 34.5
    set xc [expr {$W / 2.0}]
    # nfet centred at (xc, 6.2); generator origin is 1.05 / 5.785 from its box centre
    set bn [device sky130_fd_pr__nfet_01v8_lvt xmn [expr {$xc - 1.05}] [expr {6.2 - 5.785}] \
                w 10 l 0.15 nf 2 topc 1 botc 0]
    set yn [expr {([lindex $bn 1] + [lindex $bn 3]) / 2.0}]
    # pfet centred at (xc, 23.52): its n-well starts 0.53 um above the nfet's p-tap ring
    set bp [device sky130_fd_pr__pfet_01v8_lvt xmp [expr {$xc - 1.21}] [expr {23.52 - 10.655}] \
                w 20 l 0.35 nf 2 topc 0 botc 1]
    set yp [expr {([lindex $bp 1] + [lindex $bp 3]) / 2.0}]
    set xn [expr {([lindex $bn 0] + [lindex $bn 2]) / 2.0}]
    set xp [expr {([lindex $bp 0] + [lindex $bp 2]) / 2.0}]
    if {abs($xn - $xc) > 0.001 || abs($xp - $xc) > 0.001 || abs($yn - 6.2) > 0.001 || abs($yp - 23.52) > 0.001} {
        error "storc_tg: devices not where expected: $bn / $bp"
    }

    # n-well up to the tile's top edge, so that a row flipped above (sharing the VDD rail) joins it
    rect nwell 0 [expr {$H - 1.0}] $W $H
    # rails and tap ties
    rect metal1 0 0 $W 0.64
    rect viali [expr {$xc - 0.9}] [expr {$yn - 5.87}] [expr {$xc + 0.9}] [expr {$yn - 5.70}]
    rect metal1 0 [expr {$H - 0.6}] $W $H
    rect viali [expr {$xc - 0.9}] [expr {$yp + 10.57}] [expr {$xc + 0.9}] [expr {$yp + 10.74}]

    # EN: the nfet's two gate contacts (one below, one above the fingers) joined round the left
    rect metal1 [expr {$xc - 0.975}] [expr {$yn - 5.39}] [expr {$xc - 0.095}] [expr {$yn - 5.16}]
    rect metal1 [expr {$xc - 0.975}] [expr {$yn - 5.39}] [expr {$xc - 0.805}] [expr {$yn + 5.48}]
    rect metal1 [expr {$xc - 0.975}] [expr {$yn + 5.16}] [expr {$xc + 1.21}] [expr {$yn + 5.48}]
    tg_via1 [expr {$xc + 0.88}] [expr {$yn + 5.32}]
    # ENB: the pfet's two gate contacts (both below the fingers) joined
    rect metal1 [expr {$xc - 0.475}] [expr {$yp - 10.345}] [expr {$xc + 1.21}] [expr {$yp - 10.025}]
    tg_via1 [expr {$xc + 0.88}] [expr {$yp - 10.185}]

    # A: outer strips to a spine at the left edge, 1 um clear of B's (open-state coupling)
    set ya0 [expr {$yn - 4.84}]
    set ya1 [expr {$yp + 10.02}]
    rect metal2 0.1 [expr {$ya0 - 0.16}] 0.42 [expr {$ya1 + 0.16}]
    tg_via1 [expr {$xc - 0.48}] $ya0
    tg_via1 [expr {$xc + 0.48}] $ya0
    rect metal2 0.1 [expr {$ya0 - 0.16}] [expr {$xc + 0.64}] [expr {$ya0 + 0.16}]
    tg_via1 [expr {$xc - 0.64}] $ya1
    tg_via1 [expr {$xc + 0.64}] $ya1
    rect metal2 0.1 [expr {$ya1 - 0.16}] [expr {$xc + 0.80}] [expr {$ya1 + 0.16}]

    # B: middle strips; a metal2 spine over the pfet only, over the nfet it would couple to A
    set yb0 [expr {$yn + 3.2}]
    set yb1 [expr {$yp + 9.0}]
    rect metal2 [expr {$xc - 0.16}] $yb0 [expr {$xc + 0.16}] $yb1
    for {set y [expr {$yb0 + 0.16}]} {$y < $yn + 4.9} {set y [expr {$y + 1.0}]} { tg_via1 $xc $y }
    for {set y [expr {$yp - 9.5}]} {$y <= $yb1} {set y [expr {$y + 1.0}]} { tg_via1 $xc $y }

    # ports
    pin A metal2 0.1 [expr {$yn}] 0.42 [expr {$yn + 1.0}]
    pin B metal2 [expr {$xc - 0.16}] [expr {$yb0}] [expr {$xc + 0.16}] [expr {$yb0 + 1.0}]
    pin EN metal2 [expr {$xc + 0.72}] [expr {$yn + 5.16}] [expr {$xc + 1.04}] [expr {$yn + 5.48}]
    pin ENB metal2 [expr {$xc + 0.72}] [expr {$yp - 10.345}] [expr {$xc + 1.04}] [expr {$yp - 10.025}]
    pin VSS metal1 0 0 $W 0.64
    pin VDD metal1 0 [expr {$H - 0.6}] $W $H
}
