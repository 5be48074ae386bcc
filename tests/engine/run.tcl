# ============================================================================
# run.tcl -- runs the engine tests and counts their checks
# ============================================================================

namespace eval engine_tests {
    variable root  [file normalize [file join [file dirname [info script]] ../..]]
    variable build build/model/tests

    # Name and plusargs of each Icarus run. The split runs put g1 and g2
    # 0.4% apart, or r1/g1 and r2/g2 0.3% apart, which moves the fixed point
    # 0.11% and 0.13% away from 1/g1. Swapping the split between the two
    # amplifiers moves it by 0.17% and 0.26%, against a limit of 0.01%.
    variable runs {
        converge_182     {+test=converge +g1_fast=1.82 +g2_fast=1.82 +dither_pairs=1}
        converge_186     {+test=converge +g1_fast=1.86 +g2_fast=1.86 +dither_pairs=1}
        converge_vos     {+test=converge +dither_pairs=1 +vos1_fast=0.02 +vos2_fast=-0.02
                          +off1_fast=0.003 +off2_fast=-0.003}
        gain_split_below {+test=converge +target=fixed +dither_pairs=1
                          +g1_fast=1.84368 +g2_fast=1.83632}
        gain_split_above {+test=converge +target=fixed +dither_pairs=1 +q_start=0.5543
                          +g1_fast=1.84368 +g2_fast=1.83632}
        ref_split_below  {+test=converge +target=fixed +dither_pairs=1
                          +r1_fast=0.92138 +r2_fast=0.91862}
        ref_split_above  {+test=converge +target=fixed +dither_pairs=1 +q_start=0.5543
                          +r1_fast=0.92138 +r2_fast=0.91862}
        settle           {+test=settle}
        transfer         {+test=transfer}
        transfer_vos     {+test=transfer +vos1_fast=0.025 +vos2_fast=-0.025}
        overrange        {+test=overrange}
        schedule         {+test=schedule}
        latency          {+test=latency}
        mode             {+test=mode +g1_slow=1.85 +g2_slow=1.85}
        preset           {+test=preset}
        reset            {+test=reset}
        reset_bias       {+test=reset_bias}
    }
}

source [file join $engine_tests::root scripts engine_bench.tcl]

# ----------------------------------------------------------------------------
# One Icarus run
# ----------------------------------------------------------------------------
# A run counts its PASS and FAIL lines. A run that crashes or stops before
# its closing line counts as one more failure.

proc engine_tests::icarus {image name plusargs} {
    set run [engine_bench::icarus $image $plusargs]
    foreach line [split [dict get $run output] \n] {
        if {[regexp {^(g|g1|q_start) = } $line]} {
            puts "$name: $line"
        }
    }
    foreach line [dict get $run passed] {
        puts "$name: PASS $line"
    }
    foreach line [dict get $run failed] {
        puts "$name: FAIL $line"
    }
    set passed [llength [dict get $run passed]]
    set failed [llength [dict get $run failed]]
    if {![dict get $run finished]} {
        incr failed
        puts "$name: FAIL run: did not finish\n[dict get $run output]"
    }
    return [list $passed $failed]
}

# ----------------------------------------------------------------------------
# model_run.tcl result checks
# ----------------------------------------------------------------------------
# Logs with a known answer go through model_run.tcl -parse. The good log must
# give its figures back and every damaged one must stop with an error.

proc engine_tests::model_run_log {path lines} {
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

proc engine_tests::model_run_checks {folder} {
    variable root
    set script [file join $root scripts/model_run.tcl]
    set good {
        "after 1000 samples q = 0.543100"
        "q = 0.543488" "q_code = 35618" "g = 1.839969" "q_mean = 0.543447" "settle_samples = 2600"
        "code_16 = 16" "code_48 = 48" "code_80 = 80" "code_112 = 112"
        "code_143 = 143" "code_175 = 175" "code_207 = 207" "code_239 = 239"
        "uncal_16 = 17" "uncal_48 = 48" "uncal_80 = 80" "uncal_112 = 111"
        "uncal_143 = 144" "uncal_175 = 175" "uncal_207 = 207" "uncal_239 = 238"
        "run = complete"
    }
    set cases [list \
        good          $good                                          0 \
        unfinished    [lrange $good 0 end-1]                         1 \
        missing_code  [lsearch -all -inline -not $good "code_80 *"]  1 \
        missing_uncal [lsearch -all -inline -not $good "uncal_239 *"] 1 \
        garbled_code  [lreplace $good 7 7 "code_48 = 4x8"]           1 \
        code_range    [lreplace $good 8 8 "code_80 = 300"]           1 \
        garbled_q     [lreplace $good 1 1 "q = 0.54.3"]              1 \
        q_twice       [linsert $good 2 "q = 0.5"]                    1 \
    ]

    set passed 0
    set failed 0
    foreach {name lines expected} $cases {
        set log [file join $folder $name.log]
        model_run_log $log $lines
        set status [catch {exec tclsh $script -parse $log 2>@1} output]
        set ok [expr {$status == $expected}]
        if {$ok && !$expected} {
            set ok [expr {[string match "*q = 0.543488*" $output]
                    && [string match "*uncal_239 = 238*" $output]}]
        }
        if {$ok} {
            incr passed
            puts "model_run: PASS $name: exit [expr {$status ? 1 : 0}]"
        } else {
            incr failed
            puts "model_run: FAIL $name: exit [expr {$status ? 1 : 0}], expected $expected\n$output"
        }
    }
    return [list $passed $failed]
}

# ----------------------------------------------------------------------------
# Co-simulation deck
# ----------------------------------------------------------------------------
# The deck ties COMP1 high and COMP2 low with q preset to 35617/65536, which
# decodes to code 169. It runs with the output delay at 0 and at 1 ns. Of
# the 20 samples tracked in its 3 us, the last two are still in flight at the
# end, 11 cycles of latency being a little under two sample periods.

proc engine_tests::cosim_checks {} {
    variable root
    set image [file join $root build/rtl/engine_cosim.vvp]
    set sources [lmap file {rtl/engine_cosim.sv rtl/amendgain_engine.sv} {file join $root $file}]
    file mkdir [file dirname $image]
    if {[catch {exec iverilog -g2012 -o $image {*}$sources 2>@1} message]} {
        puts "cosim: FAIL compile\n$message"
        return {0 1}
    }
    set expected {pulses_dvalid 18 pulses_track 20 pulses_sel_cal 4 pulses_force 4
                  dvalid_period_ns 150 latency_cycles 11 code 169}
    set passed 0
    set failed 0
    foreach delay {0 1n} {
        set here [pwd]
        cd $root
        set status [catch {exec ngspice -b -D bridge_delay=$delay bench/engine_cosim.sp 2>@1} output]
        cd $here
        set found [dict create]
        foreach line [split $output \n] {
            if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
                dict set found $name $value
            }
        }
        dict for {name value} $expected {
            if {[dict exists $found $name] && [string is double -strict [dict get $found $name]]
                    && abs([dict get $found $name] - $value) < 1e-6} {
                incr passed
                puts "cosim: PASS $name at bridge_delay $delay: [dict get $found $name]"
            } else {
                incr failed
                set got [expr {[dict exists $found $name] ? [dict get $found $name] : "nothing"}]
                puts "cosim: FAIL $name at bridge_delay $delay: $got, expected $value"
            }
        }
        if {$status && $failed} {
            puts $output
        }
    }
    return [list $passed $failed]
}

# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

proc engine_tests::main {argv} {
    variable root
    variable build
    variable runs
    set only {}
    foreach {option value} $argv {
        switch -- $option {
            -build  { set build $value }
            -only   { set only $value }
            default { puts stderr "usage: tclsh tests/engine/run.tcl ?-build DIR? ?-only {NAME ...}?"; exit 2 }
        }
    }
    set folder [file join $root $build]
    file mkdir $folder

    set passed 0
    set failed 0
    if {[catch {engine_bench::compile $folder} image]} {
        puts "compile: FAIL\n$image"
        incr failed
    } else {
        foreach {name plusargs} $runs {
            if {[llength $only] && $name ni $only} {
                continue
            }
            lassign [icarus $image $name $plusargs] good bad
            incr passed $good
            incr failed $bad
        }
    }
    if {![llength $only] || "model_run" in $only} {
        lassign [model_run_checks $folder] good bad
        incr passed $good
        incr failed $bad
    }
    if {![llength $only] || "cosim" in $only} {
        lassign [cosim_checks] good bad
        incr passed $good
        incr failed $bad
    }

    puts "$passed passed, $failed failed"
    exit [expr {$failed > 0}]
}

engine_tests::main $argv
