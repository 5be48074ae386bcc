# ============================================================================
# chain_test.tcl -- known answers for the residue chain fit
# ============================================================================

source [file join [file dirname [info script]] .. scripts measure.tcl]
source [file join [file dirname [info script]] .. scripts chain.tcl]
source [file join [file dirname [info script]] lib check.tcl]

# Pairs on a known line
proc line_pairs {g r offset inputs} {
    set pairs {}
    foreach input $inputs {
        set d [expr {$input > 0 ? 1 : -1}]
        lappend pairs [list $input [expr {$g * $input - $d * $r * 0.4 + $offset}] $d]
    }
    return $pairs
}

set inputs {-0.37 -0.21 -0.05 0.02 0.13 0.29 0.36}
set fit [chain::fit [line_pairs 1.83 0.91 0.0012 $inputs]]
check fit_gain     {abs([dict get $fit g] - 1.83) < 1e-9}
check fit_ref      {abs([dict get $fit r] - 0.91) < 1e-9}
check fit_offset   {abs([dict get $fit offset] - 0.0012) < 1e-9}
check fit_exact    {[dict get $fit worst] < 1e-12}
check fit_count    {[dict get $fit count] == 7}

# Unequal gain and reference step, so a swapped column shows
set fit [chain::fit [line_pairs 1.0 0.5 0.0 $inputs]]
check fit_columns  {abs([dict get $fit g] - 1.0) < 1e-9 && abs([dict get $fit r] - 0.5) < 1e-9}

# Worst residual, the larger error first and last, at two inputs of equal
# leverage. Least squares spreads a
# lone error over the line, so the worst residual is a little under it.
set pairs [line_pairs 1.84 0.92 0.0 {-0.3 -0.2 -0.1 -0.02 0.02 0.1 0.2 0.3 0.35 -0.35 0.05 -0.05}]
proc bump {pairs index delta} {
    lassign [lindex $pairs $index] input output d
    return [lreplace $pairs $index $index [list $input [expr {$output + $delta}] $d]]
}
set early [bump [bump $pairs 1 0.004] 6 -0.001]
set late  [bump [bump $pairs 1 0.001] 6 -0.004]
set worst_early    [dict get [chain::fit $early] worst]
set worst_late     [dict get [chain::fit $late] worst]
set worst_reversed [dict get [chain::fit [lreverse $late]] worst]
check worst_early    {$worst_early > 0.0032 && $worst_early < 0.004}
check worst_late     {$worst_late > 0.0032 && $worst_late < 0.004}
check worst_orders   {abs($worst_early - $worst_late) < 1e-9}
check worst_reversed {abs($worst_late - $worst_reversed) < 1e-12}
check worst_not_sum  {[dict get [chain::fit [bump $pairs 1 0.001]] worst] < 0.001}

# Third-order term: a compressive and an expansive amplifier, so a swapped
# sign shows, and the straight line alone leaves a residual
proc cubic_pairs {g r offset cubic inputs} {
    set pairs {}
    foreach input $inputs {
        set d [expr {$input > 0 ? 1 : -1}]
        lappend pairs [list $input [expr {$g * ($input + $cubic * $input ** 3) - $d * $r * 0.4 + $offset}] $d]
    }
    return $pairs
}
set fit [chain::fit [cubic_pairs 1.84 0.92 0.0007 -0.05 $inputs]]
check cubic_value    {abs([dict get $fit cubic] + 0.05) < 1e-9}
check cubic_gain     {abs([dict get $fit cubic_g] - 1.84) < 1e-9 && abs([dict get $fit cubic_r] - 0.92) < 1e-9}
check cubic_offset   {abs([dict get $fit cubic_offset] - 0.0007) < 1e-9}
check cubic_exact    {[dict get $fit cubic_worst] < 1e-12 && [dict get $fit worst] > 1e-4}
set fit [chain::fit [cubic_pairs 1.84 0.92 0.0 0.02 $inputs]]
check cubic_expand   {abs([dict get $fit cubic] - 0.02) < 1e-9}
check cubic_line_g   {[dict get $fit g] > 1.84}
set fit [chain::fit [line_pairs 1.83 0.91 0.0012 $inputs]]
check cubic_none     {abs([dict get $fit cubic]) < 1e-9 && abs([dict get $fit cubic_g] - 1.83) < 1e-9}
fails fit_three_levels {chain::fit [line_pairs 1.8 0.9 0 {-0.2 -0.2 0.1 0.1 0.3}]}

# SHA tracking: held = 0.998 v(t - 0.4 ns) - 0.01 v^3 + 1 mV on eight samples
# of a 2.9 MHz sine of 0.38 V, two cycles of 25 ns apart
proc tracking_samples {gain delay cubic quadrature offset} {
    set pi [expr {acos(-1)}]
    set samples {}
    for {set k 1} {$k <= 8} {incr k} {
        set time [expr {2 * $k * 25e-9 + 3e-9}]
        set angle [expr {2 * $pi * 2.9e6 * ($time - $delay) + 0.3}]
        set in [expr {0.38 * sin($angle)}]
        set quad [expr {0.38 * cos($angle)}]
        lappend samples [list $time [expr {$gain * ($in + $cubic * $in ** 3 + $quadrature * $quad ** 3) + $offset}]]
    }
    return $samples
}
set fit [chain::tracking_fit [tracking_samples 0.998 0.4e-9 -0.01 0.0 0.001] 0.38 2.9e6 0.3]
check track_gain     {abs([dict get $fit gain] - 0.998) < 1e-6}
check track_delay    {abs([dict get $fit delay_s] - 0.4e-9) < 5e-12}
check track_cubic    {abs([dict get $fit cubic] + 0.01) < 1e-5}
check track_offset   {abs([dict get $fit offset] - 0.001) < 1e-9}
check track_exact    {[dict get $fit worst] < 1e-9 && [dict get $fit count] == 8}
set fit [chain::tracking_fit [tracking_samples 0.998 0.0 0.02 0.0 0.0] 0.38 2.9e6 0.3]
check track_expand   {abs([dict get $fit cubic] - 0.02) < 1e-5}
set fit [chain::tracking_fit [tracking_samples 0.998 -0.7e-9 0.0 0.0 0.0] 0.38 2.9e6 0.3]
check track_lead     {abs([dict get $fit delay_s] + 0.7e-9) < 1e-15 && abs([dict get $fit cubic]) < 1e-9}
set fit [chain::tracking_fit [tracking_samples 1.0 0.0 0.004 -0.003 0.0] 0.38 2.9e6 0.3]
check track_quadrature {abs([dict get $fit cubic] - 0.005) < 1e-6 && abs([dict get $fit cubic_quadrature] + 0.003) < 1e-6}
set fit [chain::tracking_fit [tracking_samples 1.0 0.0 -0.003 0.004 0.0] 0.38 2.9e6 0.3]
check track_sign     {abs([dict get $fit cubic] + 0.005) < 1e-6}
fails track_few      {chain::tracking_fit [lrange [tracking_samples 1.0 0 0 0 0] 0 4] 0.38 2.9e6}
fails track_garbled  {chain::tracking_fit [lreplace [tracking_samples 1.0 0 0 0 0] 2 2 {3e-9 x}] 0.38 2.9e6}
fails track_phases   {chain::tracking_fit {{0 0.1} {0 0.1} {0 0.1} {1e-6 0.2} {1e-6 0.2} {2e-6 0.1}} 0.38 1e6}
fails track_amplitude {chain::tracking_fit [tracking_samples 1.0 0 0 0 0] 0 2.9e6}

fails fit_one_sign {chain::fit [line_pairs 1.8 0.9 0 {0.1 0.2 0.3 0.35}]}
fails fit_few      {chain::fit [line_pairs 1.8 0.9 0 {-0.1 0.2 0.3}]}
fails fit_levels   {chain::fit {{0.1 0.2 1} {0.1 0.2 1} {-0.1 0.1 -1} {-0.1 0.1 -1}}}
fails fit_garbled  {chain::fit {{0.1 x 1} {0.2 0.1 1} {-0.1 0.1 -1} {-0.2 0.1 -1}}}
fails fit_short    {chain::fit {{0.1 0.2} {0.2 0.1 1} {-0.1 0.1 -1} {-0.2 0.1 -1}}}
fails fit_bad_d    {chain::fit {{0.1 0.2 0} {0.2 0.1 1} {-0.1 0.1 -1} {-0.3 0.1 -1}}}

# Pairs from a chain of held residues
proc step {input d} {
    return [expr {1.84 * $input - $d * 0.368}]
}
set r0 0.15
set r1 [step $r0 1]
set r2 [step $r1 [expr {$r1 > 0 ? 1 : -1}]]
set r3 [step $r2 [expr {$r2 > 0 ? 1 : -1}]]
set events [list [list 4e-9 2 $r3 1] [list 1e-9 1 $r0 0] [list 2e-9 2 $r1 1] \
        [list 3e-9 1 $r2 1] [list 5e-9 1 0.2 0] [list 6e-9 2 [step 0.2 1] 1]]
lassign [chain::pairs $events] one two
check pairs_ra1    {[llength $one] == 3 && [llength $two] == 1}
check pairs_order  {abs([lindex $one 0 0] - $r0) < 1e-12 && abs([lindex $one 0 1] - $r1) < 1e-12}
check pairs_d      {[lindex $one 0 2] == 1 && [lindex $two 0 2] == ($r1 > 0 ? 1 : -1)}
check pairs_fresh  {abs([lindex $one 2 0] - 0.2) < 1e-12}
fails pairs_twice  {chain::pairs {{1e-9 1 0.1 0} {2e-9 1 0.1 1}}}
fails pairs_off    {chain::pairs {{1e-9 1 0.1 0} {2e-9 2 0.3 1}}}
fails pairs_garbled {chain::pairs {{1e-9 3 0.1 0}}}
fails pairs_short  {chain::pairs {{1e-9 1 0.1}}}

# Held residue across Cs, bottom minus top plate
set columns [dict create time {0 1e-9 2e-9} \
        v(x.bsp) {0.5 0.7 0.9} v(x.xp) {0.4 0.5 0.6} \
        v(x.bsn) {0.5 0.3 0.1} v(x.xn) {0.4 0.4 0.4}]
set held [chain::held $columns x {1e-9 1.5e-9}]
check held_value   {abs([lindex $held 0] - 0.3) < 1e-12 && abs([lindex $held 1] - 0.45) < 1e-12}
fails held_missing {chain::held [dict remove $columns v(x.xn)] x {1e-9}}
fails held_outside {chain::held $columns x {3e-9}}

# Step errors: a chain with one error of 1 mV in step 3 of the second slot
set half 12.5e-9
set residues {}
foreach slot {0 1} {
    set value 0.11
    for {set k 1} {$k <= 9} {incr k} {
        set time [expr {(10 * $slot + $k + 1) * $half - 0.3e-9}]
        lappend residues [list $time $value]
        set d [expr {$value > 0 ? 1 : -1}]
        set value [expr {1.875 * $value - $d * 0.375 + ($slot == 1 && $k == 3 ? 0.001 : 0.0)}]
    }
    lappend residues [list [expr {(10 * $slot + 11) * $half - 0.3e-9}] 0.0]
}
set errors [chain::step_errors $residues 0.0 $half]
set worst 0.0
set where {}
foreach entry [lrange $errors 0 end] {
    if {abs([lindex $entry 1]) > 0.05} {
        continue
    }
    if {abs([lindex $entry 1]) > $worst} {
        set worst [expr {abs([lindex $entry 1])}]
        set where [lindex $entry 0]
    }
}
check steps_count  {[llength $errors] == 18}
check steps_first  {abs([lindex $errors 0 1] - 0.11) < 1e-12}
check steps_error  {abs($worst - 0.001) < 1e-9 && abs($where - 15 * $half + 0.3e-9) < 1e-15}
fails steps_garbled {chain::step_errors {{1e-9 x}} 0.0 $half}
