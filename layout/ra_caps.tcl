# ============================================================================
# ra_caps.tcl -- common-centroid Cs, Cr and Cf array of one RA
# ============================================================================

source [file join [file dirname [info script]] draw.tcl]

start ra_caps

# ----------------------------------------------------------------------------
# Unit pattern
# ----------------------------------------------------------------------------
# Inner 9 x 15 units, top row first: S/s Cs, R/r Cr, F/f Cf of the positive
# and negative side, D a dummy. Every net is made of pairs that are
# point-symmetric about the centre unit, except Cr, whose fifteenth unit
# comes from a triad (R at -2/0, +1/+1, +1/-1, r mirrored), so every net's
# centroid is exactly the centre. A ring of dummies surrounds the pattern.

set pattern {
    {R r f S R s f s F S D s F S f}
    {F s r s F S s S r s R S s D S}
    {D R D S R s D f S r S r S s r}
    {s f s F D f r F R S s S f S F}
    {S s R s f R F D F r f s R s S}
    {F S f S s S r F R f D F s f s}
    {r s S r S r S f D s R S D R D}
    {S D s S R s r S s S F s r s F}
    {f S F s D S F s f s R S f r R}
}

# Top and bottom plate of each unit
array set plates {
    S {XP BSP}   s {XN BSN}
    R {XP BRP}   r {XN BRN}
    F {XP OUTP}  f {XN OUTN}
    D {VSS VSS}
}

# Metal3 tracks of the bottom plates under each row, bottom first
set tracks {BSP BRP OUTP VSS OUTN BRN BSN}

# ----------------------------------------------------------------------------
# Geometry (um)
# ----------------------------------------------------------------------------
# Top plates reach TopMetal1 lines in the gaps between rows, XP and XN in
# turn, so every unit can take either side. The row pitch holds a plate, a
# line and two TopMetal1 spacings (1.64). The column pitch leaves room for
# the TopVia1 pad that shorts a dummy's plates, 1.17 um from its contact.
# Bottom plates drop through a Metal5 tab, 0.81 um from the MIM, to Metal3
# tracks that run under their row, shielded by the plates, to Metal4 buses
# on the left.

set pitch_x  7.3
set pitch_y  8.4
set rows     [expr {[llength $pattern] + 2}]
set cols     [expr {[llength [lindex $pattern 0]] + 2}]
set track_y0 -2.1
set track_dy 0.7
set bus_x0   -9.0
set bus_dx   1.0

# Cf units are 1 % over the others, which centres g at 1.84
set units(S) [magic::gencell_makecell sg13g2::cap_cmim w 3.8 l 3.8]
set units(F) [magic::gencell_makecell sg13g2::cap_cmim w 3.82 l 3.82]

proc track_y {row net} {
    global tracks track_y0 track_dy pitch_y
    return [expr {$row * $pitch_y + $track_y0 + $track_dy * [lsearch $tracks $net]}]
}

# Line between row - 1 and row
proc line_net {row} {
    return [expr {$row % 2 ? "XP" : "XN"}]
}

# ----------------------------------------------------------------------------
# Units, plate stubs and bottom-plate tabs
# ----------------------------------------------------------------------------

set count [dict create]
set reach [dict create]
for {set row 0} {$row < $rows} {incr row} {
    for {set col 0} {$col < $cols} {incr col} {
        set kind D
        if {$row > 0 && $row < $rows - 1 && $col > 0 && $col < $cols - 1} {
            set kind [lindex $pattern [expr {$rows - 2 - $row}] [expr {$col - 1}]]
        }
        dict incr count $kind
        lassign $plates($kind) top bottom
        set x [expr {$col * $pitch_x}]
        set y [expr {$row * $pitch_y}]
        set unit $units([expr {[string toupper $kind] eq "F" ? "F" : "S"}])
        place $unit x$kind[dict get $count $kind]_${row}_$col $x $y
        rect metal6 [expr {$x - 1.7}] [expr {$y - 1.7}] [expr {$x + 1.7}] [expr {$y + 1.7}]

        # top plate to the line above or below
        if {$kind eq "D"} {
            rect metal5 [expr {$x - 3.65}] [expr {$y - 0.45}] [expr {$x - 2.5}] [expr {$y + 0.45}]
            rect via5   [expr {$x - 3.55}] [expr {$y - 0.33}] [expr {$x - 2.9}] [expr {$y + 0.33}]
            rect metal6 [expr {$x - 3.9}]  [expr {$y - 0.82}] [expr {$x - 1.7}] [expr {$y + 0.82}]
        } elseif {[line_net $row] eq $top} {
            rect metal6 [expr {$x - 0.82}] [expr {$y - $pitch_y / 2}] [expr {$x + 0.82}] $y
        } else {
            rect metal6 [expr {$x - 0.82}] $y [expr {$x + 0.82}] [expr {$y + $pitch_y / 2}]
        }

        # bottom plate to its track, or to the ring column's strap
        rect metal5 [expr {$x + 2.5}]  [expr {$y - 0.5}]  [expr {$x + 3.3}]  [expr {$y + 0.5}]
        rect via4   [expr {$x + 2.75}] [expr {$y - 0.2}]  [expr {$x + 3.15}] [expr {$y + 0.2}]
        if {($col == 0 || $col == $cols - 1) && $row > 0 && $row < $rows - 1} continue
        set ty [track_y $row $bottom]
        rect metal4 [expr {$x + 2.7}]  [expr {min($y - 0.25, $ty - 0.1)}] \
                    [expr {$x + 3.2}]  [expr {max($y + 0.25, $ty + 0.1)}]
        rect via3   [expr {$x + 2.85}] [expr {$ty - 0.1}] [expr {$x + 3.05}] [expr {$ty + 0.1}]
        dict set reach $row $bottom [expr {$x + 3.2}]
    }
}

# Ring columns: a Metal4 strap down each, joined by the ring rows' VSS
# tracks, so the inner rows' VSS tracks stop at their last dummy and the
# output tracks run beside fewer of them.
foreach col [list 0 [expr {$cols - 1}]] {
    set sx [expr {$col * $pitch_x + 2.95}]
    rect metal4 [expr {$sx - 0.25}] [track_y 0 VSS] [expr {$sx + 0.25}] [track_y [expr {$rows - 1}] VSS]
}

# ----------------------------------------------------------------------------
# Top-plate lines and buses
# ----------------------------------------------------------------------------

set xn_bus [expr {-1.7 - 2.2 - 1.64 - 2.0}]
set xp_bus [expr {($cols - 1) * $pitch_x + 3.3 + 1.0}]
set low    [expr {$pitch_y / 2 - 0.82}]
set high   [expr {($rows - 1.5) * $pitch_y + 0.82}]
for {set row 1} {$row < $rows} {incr row} {
    set ly [expr {($row - 0.5) * $pitch_y}]
    if {[line_net $row] eq "XP"} {
        rect metal6 [expr {$pitch_x - 1.7}] [expr {$ly - 0.82}] [expr {$xp_bus + 2.0}] [expr {$ly + 0.82}]
    } else {
        rect metal6 $xn_bus [expr {$ly - 0.82}] [expr {($cols - 2) * $pitch_x + 1.7}] [expr {$ly + 0.82}]
    }
}
rect metal6 $xp_bus $low [expr {$xp_bus + 2.0}] $high
rect metal6 $xn_bus $low [expr {$xn_bus + 2.0}] $high
pin XP metal6 $xp_bus [expr {$low - 2.0}] [expr {$xp_bus + 2.0}] $low
pin XN metal6 $xn_bus [expr {$low - 2.0}] [expr {$xn_bus + 2.0}] $low

# ----------------------------------------------------------------------------
# Bottom-plate tracks and buses
# ----------------------------------------------------------------------------

set bottom [expr {[track_y 0 BSP] - 0.15}]
set top    [expr {[track_y [expr {$rows - 1}] BSN] + 0.15}]
set index  0
foreach net $tracks {
    set bx [expr {$bus_x0 - $bus_dx * $index}]
    rect metal4 [expr {$bx - 0.25}] [expr {$bottom - 3.0}] [expr {$bx + 0.25}] $top
    pin $net metal4 [expr {$bx - 0.25}] [expr {$bottom - 3.0}] [expr {$bx + 0.25}] [expr {$bottom - 2.0}]
    for {set row 0} {$row < $rows} {incr row} {
        if {![dict exists $reach $row $net]} continue
        set ty [track_y $row $net]
        rect metal3 [expr {$bx - 0.25}] [expr {$ty - 0.1}] [dict get $reach $row $net] [expr {$ty + 0.1}]
        rect via3   [expr {$bx - 0.1}] [expr {$ty - 0.1}] [expr {$bx + 0.1}] [expr {$ty + 0.1}]
    }
    incr index
}

# ----------------------------------------------------------------------------
# Substrate tie under the VSS bus
# ----------------------------------------------------------------------------

set bx [expr {$bus_x0 - $bus_dx * [lsearch $tracks VSS]}]
set ty [expr {$bottom - 6.0}]
rect metal4 [expr {$bx - 0.25}] $ty [expr {$bx + 0.25}] [expr {$bottom - 3.0}]
rect ptap   [expr {$bx - 0.5}]  [expr {$ty - 1.0}]  [expr {$bx + 0.5}]  [expr {$ty + 1.0}]
rect ptapc  [expr {$bx - 0.18}] [expr {$ty - 0.8}]  [expr {$bx + 0.18}] [expr {$ty + 0.8}]
rect metal1 [expr {$bx - 0.3}]  [expr {$ty - 0.9}]  [expr {$bx + 0.3}]  [expr {$ty + 0.9}]
foreach via {via1 via2 via3} metal {metal2 metal3 metal4} {
    rect $metal [expr {$bx - 0.3}] [expr {$ty - 0.3}] [expr {$bx + 0.3}] [expr {$ty + 0.3}]
    rect $via   [expr {$bx - 0.15}] [expr {$ty - 0.15}] [expr {$bx + 0.15}] [expr {$ty + 0.15}]
}

foreach kind {S s R r F f D} {
    puts "UNITS $kind [dict get $count $kind]"
}
finish ra_caps
quit -noprompt
