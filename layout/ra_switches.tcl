# ============================================================================
# ra_switches.tcl -- bootstrapped and reference switches of one RA
# ============================================================================

source [file join [file dirname [info script]] draw.tcl]

start ra_switches

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
# One row of devices, gates up, over one channel of Metal2 tracks. Sources
# and drains drop straight down on Metal1 and gates on Metal3, so no wire
# crosses another on its own layer. The negative half is drawn from the
# same lists as the positive one with x negated about the SHORT switch in
# the middle, so each pair sees the same junctions, wells, tracks and boost
# capacitor. The schematic has no dummy switches, so none are drawn.

set gap       0.5
set group_gap 1.0
set diff_y    0.31

# Tracks, top first: the local rows are shared by all switches, each using
# its own span; the global rows run along the cell. BSP and BSN share a
# row, one on each side, so the halves stay mirror images.
set local_rows  {CB CT G Z GM IN OUT CLK CLKN}
set global_rows {VSS VDDA {BSP BSN} SEL_SHA SEL_SHA_N SEL_CAL SEL_CAL_N
                 SEL_LOOP SEL_LOOP_N ZERO ZERO_N VCM REFP REFN CR_CM CR_CM_N}

set ports {VDDA VSS SHAP SHAN CALP CALN LOOPP LOOPN VCM REFP REFN XP XN
           OUTP OUTN BSP BSN BRP BRN}
set inputs {SEL_SHA SEL_SHA_N SEL_CAL SEL_CAL_N SEL_LOOP SEL_LOOP_N ZERO
            ZERO_N SHORT SHORT_N CR_CM CR_CM_N CR_UP CR_UP_N CR_DOWN CR_DOWN_N}

proc row_y {row} {
    return [expr {-0.5 - 0.5 * $row}]
}

# ----------------------------------------------------------------------------
# Mirrored drawing
# ----------------------------------------------------------------------------

set axis 0.0
set sign 1

proc mx {x} {
    global axis sign
    return [expr {$axis + $sign * $x}]
}

proc mrect {layer x1 y1 x2 y2} {
    set a [mx $x1]
    set b [mx $x2]
    rect $layer [format %.3f [expr {min($a, $b)}]] [format %.3f $y1] \
                [format %.3f [expr {max($a, $b)}]] [format %.3f $y2]
}

# Cell whose bounding box spans x1..x2 in local x, bottom at y
proc device {cell x1 x2 y} {
    global sign
    set left [expr {$sign > 0 ? [mx $x1] : [mx $x2]}]
    box values 0 0 0 0
    getcell $cell child ll parent [format %.3f $left]um [format %.3f $y]um
}

# ----------------------------------------------------------------------------
# Tracks
# ----------------------------------------------------------------------------

set vias   [dict create]
set rows   [dict create]
set nets   [dict create]

# Track of a role of the current group: a global net or a local row
proc track {role} {
    global roles local_rows global_rows group
    set net [expr {[dict exists $roles $role] ? [dict get $roles $role] : $role}]
    set index [llength $local_rows]
    foreach entry $global_rows {
        if {$net in $entry} { return [list $net $index $net] }
        incr index
    }
    return [list $group.$role [lsearch $local_rows $role] $net]
}

# Metal3 link at x from one track to another
proc jumper {x from to} {
    global vias rows
    set y1 [row_y [dict get $rows $from]]
    set y2 [row_y [dict get $rows $to]]
    set x [format %.3f $x]
    rect metal3 [expr {$x - 0.12}] [expr {min($y1, $y2) - 0.15}] [expr {$x + 0.12}] [expr {max($y1, $y2) + 0.15}]
    foreach y [list $y1 $y2] {
        rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    }
    dict lappend vias $from $x
    dict lappend vias $to $x
}

# Drop from a terminal at local x down to the track of role
proc drop {layer x top role} {
    global vias rows nets
    lassign [track $role] key row net
    set y [row_y $row]
    if {$layer eq "metal1"} {
        mrect metal1 [expr {$x - 0.13}] [expr {$y - 0.15}] [expr {$x + 0.13}] $top
        mrect via1   [expr {$x - 0.1}]  [expr {$y - 0.1}]  [expr {$x + 0.1}]  [expr {$y + 0.1}]
    } else {
        mrect metal3 [expr {$x - 0.12}] [expr {$y - 0.15}] [expr {$x + 0.12}] $top
        mrect via2   [expr {$x - 0.1}]  [expr {$y - 0.1}]  [expr {$x + 0.1}]  [expr {$y + 0.1}]
    }
    dict lappend vias $key [mx $x]
    dict set rows $key $row
    dict set nets $key $net
}

# ----------------------------------------------------------------------------
# Elements of a row
# ----------------------------------------------------------------------------
# mos TYPE GATE W L NF {COLUMN ROLES} [WELL]: W per finger, columns left
# to right. tap TYPE ROLE [WELL], skip DX, cb and ct mark where the boost
# capacitor's plates come down.

proc mos {type gate w l nf columns {well ""}} {
    global cursor diff_y gap
    set pitch [expr {$l + 0.38}]
    set width [expr {0.3 + $nf * $pitch}]
    set cell [magic::gencell_makecell sg13g2::sg13_lv_$type w $w l $l nf $nf \
        topc 1 botc 0 conn_gates 1 viasrc 0 viadrn 0 viagate 0]
    set x1 $cursor
    set x2 [expr {$cursor + $width}]
    set top [expr {$diff_y + $w}]
    if {$type eq "pmos"} {
        device $cell [expr {$x1 - 0.31}] [expr {$x2 + 0.31}] 0
        well $well $x1 $x2 $top
    } else {
        device $cell $x1 $x2 [expr {$diff_y - 0.18}]
    }
    set column 0
    foreach role $columns {
        drop metal1 [expr {$x1 + 0.15 + $column * $pitch}] [expr {$diff_y + 0.1}] $role
        incr column
    }

    # gate: Metal1 pad on the strap, stacked up to a Metal3 drop
    set xc [expr {($x1 + $x2) / 2}]
    mrect metal1 [expr {$xc - 0.15}] [expr {$top + 0.14}] [expr {$xc + 0.15}] [expr {$top + 0.44}]
    mrect metal2 [expr {$xc - 0.15}] [expr {$top + 0.14}] [expr {$xc + 0.15}] [expr {$top + 0.64}]
    mrect via1   [expr {$xc - 0.1}]  [expr {$top + 0.19}] [expr {$xc + 0.1}]  [expr {$top + 0.39}]
    mrect via2   [expr {$xc - 0.1}]  [expr {$top + 0.19}] [expr {$xc + 0.1}]  [expr {$top + 0.39}]
    drop metal3 $xc [expr {$top + 0.44}] $gate
    set cursor [expr {$x2 + $gap}]
}

proc tap {type role {well ""}} {
    global cursor diff_y gap
    set x1 $cursor
    set x2 [expr {$cursor + 0.5}]
    set xc [expr {$cursor + 0.25}]
    set top [expr {$diff_y + 1.0}]
    mrect ${type}    $x1 $diff_y $x2 $top
    mrect [string map {sd sc} $type] [expr {$xc - 0.08}] [expr {$diff_y + 0.08}] [expr {$xc + 0.08}] [expr {$top - 0.08}]
    if {$well ne ""} { well $well $x1 $x2 $top }
    drop metal1 $xc [expr {$top - 0.03}] $role
    set cursor [expr {$x2 + $gap}]
}

proc skip {dx} {
    global cursor
    set cursor [expr {$cursor + $dx}]
}

proc cb {} {
    global cursor marks gap
    dict set marks cb [expr {$cursor - $gap / 2}]
}

# The CT island needs a gap clear of gate drops
proc ct {} {
    global cursor marks
    dict set marks ct [expr {$cursor + 0.2}]
    set cursor [expr {$cursor + 1.0}]
}

# N-well spans, painted when the group is done
proc well {name x1 x2 top} {
    global wells
    set x1 [expr {$x1 - 0.31}]
    set x2 [expr {$x2 + 0.31}]
    set top [expr {$top + 0.31}]
    if {[dict exists $wells $name]} {
        lassign [dict get $wells $name] a b c
        set x1 [expr {min($x1, $a)}]
        set x2 [expr {max($x2, $b)}]
        set top [expr {max($top, $c)}]
    }
    dict set wells $name [list $x1 $x2 $top]
}

# ----------------------------------------------------------------------------
# Boost capacitor
# ----------------------------------------------------------------------------
# The bottom plate (CB) drops by a via stack in a gap between devices, and
# the top plate (CT) through a TopVia1 on a Metal5 island beside the plate,
# 1.4 um from the MIM contact. The plate is centred at y = -1.5 so that the
# TopMetal1 strap to the island, on the CT row, stays on the MIM contact.

proc boost {size} {
    global marks caps
    set x_ct  [dict get $marks ct]
    set x_cb  [dict get $marks cb]
    set half  [expr {$size / 2.0 + 0.6}]
    set right [expr {$x_ct - 0.91}]
    set xc    [expr {$right - $half}]
    set yc    -1.5
    if {![dict exists $caps $size]} {
        dict set caps $size [magic::gencell_makecell sg13g2::cap_cmim w $size l $size]
    }
    device [dict get $caps $size] [expr {$xc - $half}] [expr {$xc + $half}] [expr {$yc - $half}]
    set inner [expr {$size / 2.0 - 0.2}]
    mrect metal6 [expr {$xc - $inner}] [expr {$yc - $inner}] [expr {$xc + $inner}] [expr {$yc + $inner}]

    set y [row_y 1]
    mrect metal6 [expr {$xc + $inner - 0.8}] [expr {$y - 0.82}] [expr {$x_ct + 0.7}] [expr {$y + 0.82}]
    mrect metal5 [expr {$x_ct - 0.5}]  [expr {$y - 0.5}]  [expr {$x_ct + 0.5}]  [expr {$y + 0.5}]
    mrect via5   [expr {$x_ct - 0.31}] [expr {$y - 0.31}] [expr {$x_ct + 0.31}] [expr {$y + 0.31}]
    stack $x_ct $y CT
    stack $x_cb [row_y 0] CB
}

# Vias from a Metal2 track up to Metal5 at local x, y
proc stack {x y role} {
    global vias rows nets
    foreach level {2 3 4} {
        if {$level > 2} {
            mrect metal$level [expr {$x - 0.15}] [expr {$y - 0.35}] [expr {$x + 0.15}] [expr {$y + 0.35}]
        }
        mrect via$level [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    }
    lassign [track $role] key row net
    dict lappend vias $key [mx $x]
    dict set rows $key $row
    dict set nets $key $net
}

# ----------------------------------------------------------------------------
# Switch groups
# ----------------------------------------------------------------------------

set caps [dict create]

# Group drawn from local x = 0 at axis + side * x; returns its width
proc group {name side map body} {
    global axis sign cursor roles group wells marks gap
    set group  $name
    set roles  [dict create {*}$map]
    set wells  [dict create]
    set marks  [dict create]
    set cursor 0.0
    set sign   $side
    uplevel #0 $body
    dict for {well span} $wells {
        lassign $span x1 x2 top
        mrect nwell $x1 0 $x2 $top
    }
    return [expr {$cursor - $gap + 0.31}]
}

# Bootstrapped switch: main device, its boost capacitor and the gate drive
proc bootstrap {finger capacitor} {
    tap psd VSS
    mos nmos G    $finger 0.13 4 {IN OUT IN OUT IN}
    cb
    mos nmos G    2 0.13 1 {IN CB}
    mos nmos CLKN 1 0.13 1 {CB VSS}
    mos nmos CLK  1 0.13 1 {CB Z}
    mos nmos VDDA 1 0.13 1 {G GM}
    mos nmos CLKN 1 0.13 1 {GM VSS}
    ct
    tap nsd CT CT
    mos pmos G    1 0.13 1 {VDDA CT} CT
    mos pmos Z    2 0.13 1 {CT G} CT
    skip 0.8
    mos pmos CLK  1 0.13 1 {VDDA Z} VDDA
    tap nsd VDDA VDDA
    boost $capacitor
}

# Reference switches of one side of Cr
proc reference {} {
    tap psd VSS
    mos nmos CLK  3   0.5  4 {REFN IN REFN IN REFN}
    mos nmos CM   5   0.5  2 {VCM IN VCM}
    skip 0.3
    mos pmos CMN  5   0.5  2 {VCM IN VCM} VDDA
    mos pmos CLKN 2.5 0.13 4 {REFP IN REFP IN REFP} VDDA
    tap nsd VDDA VDDA
}

proc switch_roles {prefix in out clk clkn} {
    set map [list IN $in OUT $out CLK $clk CLKN $clkn]
    foreach role {CB CT G Z GM} { lappend map $role ${prefix}_$role }
    return $map
}

# SHORT in the middle, the pairs outwards from it. Its plates reach the
# BSP/BSN row through jumpers in the gaps beside it.
set middle [group SH 1 [switch_roles SH SH_IN SH_OUT SHORT SHORT_N] {bootstrap 2.5 8}]
set centre [expr {$middle / 2.0}]
set reach  [expr {$middle / 2.0 + $group_gap}]

foreach {p n finger capacitor clk clkn} {
    ZP    ZN    1.5 7 ZERO     ZERO_N
    LOOPP LOOPN 2.5 8 SEL_LOOP SEL_LOOP_N
    CALP  CALN  2.5 8 SEL_CAL  SEL_CAL_N
    SHAP  SHAN  2.5 8 SEL_SHA  SEL_SHA_N
} {
    if {$p eq "ZP"} {
        set positive [switch_roles ZP OUTP XP $clk $clkn]
        set negative [switch_roles ZN OUTN XN $clk $clkn]
    } else {
        set positive [switch_roles $p $p BSP $clk $clkn]
        set negative [switch_roles $n $n BSN $clk $clkn]
    }
    set axis [expr {$centre - $reach}]
    group $p -1 $positive [list bootstrap $finger $capacitor]
    set axis [expr {$centre + $reach}]
    set width [group $n 1 $negative [list bootstrap $finger $capacitor]]
    set reach [expr {$reach + $width + $group_gap}]
}

set axis [expr {$centre - $reach}]
group CRP -1 {IN BRP CLK CR_DOWN CLKN CR_UP_N CM CR_CM CMN CR_CM_N} reference
set axis [expr {$centre + $reach}]
group CRN 1 {IN BRN CLK CR_UP CLKN CR_DOWN_N CM CR_CM CMN CR_CM_N} reference

jumper [expr {-$group_gap / 2}] SH.IN BSP
jumper [expr {$middle + $group_gap / 2}] SH.OUT BSN

# ----------------------------------------------------------------------------
# Tracks and pins
# ----------------------------------------------------------------------------
# Each track spans its vias. A port takes its label at the track's outer
# end, the global ones at the left.

dict for {key xs} $vias {
    set y  [row_y [dict get $rows $key]]
    set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}]
    set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.2}]

    # a gate's lone via gets an outward stub, for the Metal2 minimum area
    if {$x2 - $x1 < 1.0} {
        if {$x1 + $x2 > 2 * $centre} {
            set x2 [expr {$x1 + 1.0}]
        } else {
            set x1 [expr {$x2 - 1.0}]
        }
    }
    rect metal2 [format %.3f $x1] [expr {$y - 0.12}] [format %.3f $x2] [expr {$y + 0.12}]
    set net [dict get $nets $key]
    set class [expr {$net in $inputs ? "input" : "inout"}]
    if {$net ni $ports && $net ni $inputs} continue
    if {[string match *.* $key] && $x1 + $x2 > 2 * $centre} {
        pin $net metal2 [format %.3f [expr {$x2 - 0.5}]] [expr {$y - 0.12}] [format %.3f $x2] [expr {$y + 0.12}] $class
    } else {
        pin $net metal2 [format %.3f $x1] [expr {$y - 0.12}] [format %.3f [expr {$x1 + 0.5}]] [expr {$y + 0.12}] $class
    }
}

finish ra_switches
quit -noprompt
