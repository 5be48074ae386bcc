# ============================================================================
# resamp_bench.tcl -- residue amplifier gain on the held charge
# ============================================================================
# Usage: tclsh scripts/resamp_bench.tcl fast|slow  (a command bench)

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts measure.tcl]
source [file join $root scripts chain.tcl]
source [file join $root scripts spice.tcl]
source [file join $root scripts converter.tcl]

proc fail {message} {
    puts stderr "resamp_bench: $message"
    exit 1
}

set mode [lindex $argv 0]
if {[llength $argv] != 1 || $mode ni {fast slow}} {
    fail "usage: tclsh scripts/resamp_bench.tcl fast|slow"
}
if {[catch {
    set header  [spice::setting SIGNOFF_HEADER]
    set netlist [spice::setting SIGNOFF_NETLIST]
    set folder  [spice::setting SIGNOFF_DIR]
    set vdd     [spice::setting SIGNOFF_VDD]
    set vddd    [spice::setting SIGNOFF_VDDD]
} message]} {
    fail $message
}
if {[catch {converter::residue_chain $root $folder $header $netlist $mode $vdd $vddd} chain]} {
    fail $chain
}
puts [join [dict get $chain report] \n]
puts [format "chain_cpu_s       = %.1f" [dict get $chain cpu_s]]
