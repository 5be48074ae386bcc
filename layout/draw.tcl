# ============================================================================
# draw.tcl -- paint, label and save helpers for the layout scripts
# ============================================================================

# Fresh top cell; an old .mag would be loaded and painted over
proc start {cell} {
    file delete -force $cell.mag $cell.gds
    load $cell -silent
}

# Rectangle in um
proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# Place a generated device with its origin at x, y (um)
proc place {cell name x y {orient 0}} {
    box values 0 0 0 0
    if {$orient == 0} {
        getcell $cell child 0 0 parent ${x}um ${y}um
    } else {
        getcell $cell $orient child 0 0 parent ${x}um ${y}um
    }
    identify $name
}

# Port on a metal rectangle of the top cell
proc pin {name layer x1 y1 x2 y2 {class inout}} {
    rect $layer $x1 $y1 $x2 $y2
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make
    port class $class
}

# Write the top cell, its device cells and a GDS copy
proc finish {cell} {
    select top cell
    set bbox [box values]
    puts [format "AREA %s %.1f x %.1f um" $cell \
        [expr {([lindex $bbox 2] - [lindex $bbox 0])}] \
        [expr {([lindex $bbox 3] - [lindex $bbox 1])}]]
    writeall force
    gds write $cell.gds
}
