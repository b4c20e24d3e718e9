snap internal
drc off

# Start a new cell NAME as the edit cell (any earlier copy is dropped).
proc new_cell {name} {
    load $name -silent
    select top cell
    catch {delete}
    box 0 0 0 0
}

# Paint LAYER over the rectangle (x0, y0)-(x1, y1).
proc rect {layer x0 y0 x1 y1} {
    box ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

# A port: paint LAYER over the rectangle and label it NAME (a port of the cell, on metal).
proc pin {name layer x0 y0 x1 y1} {
    rect $layer $x0 $y0 $x1 $y1
    label $name c $layer
    port make
}

# Kit device from magic::gencell, generator origin at (x, y); returns its bounding box in um:
# wire to that, not to (x, y)
proc device {type inst x y args} {
    box ${x}um ${y}um ${x}um ${y}um
    magic::gencell sky130::$type $inst {*}$args
    select clear
    select cell $inst
    set bb [box values]
    select clear
    set sc [cif scale out]
    return [lmap v $bb {expr {round($v * $sc * 1000) / 1000.0}}]
}

# Place cell CELL as instance INST with the lower-left corner of its bounding box at (x, y).
# Returns the instance's bounding box in um.
proc place {cell inst x y} {
    set sc [cif scale out]
    box ${x}um ${y}um ${x}um ${y}um
    getcell $cell
    identify $inst
    select clear
    select cell $inst
    set bb [box values]
    select clear
    return [lmap v $bb {expr {round($v * $sc * 1000) / 1000.0}}]
}

# The rectangle (um, in the cell's own coordinates) of the shape labelled NAME in cell CELL.
proc label_rect {cell name} {
    set top [cellname list self]
    set sc [cif scale out]
    load $cell -silent
    box 0 0 0 0
    findlabel $name
    set r [box values]
    load $top -silent
    return [lmap v $r {expr {round($v * $sc * 1000) / 1000.0}}]
}
