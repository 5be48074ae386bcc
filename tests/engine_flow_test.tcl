# ============================================================================
# engine_flow_test.tcl -- flow figures read from known logs
# ============================================================================

source [file join [file dirname [info script]] lib check.tcl]
set script [file join [file dirname [info script]] .. scripts engine_flow.tcl]
set good   [file join [file dirname [info script]] cases engine_flow_measure.log]

set folder [file join [file normalize build] tests engine_flow]
file mkdir $folder
set channel [open $good]
set text [read $channel]
close $channel

proc damaged {folder name text} {
    set path [file join $folder $name.log]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Known answer, a negative slack kept with its sign
set output [exec tclsh $script -parse $good]
check flow_violations {[regexp -line {^route_violations = 3$} $output]}
check flow_setup_slow {[regexp -line {^setup_slack_slow_ns = 8.4931$} $output]}
check flow_hold_slow  {[regexp -line {^hold_slack_slow_ns = 0.1204$} $output]}
check flow_setup_fast {[regexp -line {^setup_slack_fast_ns = 14.2210$} $output]}
check flow_hold_fast  {[regexp -line {^hold_slack_fast_ns = -0.0312$} $output]}
check flow_cells      {[regexp -line {^cells = 5712$} $output]}
check flow_area       {[regexp -line {^area_um2 = 65811.3$} $output]}

# Damaged logs must stop the bench
set cases [list \
    unfinished    "*did not finish*"             [string map {"measure = complete" ""} $text] \
    missing_hold  "*no 'hold_slack_fast_ns'*"    [regsub -line {^hold_slack_fast_ns = .*$} $text ""] \
    garbled_slack "*not a number*"               [string map {"= 8.4931" "= 8.49.31"} $text] \
    nan_slack     "*not a number*"               [string map {"= 14.2210" "= nan"} $text] \
    twice         "*printed twice*"              [string map {"cells = 5712" "cells = 5712\ncells = 5712"} $text] \
    count_not_int "*not a count*"                [string map {"drc_violations = 2" "drc_violations = 2.5"} $text] \
    sum_wrong     "*not the sum*"                [string map {"route_violations = 3" "route_violations = 2"} $text] \
    untimed       "*times no path*"              [string map {"= 0.1204" "= 1e+30"} $text] \
]
foreach {name pattern damaged_text} $cases {
    fails_with flow_$name $pattern {exec tclsh $script -parse [damaged $folder $name $damaged_text]}
}
fails_with flow_no_log "*no log*" {exec tclsh $script -parse [file join $folder none.log]}
fails_with flow_usage  "*whole number*" {exec tclsh $script -cores two}
