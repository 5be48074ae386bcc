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
