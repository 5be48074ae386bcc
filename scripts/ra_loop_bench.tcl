# ============================================================================
# ra_loop_bench.tcl -- RA loop margins on the drawn cells
# ============================================================================
# Usage: tclsh scripts/ra_loop_bench.tcl  (a command bench of resamp.toml)
#
# signoff gives the RA leaves, extracted where they are drawn. The bias and
# the comparator are loads of the deck, not parts of the drawn amplifier,
# and come from their schematics.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts spice.tcl]
source [file join $root scripts xschem.tcl]

proc fail {message} {
    puts stderr "ra_loop_bench: $message"
    exit 1
}

if {[catch {
    set header  [spice::setting SIGNOFF_HEADER]
    set netlist [spice::setting SIGNOFF_NETLIST]
    set folder  [spice::setting SIGNOFF_DIR]

    # bias and comparator, whose output stage uses the kit's inverters
    set cells [file join [spice::setting PDK_ROOT] ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
    set loads [file join $folder loads.spice]
    set channel [open $loads w]
    foreach cell {bias strongarm} {
        puts $channel [xschem::subckt [file join $root build netlist $cell.spice]]
    }
    close $channel

    set body [spice::bench_body [file join $root bench ra_loop.sp]]
    set deck [spice::wrap "ra_loop on the drawn RA cells" [list $header $cells $netlist $loads] $body]
    set log  [spice::run $folder ra_loop $deck]
} message]} {
    fail $message
}

# figures
set count 0
foreach line [split $log \n] {
    if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
        puts "$name = $value"
        incr count
    }
}
if {$count == 0} {
    fail "ngspice printed no figure"
}
