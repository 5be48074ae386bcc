# ============================================================================
# cpu_report_test.tcl -- known sums for the CPU report
# ============================================================================

source [file join [file dirname [info script]] lib check.tcl]
set script [file join [file dirname [info script]] .. scripts cpu_report.tcl]

# Two benches, one with two corners and a nested run
set top [file join [file normalize build] tests cpu_report]
file delete -force $top
file mkdir [file join $top spec alpha tt] [file join $top spec alpha ss chain] [file join $top spec beta tt] \
    [file join $top spec gamma tt]
proc write {path text} {
    set channel [open $path w]
    puts $channel $text
    close $channel
}
write [file join $top spec alpha tt run.log] "Total analysis time (seconds) = 12.5\nTotal elapsed time (seconds) = 99\nngspice CPU time (seconds) = 10.25"
write [file join $top spec alpha ss run.log] "Total analysis time (seconds) = 30\nngspice CPU time (seconds) = 20"
write [file join $top spec alpha ss chain chain.log] "Total analysis time (seconds) = 2.5e1"
write [file join $top spec beta tt run.log] "no timing here"
write [file join $top spec gamma tt run.log] "Total analysis time (seconds) = 4"

set output [exec tclsh $script $top]
check report_alpha {[regexp {alpha\s+3\s+67\.5\s+30\.2} $output]}
check report_beta  {[regexp {beta\s+0\s+not recorded\s+not recorded} $output]}
check report_gamma {[regexp {gamma\s+1\s+4\.0\s+not recorded} $output]}
check report_total {[regexp {total\s+4\s+71\.5\s+30\.2} $output]}
check report_minutes {[regexp {CPU minutes in all: 0\.5} $output]}
fails report_missing {exec tclsh $script [file join $top nothing]}
fails report_usage   {exec tclsh $script}
file delete -force $top
