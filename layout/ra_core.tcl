# ============================================================================
# ra_core.tcl -- op-amp, capacitor array and switches of one RA
# ============================================================================

source [file join [file dirname [info script]] draw.tcl]

start ra_core

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
# The switch row sits at the bottom, the array above its left part and the
# op-amp, flipped so that its pins face down, above its right part. Every
# join is made in one channel between them: Metal3 tracks along it, Metal4
# columns across it. Control lines and inputs leave the switch row on its
# own tracks, to the left edge and the bottom, so they never enter the
# channel.

set channel_y  6.5
set pitch      0.5
set half       0.12
set left       -92.0
set right      110.0
set bottom     -13.65

set caps_x     -75.86
set caps_y     26.78
set ota_x      79.04
set ota_y      163.6

place ra_switches xswitches 0 0
place ra_caps     xcaps     $caps_x $caps_y
place ota         xota      $ota_x  $ota_y v

# Pin centres of a drawn leaf, in um, from its .mag
proc pins {cell} {
    set scale 0.01
    set found [dict create]
    set file [open $cell.mag]
    foreach line [split [read $file] \n] {
        switch -- [lindex $line 0] {
            magscale { set scale [expr {0.01 * [lindex $line 1] / [lindex $line 2]}] }
            rlabel {
                lassign $line - layer x1 y1 x2 y2 - name
                dict set found $name [list [expr {($x1 + $x2) * $scale / 2}] \
                                           [expr {($y1 + $y2) * $scale / 2}]]
            }
        }
    }
    close $file
    return $found
}

set ota_pins    [pins ota]
set caps_pins   [pins ra_caps]
set switch_pins [pins ra_switches]

# ----------------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------------

proc cut {via x y {size 0.1}} {
    rect $via [expr {$x - $size}] [expr {$y - $size}] [expr {$x + $size}] [expr {$y + $size}]
}

proc column {x y1 y2} {
    global half
    rect metal4 [expr {$x - $half}] [expr {min($y1, $y2)}] [expr {$x + $half}] [expr {max($y1, $y2)}]
}

# Metal2 track of the switch row up to Metal4
proc tap {x y} {
    cut via2 $x $y
    rect metal3 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
    cut via3 $x $y
}

# Channel tracks: each net's slot, drawn over all the x it collects
array set slot {
    BSN 0     VRP  0
    BRN 1
    OUTN 2
    VSS 3.5
    OUTP 5
    BRP 6     FULL 6
    BSP 7     VCMI 7
    CMS 8
    VDDA 9.5
    VCP 11
    VCN 12
    VRN 13
    VBP 14
    VBN 15
}
set wide {VSS VDDA}
set reach [dict create]

proc track_y {net} {
    global slot channel_y pitch
    return [expr {$channel_y + $pitch * $slot($net)}]
}

proc join_track {net x} {
    global reach
    dict lappend reach $net $x
    cut via3 $x [track_y $net]
}

# ----------------------------------------------------------------------------
# Summing nodes
# ----------------------------------------------------------------------------
# XP and XN run on Metal5 above the channel, over a strip with no Metal3
# under it, and meet the op-amp's inputs where its pins come down. The
# array's XN bus is on its far side, so XN is the longer line; XP is
# placed above XN so that the array's XP drop never crosses it. From the
# switch row both rise at the same offset from the row's centre.

set summing_y [dict create XN [expr {$channel_y + 8.5}] XP [expr {$channel_y + 9.5}]]
set summing   [dict create]

# array buses: TopMetal1 down to a TopVia1 on the line
foreach net {XP XN} {
    lassign [dict get $caps_pins $net] px py
    set x [expr {$caps_x + $px}]
    set y [dict get $summing_y $net]
    rect metal6 [expr {$x - 1.0}] [expr {$y - 0.82}] [expr {$x + 1.0}] [expr {$caps_y + $py}]
    rect metal5 [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}]
    cut via5 $x $y 0.31
    dict lappend summing $net $x
}

# switch row: the ZP and ZN outputs, mirrored about the SHORT switch
foreach {net x} {XP -3.17 XN 21.10} {
    lassign [dict get $switch_pins $net] - ty
    set y [dict get $summing_y $net]
    tap $x $ty
    column $x [expr {$ty - 0.15}] [expr {$y + 0.15}]
    cut via4 $x $y
    dict lappend summing $net $x
}

# op-amp inputs: XP feeds INN
foreach {net pin} {XP INN XN INP} {
    lassign [dict get $ota_pins $pin] px py
    set x [expr {$ota_x + $px}]
    set y [dict get $summing_y $net]
    column $x [expr {$y - 0.15}] [expr {$ota_y - $py}]
    cut via4 $x $y
    dict lappend summing $net $x
}

dict for {net xs} $summing {
    set y [dict get $summing_y $net]
    rect metal5 [expr {[tcl::mathfunc::min {*}$xs] - 0.15}] [expr {$y - 0.15}] \
                [expr {[tcl::mathfunc::max {*}$xs] + 0.15}] [expr {$y + 0.15}]
}

# ----------------------------------------------------------------------------
# Array bottom plates, outputs and supplies
# ----------------------------------------------------------------------------

# array buses straight down to their tracks
foreach net {BSP BRP OUTP VSS OUTN BRN BSN} {
    lassign [dict get $caps_pins $net] px py
    set x [expr {$caps_x + $px}]
    column $x [expr {[track_y $net] - 0.15}] [expr {$caps_y + $py}]
    join_track $net $x
}

# switch row tracks up into the channel; VSS and VDDA run on to the
# op-amp's own supply pins
foreach {net x} {
    BSP  -58.0   BRP  -81.0   OUTP -2.3
    BSN   19.3   BRN  105.0   OUTN 20.23
} {
    lassign [dict get $switch_pins $net] - ty
    tap $x $ty
    column $x [expr {$ty - 0.15}] [expr {[track_y $net] + 0.15}]
    join_track $net $x
}
foreach net {VSS VDDA} {
    lassign [dict get $switch_pins $net] - ty
    set x [expr {$ota_x + [lindex [dict get $ota_pins $net] 0]}]
    tap $x $ty
    column $x [expr {$ty - 0.15}] [expr {[track_y $net] + 0.15}]
}

# op-amp pins down to their tracks; CMSENSE and CMIN are joined here
foreach {pin net} {
    VSS VSS  VDDA VDDA  OUTP OUTP  OUTN OUTN  CMREF VCMI  CMSENSE CMS  CMIN CMS
    VBP VBP  VBN VBN  VCP VCP  VCN VCN  FULL FULL  VRN VRN  VRP VRP
} {
    lassign [dict get $ota_pins $pin] px py
    set x [expr {$ota_x + $px}]
    column $x [expr {[track_y $net] - 0.15}] [expr {$ota_y - $py}]
    join_track $net $x
}

# tracks, with the op-amp's nets and the outputs on to the right edge
set to_edge {VSS VDDA OUTP OUTN VCMI VBP VBN VCP VCN FULL VRN VRP}
dict for {net xs} $reach {
    set y  [track_y $net]
    set w  [expr {$net in $wide ? 0.25 : $half}]
    set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.15}]
    set x2 [expr {$net in $to_edge ? $right : [tcl::mathfunc::max {*}$xs] + 0.15}]
    rect metal3 $x1 [expr {$y - $w}] $x2 [expr {$y + $w}]
    if {$net in $to_edge} {
        pin $net metal3 [expr {$right - 0.5}] [expr {$y - $w}] $right [expr {$y + $w}]
    }
}

# ----------------------------------------------------------------------------
# Switch row pins
# ----------------------------------------------------------------------------
# Global rows and the outer groups' rows run out on their own Metal2 to
# the left or right edge. The inputs of the bootstrapped pairs and the
# SHORT drive drop on Metal4 to the bottom edge, at the same offsets from
# the row's centre on both sides.

set inputs {SEL_SHA SEL_SHA_N SEL_CAL SEL_CAL_N SEL_LOOP SEL_LOOP_N ZERO ZERO_N
            SHORT SHORT_N CR_CM CR_CM_N CR_UP CR_UP_N CR_DOWN CR_DOWN_N}

proc port_class {net} {
    global inputs
    return [expr {$net in $inputs ? "input" : "inout"}]
}

foreach net {BSP SEL_SHA SEL_SHA_N SEL_CAL SEL_CAL_N SEL_LOOP SEL_LOOP_N ZERO
             ZERO_N VCM REFP REFN CR_CM CR_CM_N CR_DOWN CR_UP_N} {
    lassign [dict get $switch_pins $net] px py
    rect metal2 $left [expr {$py - $half}] $px [expr {$py + $half}]
    pin $net metal2 $left [expr {$py - $half}] [expr {$left + 0.5}] [expr {$py + $half}] [port_class $net]
}

foreach net {BSN CR_UP CR_DOWN_N} {
    lassign [dict get $switch_pins $net] px py
    rect metal2 $px [expr {$py - $half}] $right [expr {$py + $half}]
    pin $net metal2 [expr {$right - 0.5}] [expr {$py - $half}] $right [expr {$py + $half}] [port_class $net]
}

foreach {net x} {
    SHAP  -60.36  CALP -41.43  LOOPP -22.5  SHORT_N 7.5
    SHAN   78.29  CALN  59.36  LOOPN  40.43 SHORT  12.0
} {
    lassign [dict get $switch_pins $net] - ty
    tap $x $ty
    column $x $bottom [expr {$ty + 0.15}]
    pin $net metal4 [expr {$x - $half}] $bottom [expr {$x + $half}] [expr {$bottom + 0.5}] [port_class $net]
}

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------
# Only ra_core is saved. Writing every cell, as finish does, would rewrite
# the leaves that make layout drew and judges on their own.

select top cell
set bbox [box values]
puts [format "AREA ra_core %.1f x %.1f um" \
    [expr {[lindex $bbox 2] - [lindex $bbox 0]}] [expr {[lindex $bbox 3] - [lindex $bbox 1]}]]
save ra_core
gds write ra_core.gds
quit -noprompt
