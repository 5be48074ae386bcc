# ============================================================================
# xschem.tcl -- subcircuit from an xschem top-level netlist
# ============================================================================

namespace eval xschem {}

# xschem writes a leaf as a top-level netlist whose .subckt, port
# continuation and .ends lines are commented out; they are restored here.
proc xschem::subckt {path} {
    if {![file readable $path]} {
        error "no netlist $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel

    set lines {}
    set header 0
    set ends 0
    foreach line [split $text \n] {
        if {[regexp {^\*\*\.subckt\s} $line]} {
            lappend lines [string range $line 2 end]
            set header 1
        } elseif {$header == 1 && [regexp {^\*\+} $line]} {
            lappend lines [string range $line 1 end]
        } elseif {[regexp {^\*\*\.ends} $line]} {
            lappend lines .ends
            set ends 1
        } elseif {[string tolower [string trim $line]] eq ".end"} {
            continue
        } else {
            if {$header == 1 && ![regexp {^\*\+} $line]} { set header 2 }
            lappend lines $line
        }
    }
    if {!$header || !$ends} {
        error "$path holds no commented .subckt and .ends"
    }
    return [join $lines \n]
}
