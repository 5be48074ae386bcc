# ============================================================================
# pattern.tcl -- unit counts and centroids of a capacitor pattern
# ============================================================================

namespace eval pattern {}

# The pattern of a layout script (its "set pattern {...}" block)
proc pattern::from_script {file} {
    set channel [open $file]
    set text [read $channel]
    close $channel
    if {![regexp {\nset pattern \{(.*?)\n\}} $text -> body]} {
        error "$file holds no pattern"
    }
    return [string trim $body]
}

# Per unit kind: count, and the sums of its column and row offsets from the
# array centre, rows counted upwards (the first row is the top one)
proc pattern::centroids {rows} {
    set height [llength $rows]
    if {$height == 0} { error "empty pattern" }
    set width [llength [lindex $rows 0]]
    set result [dict create]
    for {set row 0} {$row < $height} {incr row} {
        set units [lindex $rows $row]
        if {[llength $units] != $width} {
            error "row [expr {$row + 1}] has [llength $units] units, not $width"
        }
        for {set col 0} {$col < $width} {incr col} {
            set kind [lindex $units $col]
            if {![regexp {^[SsRrFfD]$} $kind]} { error "unknown unit '$kind'" }
            set dx [expr {$col - ($width - 1) / 2.0}]
            set dy [expr {($height - 1) / 2.0 - $row}]
            if {![dict exists $result $kind]} { dict set result $kind {0 0.0 0.0} }
            lassign [dict get $result $kind] count sx sy
            dict set result $kind [list [incr count] [expr {$sx + $dx}] [expr {$sy + $dy}]]
        }
    }
    return $result
}
