# ============================================================================
# core_deck_test.tcl -- engine controls and inputs replayed by the core deck
# ============================================================================

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts measure.tcl]
source [file join $root scripts spice.tcl]
source [file join $root scripts converter.tcl]
source [file join $root tests lib check.tcl]

proc points {pwl} {
    if {![regexp {^pwl\((.*)\)$} $pwl -> inside]} {
        error "not a pwl: $pwl"
    }
    return $inside
}

proc near {a b} {
    return [expr {abs($a - $b) < 1e-15}]
}

# Cycle starts: fast 25 ns, slow 100 ns, first rising edge half a period
# after the clock starts
set start [converter::clock_start]
check cycle_fast {[near [converter::cycle_start fast 2] [expr {$start + 62.5e-9}]]}
check cycle_slow {[near [converter::cycle_start slow 2] [expr {$start + 250e-9}]]}
check cycle_track {[near [converter::cycle_start fast 4] [converter::track_start fast 0]]}

#             sha cal track force fd0
set schedule {{0 0 0 0 0} {0 1 0 1 1} {1 0 0 0 0} {0 0 0 0 0}}

# SEL_CAL rises for cycle 1 at the falling edge of cycle 0 and falls at
# that of cycle 1; FORCE rises at the rising edge of cycle 1
set cal [points [converter::control_pwl fast $schedule 1 1.2]]
set force [points [converter::control_pwl fast $schedule 3 1.2]]
check cal_rise  {[near [lindex $cal 2] [expr {$start + 25e-9 + 50e-12}]] && [lindex $cal 5] == 1.2}
check cal_fall  {[near [lindex $cal 6] [expr {$start + 50e-9 + 50e-12}]] && [lindex $cal 9] == 0}
check force_rise {[near [lindex $force 2] [expr {$start + 37.5e-9 + 50e-12}]]}
check force_fall {[near [lindex $force 6] [expr {$start + 62.5e-9 + 50e-12}]]}
check force_after_cal {[lindex $force 2] > [lindex $cal 2]}
check sha_after_cal {[lindex [points [converter::control_pwl fast $schedule 0 1.2]] 2] > [lindex $cal 2]}
check steady_control {[points [converter::control_pwl fast $schedule 2 1.2]] eq "0 0.0"}
check starts_high {[lrange [points [converter::control_pwl fast {{1 0 0 0 0} {0 0 0 0 0}} 0 1.2]] 0 1] eq "0 1.2"}
fails_with schedule_short   {*needs five controls*} {converter::control_pwl fast {{0 0 0 0 0} {0 1 0}} 1 1.2}
fails_with schedule_garbled {*has 'x'*} {converter::control_pwl fast {{0 0 0 0 0} {0 x 0 0 0}} 1 1.2}
fails_with schedule_first   {*cycle 0 has '2'*} {converter::control_pwl fast {{0 2 0 0 0}} 1 1.2}

# Inputs: one level for each cycle that uses it, changed in the middle of
# the P2 of the cycle that used the one before
set tracks {{0 0 1 0 0} {0 0 0 0 0} {0 0 1 0 0} {0 0 1 0 0}}
set signal [points [converter::schedule_pwl fast $tracks 2 {0.2 -0.1 0.3} 1]]
check input_first  {[lrange $signal 0 1] eq "0 0.7"}
check input_second {[near [lindex $signal 4] [expr {$start + 12.5e-9 + 18.75e-9 + 1e-9}]] && [lindex $signal 5] == 0.55}
check input_third  {[near [lindex $signal 6] [expr {$start + 62.5e-9 + 18.75e-9}]] && [lindex $signal 9] == 0.75}
check input_negative {[lindex [points [converter::schedule_pwl fast $tracks 2 {0.2 -0.1 0.3} -1]] 1] == 0.5}
fails_with input_count {*2 levels for 3 scheduled cycles*} {converter::schedule_pwl fast $tracks 2 {0.2 0.1} 1}

# Supply ramp in ten straight pieces over 10 ns, from zero to the supply
set ramp [converter::ramp_pwl 1.08]
regexp {^pwl\((.*)\)$} $ramp -> points
check ramp_points  {[llength $points] == 22}
check ramp_ends    {[lindex $points 0] == 0 && [lindex $points 1] == 0 && [lindex $points end-1] == 1e-08 && [lindex $points end] == 1.08}
check ramp_piece   {[lindex $points 2] == 1e-09 && abs([lindex $points 3] - 0.108) < 1e-9}
check ramp_lines   {[lsearch -exact [converter::supply_lines 1.2 1.08] "vddd    vddd  0 [converter::ramp_pwl 1.08]"] >= 0}
