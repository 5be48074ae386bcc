# ============================================================================
# cpu_report.tcl -- ngspice CPU and analysis seconds of each bench of a run
# ============================================================================
# Usage: tclsh scripts/cpu_report.tcl build/signoff/NAME
#
# Each run that the project's command benches wait for ends its log with
# "ngspice CPU time (seconds) = X", user and system time of its ngspice,
# and these are summed over each bench's folder, every corner and sample
# included. Beside them stands ngspice's own "Total analysis time", which
# this ngspice measures in elapsed time, so that on a machine with more runs
# than cores it exceeds the CPU time. The decks that signoff runs itself
# carry no CPU line and are reported as not recorded. Time outside ngspice
# is not counted; .ci/run prints the CPU time of the whole run at its end.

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
set total_cpu 0.0
set runs_total 0
puts [format "%-16s %6s %10s %10s" bench runs analysis_s cpu_s]
foreach bench [lsort [glob -nocomplain -types d -tails -directory $folder *]] {
    set seconds 0.0
    set cpu 0.0
    set runs 0
    set timed 0
    foreach log [logs_under [file join $folder $bench]] {
        set channel [open $log]
        set text [read $channel]
        close $channel
        foreach {-> value} [regexp -all -inline {Total analysis time \(seconds\) = ([0-9.eE+-]+)} $text] {
            set seconds [expr {$seconds + $value}]
            incr runs
        }
        foreach {-> value} [regexp -all -inline {ngspice CPU time \(seconds\) = ([0-9.eE+-]+)} $text] {
            set cpu [expr {$cpu + $value}]
            incr timed
        }
    }
    set analysis [expr {$runs ? [format %.1f $seconds] : "not recorded"}]
    set used [expr {$timed ? [format %.1f $cpu] : "not recorded"}]
    puts [format "%-16s %6d %10s %10s" $bench $runs $analysis $used]
    set total [expr {$total + $seconds}]
    set total_cpu [expr {$total_cpu + $cpu}]
    incr runs_total $runs
}
puts [format "%-16s %6d %10.1f %10.1f" total $runs_total $total $total_cpu]
puts [format "ngspice analysis minutes in all: %.1f" [expr {$total / 60.0}]]
puts [format "ngspice CPU minutes in all: %.1f" [expr {$total_cpu / 60.0}]]
