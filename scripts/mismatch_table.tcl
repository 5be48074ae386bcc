# ============================================================================
# mismatch_table.tcl -- writes the model's mismatch table
# ============================================================================
# Usage:
#   tclsh scripts/mismatch_table.tcl ?-out PATH? VALUES.CSV ...
#   tclsh scripts/mismatch_table.tcl ?-out PATH? -copied SOURCE FIGURE LOW HIGH SAMPLES ...
# The first form reads the spec/values.csv that signoff sim leaves after
# make mismatch-blocks. The second takes the 3 sigma bounds as printed
# elsewhere, and SOURCE must name the run that they come from.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts mismatch.tcl]

proc fail {message} {
    puts stderr "mismatch_table: $message"
    exit 1
}

set out [file join $root model mismatch.txt]
set arguments $argv
if {[lindex $arguments 0] eq "-out"} {
    set out [lindex $arguments 1]
    set arguments [lrange $arguments 2 end]
}

if {[lindex $arguments 0] eq "-copied"} {
    set source [lindex $arguments 1]
    set entries [lrange $arguments 2 end]
    if {[string trim $source] eq "" || [llength $entries] % 4} {
        fail "-copied needs a source and four words a figure: FIGURE LOW HIGH SAMPLES"
    }
    set figures [dict create]
    foreach {figure low high samples} $entries {
        if {$figure ni [dict keys $mismatch::rows]} {
            fail "unknown figure '$figure'; the table holds [join [dict keys $mismatch::rows] {, }]"
        }
        if {[catch {mismatch::from_bounds $low $high $samples} figure_values]} {
            fail "$figure: $figure_values"
        }
        dict set figures $figure $figure_values
    }
    foreach figure [dict keys $mismatch::rows] {
        if {![dict exists $figures $figure]} {
            fail "no bounds for $figure"
        }
    }
    set source "copied from $source"
} else {
    if {![llength $arguments]} {
        set arguments [glob -nocomplain [file join $root build signoff studies.sim.*]/spec/values.csv]
        if {![llength $arguments]} {
            fail "no values.csv given and none under build/signoff: run make mismatch-blocks first"
        }
    }
    if {[catch {mismatch::from_values $arguments} figures]} {
        fail $figures
    }
    set names [lmap path $arguments {
        file tail [file dirname [file dirname [file normalize $path]]]
    }]
    set source "spec/values.csv of signoff sim [join [lsort $names] {, }] (make mismatch-blocks)"
}

set channel [open $out w]
puts -nonewline $channel [mismatch::format_table $figures $source]
close $channel
puts "wrote $out"
