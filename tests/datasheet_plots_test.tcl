# ============================================================================
# datasheet_plots_test.tcl -- block parameters read from a model_fast log
# ============================================================================

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests lib check.tcl]

set script [file join $root scripts datasheet_plots.tcl]
set scratch [file join $root build tests datasheet_plots]
file delete -force $scratch
file mkdir $scratch

# A log without every parameter, or none at all, stops the plots before the
# model runs
set partial [file join $scratch partial.log]
set channel [open $partial w]
puts $channel "g1           = 1.84\ng2           = 1.84\nr1           = 0.92"
close $channel
check plots_missing_log {[catch {exec tclsh $script [file join $scratch none.log] 2>@1} message]
        && [string match "*none.log*" $message]}
check plots_partial_log {[catch {exec tclsh $script $partial 2>@1} message]
        && [string match "*no figure 'r2'*" $message]}
check plots_no_argument {[catch {exec tclsh $script 2>@1} message] && [string match "*usage*" $message]}
file delete -force $scratch
