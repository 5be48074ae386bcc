# ============================================================================
# ota.tcl -- gain-boosted op-amp with CMFB, rows of matched units
# ============================================================================

source [file join [file dirname [info script]] draw.tcl]

start ota

# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------
# Per device: kind, finger width, length, fingers per unit, and the nets of
# the even diffusion columns, the odd ones and the gate. Every device is
# drawn as equal units so that P and N halves can be interleaved.

array set device {
    M1P  {n 2.5  0.15 2 FNP  VSS     INN}
    M1N  {n 2.5  0.15 2 FNN  VSS     INP}
    M2P  {n 2.5  0.15 2 FNP  SWP     INN}
    M2N  {n 2.5  0.15 2 FNN  SWN     INP}
    M3P  {n 5    0.13 2 SWP  VSS     FULL}
    M3N  {n 5    0.13 2 SWN  VSS     FULL}
    M13  {n 4    0.13 1 SWC  VSS     FULL}
    M4P  {n 5    0.13 2 OUTP FNP     GNP}
    M4N  {n 5    0.13 2 OUTN FNN     GNN}
    M8P  {n 0.75 0.15 2 CNP  VSS     CMIN}
    M8N  {n 0.75 0.15 2 CNN  VSS     CMIN}
    M9P  {n 0.75 0.15 3 CNP  SWC     CMIN}
    M9N  {n 0.75 0.15 3 CNN  SWC     CMIN}
    M11  {n 0.75 0.15 1 CR   VSS     CMREF}
    M12  {n 0.75 0.15 3 CR   SWC     CMREF}
    M10P {n 3    0.13 1 FPP  CNP     VCN}
    M10N {n 3    0.13 1 FPN  CNN     VCN}
    M14  {n 3    0.13 1 VRC  CR      VCN}
    M17P {n 4    0.5  1 MSP  CMSENSE FULL}
    M17N {n 4    0.5  1 MSN  CMSENSE FULL}
    MA4P {n 8    0.5  2 KAP  VSS     VBS}
    MA4N {n 8    0.5  2 KAN  VSS     VBS}
    MA5P {n 8    0.5  2 JAP  VSS     VBS}
    MA5N {n 8    0.5  2 JAN  VSS     VBS}
    MB1P {n 4    0.5  2 TBP  VSS     VBS}
    MB1N {n 4    0.5  2 TBN  VSS     VBS}
    MC2  {n 4    0.5  2 VBS  VSS     VBS}
    MA6P {n 1.2  0.5  1 GNP  KAP     VCN}
    MA6N {n 1.2  0.5  1 GNN  KAN     VCN}
    MA7P {n 1.2  0.5  1 HAP  JAP     VCN}
    MA7N {n 1.2  0.5  1 HAN  JAN     VCN}
    MB8P {n 1    1    1 HBP  VSS     HBP}
    MB8N {n 1    1    1 HBN  VSS     HBN}
    MB9P {n 1    1    1 GPP  VSS     HBP}
    MB9N {n 1    1    1 GPN  VSS     HBN}
    MB2P {n 3    0.5  2 KBP  TBP     FPP}
    MB2N {n 3    0.5  2 KBN  TBN     FPN}
    MB3P {n 3    0.5  2 JBP  TBP     VRP}
    MB3N {n 3    0.5  2 JBN  TBN     VRP}
    M5P  {p 8    0.4  4 FPP  VDDA    VBP}
    M5N  {p 8    0.4  4 FPN  VDDA    VBP}
    M7P  {p 5    0.4  2 FPP  VDDA    VRC}
    M7N  {p 5    0.4  2 FPN  VDDA    VRC}
    M6P  {p 5    0.25 3 OUTP FPP     GPP}
    M6N  {p 5    0.25 3 OUTN FPN     GPN}
    MA1P {p 2.76 0.4  4 TAP  VDDA    VBP}
    MA1N {p 2.76 0.4  4 TAN  VDDA    VBP}
    MA2P {p 3    0.5  2 KAP  TAP     FNP}
    MA2N {p 3    0.5  2 KAN  TAN     FNN}
    MA3P {p 3    0.5  2 JAP  TAP     VRN}
    MA3N {p 3    0.5  2 JAN  TAN     VRN}
    MA8P {p 2    0.5  1 HAP  VDDA    HAP}
    MA8N {p 2    0.5  1 HAN  VDDA    HAN}
    MA9P {p 2    0.5  1 GNP  VDDA    HAP}
    MA9N {p 2    0.5  1 GNN  VDDA    HAN}
    MB4P {p 3    0.4  2 KBP  VDDA    VBP}
    MB4N {p 3    0.4  2 KBN  VDDA    VBP}
    MB5P {p 3    0.4  2 JBP  VDDA    VBP}
    MB5N {p 3    0.4  2 JBN  VDDA    VBP}
    MB6P {p 4    0.5  2 GPP  KBP     VCP}
    MB6N {p 4    0.5  2 GPN  KBN     VCP}
    MB7P {p 4    0.5  2 HBP  JBP     VCP}
    MB7N {p 4    0.5  2 HBN  JBN     VCP}
    M15  {p 6    0.25 2 VRC  RP      VCP}
    M16  {p 5    0.4  2 RP   VDDA    VRC}
    MC1  {p 0.92 0.4  4 VBS  VDDA    VBP}
}

# ----------------------------------------------------------------------------
# Geometry (um)
# ----------------------------------------------------------------------------
# Every terminal rises on a Metal2 stub to its own Metal3 track in the
# channel above its row, so stubs of two rows never meet. A net that is in
# more than one channel has a Metal4 trunk of its own column.

set track_pitch 0.5
set track_half  0.12
set unit_gap    0.7
set gate_reach  0.55
set trunk_pitch 0.7

# Contacted pitch of the kit's MOS generator
proc finger_pitch {l} { return [expr {$l + 0.38}] }

set cells [dict create]
proc mos_cell {kind w l nf} {
    global cells
    set key [list $kind $w $l $nf]
    if {![dict exists $cells $key]} {
        set model [expr {$kind eq "n" ? "sg13_lv_nmos" : "sg13_lv_pmos"}]
        dict set cells $key [magic::gencell_makecell sg13g2::$model \
            w $w l $l nf $nf guard 0 botc 0 viagate 0 conn_gates 1]
    }
    return [dict get $cells $key]
}

# ----------------------------------------------------------------------------
# Drawing with a row origin
# ----------------------------------------------------------------------------
# Rows are planned twice: once for their terminals' x (dry), which sets the
# trunk columns, and once more at their height.

set dry   1
set base  0.0
set shift 0.0
set terms {}
set count 0

proc r {layer x1 y1 x2 y2} {
    global dry base shift
    if {$dry} return
    rect $layer [expr {$x1 + $shift}] [expr {$y1 + $base}] [expr {$x2 + $shift}] [expr {$y2 + $base}]
}

proc put {cell name x y} {
    global dry base shift
    if {$dry} return
    place $cell $name [expr {$x + $shift}] [expr {$y + $base}]
}

# Metal4 that trunks must pass by, as x and row
set obstacles {}
proc obstacle {x} {
    global obstacles row_index shift
    lappend obstacles [list [expr {$x + $shift}] $row_index]
}

proc terminal {net x y} {
    global terms base shift
    lappend terms [list $net [expr {$x + $shift}] [expr {$y + $base}]]
}

proc via_pad {via x y {half 0.1}} {
    r $via [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Tap strip under a row, tied up to the row's channel at its left end
proc tap_strip {kind x1 x2 y} {
    set net  [expr {$kind eq "n" ? "VSS" : "VDDA"}]
    set diff [expr {$kind eq "n" ? "ptap" : "ntap"}]
    r $diff     $x1 [expr {$y - 0.3}]  $x2 [expr {$y + 0.3}]
    r ${diff}c  [expr {$x1 + 0.12}] [expr {$y - 0.18}] [expr {$x2 - 0.12}] [expr {$y + 0.18}]
    r metal1    [expr {$x1 + 0.05}] [expr {$y - 0.25}] [expr {$x2 - 0.05}] [expr {$y + 0.25}]
    set x [expr {$x1 + 0.4}]
    via_pad via1 $x $y
    terminal $net $x $y
}

# ----------------------------------------------------------------------------
# MOS row
# ----------------------------------------------------------------------------
# The legend maps pattern letters to devices. D is a dummy the size of the
# unit after the first D, shorted to the rail. Units stand on a common
# diffusion base 1.3 um over the row origin and are centred on x = 0.

proc mos_row {legend pattern} {
    global device unit_gap gate_reach count
    set units {}
    foreach letter $pattern {
        if {$letter eq "D"} {
            lassign $device([dict get $legend [lindex $pattern 1]]) kind w l
            set rail [expr {$kind eq "n" ? "VSS" : "VDDA"}]
            lappend units [list $kind $w $l 1 $rail $rail $rail dummy]
        } else {
            set name [dict get $legend $letter]
            lappend units [concat $device($name) $name]
        }
    }

    # widths and row height
    set width 0.0
    set top   0.0
    foreach unit $units {
        lassign $unit kind w l nf
        set width [expr {$width + $nf * [finger_pitch $l] + $gate_reach + $unit_gap}]
        set top [expr {max($top, $w + 0.3)}]
    }
    set width [expr {$width - $unit_gap}]
    set x [expr {-$width / 2}]
    set y0 1.3

    tap_strip $kind [expr {$x - 1.0}] [expr {$x + $width + 0.5}] 0.4

    foreach unit $units {
        lassign $unit kind w l nf even odd gate name
        set pitch [finger_pitch $l]
        set cx [expr {$x + $nf * $pitch / 2}]
        set cy [expr {$y0 + $w / 2.0 + 0.095}]
        if {!$::dry} {
            put [mos_cell $kind $w $l $nf] [format "%s_%d" $name [incr count]] $cx $cy
        }

        # source and drain columns
        for {set column 0} {$column <= $nf} {incr column} {
            terminal [expr {$column % 2 ? $odd : $even}] \
                [expr {$x + $column * $pitch}] [expr {$y0 + $w / 2.0}]
        }

        # gate bar out past the last column to a via
        set yg [expr {$y0 + $w + 0.22}]
        set xg [expr {$x + $nf * $pitch + $gate_reach}]
        r metal1 [expr {$xg - $gate_reach - $pitch / 2}] [expr {$yg - 0.08}] $xg [expr {$yg + 0.08}]
        r metal1 [expr {$xg - 0.15}] [expr {$yg - 0.15}] [expr {$xg + 0.15}] [expr {$yg + 0.15}]
        via_pad via1 $xg $yg
        terminal $gate $xg $yg

        set x [expr {$xg + $unit_gap}]
    }
    return [expr {$y0 + $top}]
}

# ----------------------------------------------------------------------------
# Resistor row
# ----------------------------------------------------------------------------
# Each side's sense divider is one chain of 25 um rhigh segments, 16 for R1
# and 12 for R2, joined end to end on Metal1, so both of its ends and the
# tap between them lie at the top.

set res_length 25.0
set res_pitch  0.98
set res_count  28

# Magic writes no EXTBlock (111/0) and no nSD (7/0) for rhigh, which leaves
# plain poly in the GDS. Both marks are written here as a GDS cell of their
# own, centred like the resistor cell, and read back read-only, so Magic
# copies them into every GDS it writes.
proc gds_record {type kind {data ""}} {
    return [binary format Scc [expr {4 + [string length $data]}] $type $kind]$data
}

proc gds_string {text} {
    if {[string length $text] % 2} { append text \0 }
    return $text
}

proc marks_cell {name half_x half_y} {
    set date [binary format S12 {126 1 1 0 0 0 126 1 1 0 0 0}]
    set data [gds_record 0 2 [binary format S 600]]
    append data [gds_record 1 2 $date] [gds_record 2 6 [gds_string $name]]
    append data [gds_record 3 5 [binary format W2 {0x3E4189374BC6A7EF 0x3944B82FA09B5A51}]]
    append data [gds_record 5 2 $date] [gds_record 6 6 [gds_string $name]]
    set x [expr {round($half_x * 1000)}]
    set y [expr {round($half_y * 1000)}]
    foreach {layer kind} {111 0 7 0} {
        append data [gds_record 8 0] [gds_record 13 2 [binary format S $layer]] \
            [gds_record 14 2 [binary format S $kind]] \
            [gds_record 16 3 [binary format I10 [list -$x -$y $x -$y $x $y -$x $y -$x -$y]]] \
            [gds_record 17 0]
    }
    append data [gds_record 7 0] [gds_record 4 0]
    set file [file normalize $name.gds]
    set channel [open $file wb]
    puts -nonewline $channel $data
    close $channel
    gds readonly true
    gds read $file
    gds readonly false
    return $name
}

# poly of the chain grown by 0.18
set res_marks [marks_cell ota_rhigh_marks \
    [expr {($res_count - 1) / 2.0 * $res_pitch + 0.25 + 0.18}] [expr {$res_length / 2 + 0.43 + 0.18}]]

# the GDS read leaves its own cell current
load ota -silent

proc res_chain {cx nets} {
    global res_length res_pitch res_count res_marks count
    lassign $nets outer middle inner
    set segments $res_count
    set cy [expr {1.3 + 0.4 + $res_length / 2}]
    if {!$::dry} {
        set cell [magic::gencell_makecell sg13g2::rhigh w 0.5 l $res_length nx $segments bar 0 guard 0]
        put $cell R_[incr count] $cx $cy
        put $res_marks R_[incr count] $cx $cy
    }
    set pad [expr {$res_length / 2 + 0.24}]
    for {set i 0} {$i < $segments - 1} {incr i} {
        set xa [expr {$cx + ($i - ($segments - 1) / 2.0) * $res_pitch}]
        set xb [expr {$xa + $res_pitch}]
        set y  [expr {$cy + ($i % 2 ? $pad : -$pad)}]
        r metal1 $xa [expr {$y - 0.145}] $xb [expr {$y + 0.145}]
    }

    # the kit's Metal2 contact pads are under M2.d on their own
    for {set i 0} {$i < $segments} {incr i} {
        set x [expr {$cx + ($i - ($segments - 1) / 2.0) * $res_pitch}]
        foreach y [list [expr {$cy - $pad}] [expr {$cy + $pad}]] {
            r metal2 [expr {$x - 0.18}] [expr {$y - 0.25}] [expr {$x + 0.18}] [expr {$y + 0.25}]
        }
    }
    foreach segment {0 15 27} net [list $outer $middle $inner] {
        terminal $net [expr {$cx + ($segment - ($segments - 1) / 2.0) * $res_pitch}] [expr {$cy + $pad}]
    }
}

proc res_row {} {
    global res_length res_pitch
    set half [expr {14 * $res_pitch + 0.6}]
    tap_strip n [expr {-2 * $half - 1.0}] [expr {2 * $half}] 0.4
    res_chain [expr {-$half}] {OUTP MSP CMSENSE}
    res_chain $half {OUTN MSN CMSENSE}
    return [expr {1.7 + $res_length + 0.8}]
}

# ----------------------------------------------------------------------------
# MIM row
# ----------------------------------------------------------------------------
# Top plates reach a TopVia1 stack on the left of their unit and bottom
# plates a Via4 stack on the right. Both stacks end in Metal2 stubs.

proc plate_stack {x y} {
    r metal4 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    via_pad via4 $x $y 0.2
    via_pad via3 $x $y
    r metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    via_pad via2 $x $y
}

proc mim_row {caps} {
    global count
    set pitch 10.2
    set x [expr {-($pitch * ([llength $caps] - 1)) / 2}]
    set y 3.8
    foreach cap $caps {
        lassign $cap w top bottom
        set half [expr {$w / 2.0}]
        if {!$::dry} {
            put [magic::gencell_makecell sg13g2::cap_cmim w $w l $w] C_[incr count] $x $y
        }
        r metal6 [expr {$x - $half + 0.2}] [expr {$y - $half + 0.2}] [expr {$x + $half - 0.2}] [expr {$y + $half - 0.2}]

        # top plate
        set xt [expr {$x - $half - 1.7}]
        r metal6 [expr {$xt - 0.7}] [expr {$y - 0.82}] $x [expr {$y + 0.82}]
        r metal5 [expr {$xt - 0.575}] [expr {$y - 0.45}] [expr {$xt + 0.575}] [expr {$y + 0.45}]
        r via5   [expr {$xt - 0.325}] [expr {$y - 0.33}] [expr {$xt + 0.325}] [expr {$y + 0.33}]
        plate_stack $xt $y
        terminal $top $xt $y
        obstacle $xt

        # bottom plate
        set xb [expr {$x + $half + 1.1}]
        r metal5 [expr {$x + $half + 0.5}] [expr {$y - 0.5}] [expr {$xb + 0.4}] [expr {$y + 0.5}]
        plate_stack $xb $y
        terminal $bottom $xb $y
        obstacle $xb

        set x [expr {$x + $pitch}]
    }
    return 7.6
}

# ----------------------------------------------------------------------------
# Two rows side by side
# ----------------------------------------------------------------------------
# Narrow rows share one channel, each centred on its own axis.

proc extent {row} {
    global dry terms shift obstacles
    set saved [list $dry $terms $shift $obstacles]
    set dry 1
    set terms {}
    set shift 0.0
    {*}$row
    set xs [lmap term $terms {lindex $term 1}]
    lassign $saved dry terms shift obstacles
    return [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
}

proc beside {left right} {
    global shift
    lassign [extent $left] l1 l2
    lassign [extent $right] r1 r2
    set gap   2.0
    set total [expr {$l2 - $l1 + $gap + $r2 - $r1}]
    set shift [expr {-$total / 2 - $l1}]
    set top   [{*}$left]
    set shift [expr {$shift + $l2 + $gap - $r1}]
    set top   [expr {max($top, [{*}$right])}]
    set shift 0.0
    return $top
}

# ----------------------------------------------------------------------------
# Floorplan, bottom row first
# ----------------------------------------------------------------------------
# P and N halves mirror about x = 0. Pairs, cascodes and loads interleave
# their halves in ABBA order with a dummy at each end, D in the patterns.

set rows {}

# MIM caps, P side left
lappend rows {mim_row {{5.7 OUTP CMSENSE} {6 VDDA GPP} {6 GNP VSS}}}
lappend rows {mim_row {{6 GNN VSS} {6 VDDA GPN} {5.7 OUTN CMSENSE}}}

# sense dividers, P chain left and N chain right
lappend rows {res_row}

# input pair: full and quarter parts of both sides around one centre
lappend rows {mos_row {A M2P B M2N a M1P b M1N} {D A B B A A B b a a b B A A B B A D}}

# bias switches interleaved, the CMFB switch in the middle, and boosted
# cascodes interleaved
lappend rows {beside
    {mos_row {P M3P N M3N c M13} {D P N N P c P N N P D}}
    {mos_row {P M4P N M4N} {D P N N P P N N P P N N P D}}}

# CMFB pairs about the reference, then cascodes and sense switches
lappend rows {mos_row {A M9P B M9N p M8P n M8N r M12 q M11 t M10P s M14 u M10N x M17P y M17N}
    {D A B p r q n B A D t s u x y}}

# booster sinks mirrored about their diode MC2
lappend rows {mos_row {a MA4P b MA5P t MB1P c MC2 T MB1N B MA5N A MA4N} {D a b t c T B A D}}

# booster B input pairs and booster A cascodes and mirrors, per side
lappend rows {mos_row {k MB2P j MB3P g MA6P h MA7P e MB8P f MB9P K MB2N J MB3N G MA6N H MA7N E MB8N F MB9N}
    {k j j k g h e f F E H G K J J K}}

# booster A input pairs and tails, per side
lappend rows {mos_row {k MA2P j MA3P t MA1P e MA8P f MA9P c MC1 K MA2N J MA3N T MA1N E MA8N F MA9N}
    {k j j k t e f c F E T K J J K}}

# booster B loads and mirrors, CMFB reference branch in the middle
lappend rows {mos_row {g MB6P h MB7P k MB4P j MB5P r M15 s M16 G MB6N H MB7N K MB4N J MB5N}
    {g h h g k j r s J K G H H G}}

# PMOS cascodes interleaved
lappend rows {mos_row {P M6P N M6N} {D P N N P P N N P P N N P D}}

# loads interleaved, CMFB sources at the ends
lappend rows {mos_row {s M7P S M7N A M5P B M5N} {D s S A B B A A B B A S s D}}
set first_pmos 8

# ----------------------------------------------------------------------------
# Trunk columns
# ----------------------------------------------------------------------------

set channels {}
set row_index 0
foreach row $rows {
    set terms {}
    {*}$row
    lappend channels $terms
    incr row_index
}

set xs {}
foreach channel $channels {
    foreach term $channel { lappend xs [lindex $term 1] }
}
set xmin [tcl::mathfunc::min {*}$xs]
set xmax [tcl::mathfunc::max {*}$xs]

# channels and mean x of every net
set span [dict create]
set sum  [dict create]
set index 0
foreach channel $channels {
    foreach term $channel {
        lassign $term net x
        dict lappend span $net $index
        dict lappend sum $net $x
    }
    incr index
}

# Ports run on to the top edge, which counts as one more channel
set ports {VDDA VSS INP INN OUTP OUTN CMREF CMSENSE CMIN VBP VBN VCP VCN FULL VRN VRP}
set edge  [llength $rows]

# Longest trunks pick their column first, nearest the mean of their terminals
set trunks [dict create]
set taken {}
set order {}
dict for {net members} $span {
    set lo [tcl::mathfunc::min {*}$members]
    set hi [tcl::mathfunc::max {*}$members]
    if {$net in $ports} { set hi $edge }
    if {$lo != $hi} { lappend order [list $net $lo $hi [expr {$hi - $lo}]] }
}
foreach item [lsort -integer -decreasing -index 3 $order] {
    lassign $item net lo hi
    set xs [dict get $sum $net]
    set want [expr {[tcl::mathfunc::round [expr {([tcl::mathop::+ {*}$xs] / [llength $xs]) / $trunk_pitch}]]}]
    for {set step 0} {1} {incr step} {
        set slot [expr {$want + ($step % 2 ? ($step + 1) / 2 : -$step / 2)}]
        set free 1
        foreach other $taken {
            lassign $other oslot olo ohi
            if {$oslot == $slot && $olo <= $hi && $ohi >= $lo} { set free 0; break }
        }
        foreach other $obstacles {
            lassign $other ox orow
            if {$orow > $lo && $orow <= $hi && abs($ox - $slot * $trunk_pitch) < 0.7} { set free 0; break }
        }
        if {$free} break
    }
    lappend taken [list $slot $lo $hi]
    dict set trunks $net [list [expr {$slot * $trunk_pitch}] $lo $hi]
}

# ----------------------------------------------------------------------------
# Rows and channels
# ----------------------------------------------------------------------------

set dry 0
set y 0.0
set track_of [dict create]
set index 0
foreach row $rows {
    if {$index == $first_pmos} { set well_bottom [expr {$y - 0.3}] }
    set base $y
    set terms {}
    set top [expr {$y + [{*}$row]}]

    # track intervals, with the trunk column where there is one
    set reach [dict create]
    foreach term $terms {
        lassign $term net x
        if {![dict exists $reach $net]} { dict set reach $net [list $x $x] }
        lassign [dict get $reach $net] lo hi
        dict set reach $net [list [expr {min($lo, $x)}] [expr {max($hi, $x)}]]
    }
    set intervals {}
    dict for {net range} $reach {
        lassign $range lo hi
        if {[dict exists $trunks $net]} {
            set tx [lindex [dict get $trunks $net] 0]
            set lo [expr {min($lo, $tx)}]
            set hi [expr {max($hi, $tx)}]
        }
        set lo [expr {$lo - 0.15}]
        set hi [expr {max($hi + 0.15, $lo + 0.8)}]
        lappend intervals [list $net $lo $hi]
    }

    # left-edge packing
    set ends {}
    foreach item [lsort -real -index 1 $intervals] {
        lassign $item net lo hi
        set track -1
        for {set i 0} {$i < [llength $ends]} {incr i} {
            if {[lindex $ends $i] + 0.5 < $lo} { set track $i; break }
        }
        if {$track < 0} {
            set track [llength $ends]
            lappend ends $hi
        } else {
            lset ends $track $hi
        }
        set ty [expr {$top + $track_pitch * ($track + 1)}]
        rect metal3 $lo [expr {$ty - $track_half}] $hi [expr {$ty + $track_half}]
        dict set track_of $net $index $ty
    }

    # stubs
    foreach term $terms {
        lassign $term net x ty
        set tt [dict get $track_of $net $index]
        rect metal2 [expr {$x - 0.1}] [expr {min($ty - 0.15, $tt - 0.7)}] [expr {$x + 0.1}] [expr {$tt + 0.15}]
        rect via2   [expr {$x - 0.1}] [expr {$tt - 0.1}] [expr {$x + 0.1}] [expr {$tt + 0.1}]
    }

    set y [expr {$top + $track_pitch * [llength $ends] + 0.5}]
    incr index
}
set height $y

# N-well over the PMOS rows
rect nwell [expr {$xmin - 2.0}] $well_bottom [expr {$xmax + 2.0}] [expr {$height - 0.3}]

# trunks
dict for {net trunk} $trunks {
    lassign $trunk tx lo hi
    set ylo [dict get $track_of $net $lo]
    set yhi [expr {$hi == $edge ? $height - 0.15 : [dict get $track_of $net $hi]}]
    rect metal4 [expr {$tx - $track_half}] [expr {$ylo - 0.15}] [expr {$tx + $track_half}] [expr {$yhi + 0.15}]
    dict for {channel ty} [dict get $track_of $net] {
        rect via3 [expr {$tx - 0.1}] [expr {$ty - 0.1}] [expr {$tx + 0.1}] [expr {$ty + 0.1}]
    }
}

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------
# On the top end of each port's trunk. VBN feeds no device here and gets a
# pin of its own at the left.

foreach net $ports {
    if {[dict exists $trunks $net]} {
        set tx [lindex [dict get $trunks $net] 0]
    } else {
        set tx [expr {$xmin - 1.0}]
    }
    pin $net metal4 [expr {$tx - $track_half}] [expr {$height - 0.75}] [expr {$tx + $track_half}] $height
}

finish ota
quit -noprompt
