# ============================================================================
# spice_test.tcl -- ngspice log screening and deck wrapping
# ============================================================================

source [file join [file dirname [info script]] .. scripts spice.tcl]
source [file join [file dirname [info script]] lib check.tcl]

set finished "No. of Data Rows : 120\nTotal analysis time (seconds) = 1.2\n"

# Log screening
check clean_log        {[llength [spice::problems "g1 = 1.8\n$finished"]] == 0}
check figure_not_error {[llength [spice::problems "error10_fast_pct = 7.5\n$finished"]] == 0}
check error_line       {[llength [spice::problems "Error: no such vector v(x)\n$finished"]] > 0}
check error_on_line    {[llength [spice::problems "Error on line 12 :\n$finished"]] > 0}
check timestep         {[llength [spice::problems "doAnalyses: TRAN:  Timestep too small\n$finished"]] > 0}
check failed_measure   {[llength [spice::problems "tdelay failed\n$finished"]] > 0}
check unfinished       {[llength [spice::problems "g1 = 1.8\n"]] > 0}

# Deck wrapping drops the title and the deck's own .end
set deck [spice::wrap title {/a/header.spice /a/cells.spice} "v1 a 0 1\n.end"]
set lines [split $deck \n]
check wrap_title    {[lindex $lines 0] eq "* title"}
check wrap_includes {[lindex $lines 1] eq {.include "/a/header.spice"}}
check wrap_one_end  {[llength [lsearch -all $lines .end]] == 1 && [lindex $lines end] eq ".end"}

# Settings outside signoff stop with a message
unset -nocomplain env(SIGNOFF_NONE)
check missing_setting {[catch {spice::setting SIGNOFF_NONE}]}

# A run counts as done only once its process has exited
set short [list [open "|sleep 0.2" w] /dev/null short]
set long  [list [open "|sleep 30" w] /dev/null long]
after 1500
check done_ended   {[spice::done $short]}
check done_running {![spice::done $long]}
close [lindex $short 0]
exec kill [pid [lindex $long 0]]
catch {close [lindex $long 0]}

# CPU time from a stat line: utime 250 and stime 50 ticks, with a command
# name that holds a space and a parenthesis
check stat_ticks      {[spice::stat_ticks "4321 (ngspice (b) x) Z 1 2 3 4 5 6 7 8 9 10 250 50 0 0 20 0"] == 300}
check stat_ticks_swap {[spice::stat_ticks "4321 (ngspice) Z 1 2 3 4 5 6 7 8 9 10 50 250 0 0 20 0"] == 300}
check stat_ticks_user {[spice::stat_ticks "4321 (ngspice) Z 1 2 3 4 5 6 7 8 9 10 7 0 0 0 20 0"] == 7}
check stat_garbled    {[catch {spice::stat_ticks "4321 ngspice Z 1 2"}]}
check stat_short      {[catch {spice::stat_ticks "4321 (ngspice) Z 1 2 3"}]}
check stat_letters    {[catch {spice::stat_ticks "4321 (ngspice) Z 1 2 3 4 5 6 7 8 9 10 a b 0 0"}]}

# A busy child: its CPU time is read from its stat line once it has exited,
# before the pipe is closed; a process that is gone gives none
set busy [open "|sh -c {i=0; while \[ \$i -lt 400000 \]; do i=\$((i+1)); done}" r]
while {![spice::done [list $busy]]} {
    after 50
}
set used [spice::cpu_seconds [pid $busy]]
close $busy
check cpu_busy       {$used > 0.1}
check cpu_gone       {[spice::cpu_seconds 999999999] eq ""}

# spice::wait adds the CPU line to the log and to the process total
set folder [file join [file normalize build] tests spice_cpu]
file delete -force $folder
file mkdir $folder
set log [file join $folder run.log]
set before $spice::total_cpu
set run [list [open "|sh -c {i=0; while \[ \$i -lt 200000 \]; do i=\$((i+1)); done; echo 'Total analysis time (seconds) = 1'} >& [list $log]" w] $log run]
set text [spice::wait $run]
check cpu_logged     {[spice::cpu_of $text] > 0.05}
check cpu_total      {$spice::total_cpu - $before > 0.05}
check cpu_missing    {[catch {spice::cpu_of "Total analysis time (seconds) = 1"}]}
file delete -force $folder
