# ============================================================================
# engine_bench_test.tcl -- engine bench reader on known runs
# ============================================================================

source [file join [file dirname [info script]] lib check.tcl]
source [file join [file dirname [info script]] .. scripts engine_bench.tcl]

set folder [file join [file normalize build] tests engine_bench]
file mkdir $folder
set image [file join $folder case.vvp]
exec iverilog -g2012 -o $image [file join [file dirname [info script]] cases engine_bench_case.sv]

# Checks summed over runs, both orders
set engine_bench::checks {clean {+test=clean} failing {+test=failing}}
set figures [engine_bench::run_checks $image failed]
check checks_counted {[dict get $figures checks] == 6}
check failures_counted {[dict get $figures failures] == 2}
check failures_named {$failed eq {{failing: second: wrong} {failing: third: wrong}}}
set engine_bench::checks {failing {+test=failing} clean {+test=clean}}
set figures [engine_bench::run_checks $image]
check failures_swapped {[dict get $figures failures] == 2}
set engine_bench::checks {clean {+test=clean}}
check failures_none {[dict get [engine_bench::run_checks $image] failures] == 0}

# Runs that prove nothing
set engine_bench::checks {clean {+test=clean} stopped {+test=stopped}}
fails_with checks_stopped "*did not finish*" {engine_bench::run_checks $image}
set engine_bench::checks {silent {+test=silent}}
fails_with checks_silent "no check ran*" {engine_bench::run_checks $image}
fails_with checks_missing_image "*did not finish*" {engine_bench::run_checks [file join $folder none.vvp]}

# Reset count
check reset_count {[dict get [engine_bench::run_reset $image] unknown_outputs] == 3}
fails_with reset_garbled "*no count*" {engine_bench::run_reset $image +test=garbled}
fails_with reset_missing "*no count*" {engine_bench::run_reset $image +test=clean}
fails_with reset_stopped "*did not finish*" {engine_bench::run_reset $image +test=stopped}
