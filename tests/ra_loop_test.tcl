# ============================================================================
# ra_loop_test.tcl -- RA loop deck split by configuration
# ============================================================================

set root [file dirname [file dirname [file normalize [info script]]]]
set ::ra_loop_library 1
source [file join $root scripts ra_loop_bench.tcl]
source [file join $root tests lib check.tcl]

set body [spice::bench_body [file join $root bench ra_loop.sp]]

# One configuration keeps its four instances and its own figures
set deck [ra_loop::single $body rq]
set instances [regexp -all -inline -line {^x(?:af|aq|rf|rq)(?:dm|cb)[vi]\s} $deck]
check single_instances {[llength $instances] == 4}
check single_own       {[llength [regexp -all -inline -line {^xrq} $deck]] == 4}
check single_loops     {[llength [regexp -all -inline {foreach c rq\n} $deck]] == 3}
check single_figures   {[string first {let figure = ph_dm_{$c}} $deck] > 0 \
        && [string first {echo "ph_dm_{$c} = $&figure"} $deck] > 0}
check single_no_margin {[string first pm_dm_full_deg $deck] < 0}
check single_ends      {[string first .endc $deck] > 0}
fails_with single_no_anchor {*has no*} {
    ra_loop::single [string map {"*---- margins" "*---- gains"} $body] af
}
fails_with single_no_loop {*does not loop*} {
    ra_loop::single [string map {"foreach c af aq rf rq" "foreach c af"} $body] af
}

# Margins: the worse phase at each bias, in both orders, and a loop with
# no crossing (phase 0) counted as 180 degrees
set figures [dict create]
foreach configuration {af aq rf rq} {
    dict set figures t0_dm_${configuration}_db 50
    dict set figures tpeak_cm_${configuration}_db -12
    dict set figures ph_cb_$configuration 0
    dict set figures fu_cb_$configuration 0
}
dict set figures ph_dm_af -90
dict set figures ph_dm_rf -95
dict set figures ph_dm_aq -100
dict set figures ph_dm_rq -92
dict set figures fu_dm_af 6.3e7
dict set figures fu_dm_aq 1.9e7
dict set figures fu_dm_rf 2.7e8
dict set figures fu_dm_rq 8.2e7
set result [ra_loop::combine $figures]
check combine_reset_worse   {[dict get $result pm_dm_full_deg] == 85}
check combine_amplify_worse {[dict get $result pm_dm_quarter_deg] == 80}
check combine_no_crossing   {[dict get $result pm_cm_full_deg] == 180}
check combine_crossing      {abs([dict get $result fu_dm_amp_full_mhz] - 63) < 1e-9}
check combine_quarter       {abs([dict get $result fu_dm_amp_quarter_mhz] - 19) < 1e-9}
fails combine_missing {ra_loop::combine [dict remove $figures ph_dm_rq]}

# Figures from a log
set read [ra_loop::figures "ph_dm_af = -87.5\nph_dm_af            =  -8.7e+01\nnoise line\n"]
check figures_read  {[dict get $read ph_dm_af] == -87.5}
check figures_count {[dict size $read] == 1}
fails_with figures_garbled {*not a number*} {ra_loop::figures "ph_dm_af = -8x7\n"}
