# ============================================================================
# cpu_report.tcl -- ngspice analysis seconds of each bench of a run
# ============================================================================
# Usage: tclsh scripts/cpu_report.tcl build/signoff/NAME
#
# The whole-converter, residue-chain and residue runs end with "rusage all",
# whose line "Total analysis time (seconds) = X" is summed over each bench's
# folder, every corner and sample included. A bench whose decks print no
# such line is reported as not recorded. Time outside ngspice is not counted.
# This ngspice measures the analysis in elapsed time, so on a machine with
# more runs than cores the figures exceed the CPU time; .ci/run prints the
# CPU time of the whole run at its end.

proc fail {message} {
    puts stderr "cpu_report: $message"
    exit 1
}

proc logs_under {folder} {
    set found [glob -nocomplain -types f -directory $folder *.log]
    foreach child [glob -nocomplain -types d -directory $folder *] {
        lappend found {*}[logs_under $child]
    }
    return $found
}

if {[llength $argv] != 1} {
    fail "usage: tclsh scripts/cpu_report.tcl build/signoff/NAME"
}
set folder [file join [lindex $argv 0] spec]
if {![file isdirectory $folder]} {
    fail "no run folder $folder"
}

set total 0.0
set runs_total 0
puts [format "%-16s %6s %10s" bench runs analysis_s]
foreach bench [lsort [glob -nocomplain -types d -tails -directory $folder *]] {
    set seconds 0.0
    set runs 0
    foreach log [logs_under [file join $folder $bench]] {
        set channel [open $log]
        set text [read $channel]
        close $channel
        foreach {-> value} [regexp -all -inline {Total analysis time \(seconds\) = ([0-9.eE+-]+)} $text] {
            set seconds [expr {$seconds + $value}]
            incr runs
        }
    }
    if {$runs} {
        puts [format "%-16s %6d %10.1f" $bench $runs $seconds]
    } else {
        puts [format "%-16s %6d %10s" $bench $runs "not recorded"]
    }
    set total [expr {$total + $seconds}]
    incr runs_total $runs
}
puts [format "%-16s %6d %10.1f" total $runs_total $total]
puts [format "ngspice analysis minutes in all: %.1f" [expr {$total / 60.0}]]
