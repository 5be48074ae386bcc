# ============================================================================
# engine_bench.tcl -- engine and core model benches in Icarus
# ============================================================================

namespace eval engine_bench {
    variable root  [file normalize [file join [file dirname [info script]] ..]]
    variable build build/engine_bench

    variable sources {rtl/amendgain_engine.sv model/core_model.sv tests/engine/tb_engine.sv}

    # Runs of the self-checking bench, each a test of tests/engine/tb_engine.sv
    variable checks {
        converge  {+test=converge +dither_pairs=1}
        settle    {+test=settle}
        transfer  {+test=transfer +vos1_fast=0.025 +vos2_fast=-0.025}
        overrange {+test=overrange}
        schedule  {+test=schedule}
        latency   {+test=latency}
        mode      {+test=mode +g1_slow=1.85 +g2_slow=1.85}
        preset    {+test=preset}
    }
}

proc engine_bench::fail {message} {
    puts stderr "engine_bench: $message"
    exit 1
}

# ----------------------------------------------------------------------------
# Compile and run
# ----------------------------------------------------------------------------

proc engine_bench::compile {folder} {
    variable root
    variable sources
    file mkdir $folder
    set image [file join $folder tb_engine.vvp]
    set paths [lmap file $sources {file join $root $file}]
    exec iverilog -g2012 -o $image {*}$paths 2>@1
    return $image
}

# A run gives its PASS and FAIL lines and whatever it printed as
# "name = number". One that crashes or stops before its closing line is
# reported as unfinished.
proc engine_bench::icarus {image plusargs} {
    set status [catch {exec vvp -n $image {*}$plusargs 2>@1} output]
    set passed {}
    set failed {}
    set figures [dict create]
    set finished 0
    foreach line [split $output \n] {
        if {[string match "PASS *" $line]} {
            lappend passed [string range $line 5 end]
        } elseif {[string match "FAIL *" $line]} {
            lappend failed [string range $line 5 end]
        } elseif {[string match "end of test *" $line]} {
            set finished 1
        } elseif {[regexp {^(\w+) = ([-+0-9.eE]+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return [dict create passed $passed failed $failed figures $figures \
            finished [expr {$finished && !$status}] output $output]
}

# ----------------------------------------------------------------------------
# Benches
# ----------------------------------------------------------------------------
# Each returns its figures and stops with an error where a run did not
# finish or a figure is missing, so that the bench fails rather than pass
# on what it never checked.

proc engine_bench::run_checks {image {failed_lines ""}} {
    variable checks
    if {$failed_lines ne ""} {
        upvar 1 $failed_lines failed
    }
    set failed {}
    set total 0
    foreach {name plusargs} $checks {
        set run [icarus $image $plusargs]
        if {![dict get $run finished]} {
            error "run $name did not finish:\n[dict get $run output]"
        }
        foreach line [dict get $run failed] {
            lappend failed "$name: $line"
        }
        incr total [expr {[llength [dict get $run passed]] + [llength [dict get $run failed]]}]
    }
    if {!$total} {
        error "no check ran"
    }
    return [list checks $total failures [llength $failed]]
}

proc engine_bench::run_reset {image {plusargs +test=reset}} {
    set run [icarus $image $plusargs]
    if {![dict get $run finished]} {
        error "reset run did not finish:\n[dict get $run output]"
    }
    if {![dict exists $run figures unknown_outputs]
            || ![string is integer -strict [dict get $run figures unknown_outputs]]} {
        error "reset run printed no count of unknown outputs:\n[dict get $run output]"
    }
    return [list unknown_outputs [dict get $run figures unknown_outputs]]
}

proc engine_bench::main {argv} {
    variable root
    variable build
    if {[llength $argv] != 1 || [lindex $argv 0] ni {checks reset}} {
        fail "usage: tclsh scripts/engine_bench.tcl checks|reset"
    }
    set mode [lindex $argv 0]
    if {[catch {compile [file join $root $build $mode]} image]} {
        fail "compile failed:\n$image"
    }
    set failed {}
    if {$mode eq "checks"} {
        set status [catch {run_checks $image failed} figures]
    } else {
        set status [catch {run_reset $image} figures]
    }
    if {$status} {
        fail $figures
    }
    foreach line $failed {
        puts "failed $line"
    }
    foreach {name value} $figures {
        puts "$name = $value"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    engine_bench::main $argv
}
