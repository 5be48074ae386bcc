# ============================================================================
# engine_flow.tcl -- engine through the sg13g2 OpenROAD flow
# ============================================================================

source [file join [file dirname [info script]] store.tcl]

namespace eval engine_flow {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable build build/engine_flow

    variable design    amendgain_engine
    variable platform  ihp-sg13g2
    variable period_ns 25.0

    # figures of the measurement, each printed once as "name = number"
    variable figures {
        route_violations drc_violations antenna_violations
        setup_slack_slow_ns hold_slack_slow_ns setup_slack_fast_ns hold_slack_fast_ns
        setup_tns_slow_ns setup_tns_fast_ns cells area_um2 core_area_um2
    }
}

proc engine_flow::fail {message} {
    puts stderr "engine_flow: $message"
    exit 1
}

proc engine_flow::write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# ----------------------------------------------------------------------------
# Flow set-up
# ----------------------------------------------------------------------------
# The platform's tracks miss the cells' grid, so Metal1 to Metal5 get
# pitches of 0.48 in x and 0.42 in y. The stock flow repairs one corner
# unless CORNERS names both. Cells are padded by one site in global and
# two in detailed placement, because pin access of long abutted rows took
# about 3 minutes at each of its three calls.

proc engine_flow::config_text {folder cores} {
    variable root
    variable design
    variable platform
    return [join [list \
        "export DESIGN_NAME         = $design" \
        "export PLATFORM            = $platform" \
        "export VERILOG_FILES       = [file join $root rtl amendgain_engine.sv]" \
        "export SDC_FILE            = [file join $folder constraint.sdc]" \
        "export SYNTH_HDL_FRONTEND  = slang" \
        "export ABC_AREA            = 1" \
        "export CORE_UTILIZATION    = 35" \
        "export PLACE_DENSITY       = 0.40" \
        "export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1" \
        "export CORNERS             = slow fast" \
        "export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 2" \
        "export HOLD_SLACK_MARGIN   = 0.1" \
        "export SETUP_SLACK_MARGIN  = 0.1" \
        "export CTS_CLUSTER_SIZE    = 8" \
        "export CTS_BUF_DISTANCE    = 100" \
        "export MAKE_TRACKS         = [file join $folder tracks.tcl]" \
        "export FASTROUTE_TCL       = [file join $folder fastroute.tcl]" \
        "export FILL_CELLS          = sg13g2_fill_1 sg13g2_fill_2" \
        "export NUM_CORES           = $cores" \
    ] \n]\n
}

proc engine_flow::tracks_text {} {
    set lines {}
    foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
        lappend lines "make_tracks $layer -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42"
    }
    lappend lines "make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28"
    lappend lines "make_tracks TopMetal2 -x_offset 2.0 -x_pitch 4.0 -y_offset 2.0 -y_pitch 4.0"
    return [join $lines \n]\n
}

proc engine_flow::fastroute_text {} {
    return [join {
        {set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3}
        {set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)}
    } \n]\n
}

# ----------------------------------------------------------------------------
# Constraints
# ----------------------------------------------------------------------------
# CLK high is P1 and CLK low is P2. COMP1 decides as P1 ends and is taken on
# the next rising edge, COMP2 as P2 ends and is taken on the falling edge.
# P1 controls leave on the falling edge and must pass the drivers' latch
# before it closes as CLK rises, P2 controls the other way round. The
# first line stays a plain number because the platform reads ABC's period
# from it.

proc engine_flow::sdc_text {} {
    variable period_ns
    return [string map [list @PERIOD@ $period_ns] {set clk_period @PERIOD@

create_clock -name CLK -period $clk_period [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks CLK]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Comparator decisions
set_input_delay -clock CLK -clock_fall -max 3.0 [get_ports comp1]
set_input_delay -clock CLK -clock_fall -min 0.3 [get_ports comp1]
set_input_delay -clock CLK -max 3.0 [get_ports comp2]
set_input_delay -clock CLK -min 0.3 [get_ports comp2]

# Reset, mode and preset
set_input_delay -clock CLK [expr {0.2 * $clk_period}] [get_ports {rst_n slow g_load g_in[*]}]

# Driver latches and chip logic
set_output_delay -clock CLK 2.0 [get_ports {sel_sha sel_cal track}]
set_output_delay -clock CLK -clock_fall 2.0 [get_ports {force_d0 fd0}]
set_output_delay -clock CLK [expr {0.2 * $clk_period}] [get_ports {dout[*] dvalid g_out[*] slow_bias}]

set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]
set_load 0.01 [all_outputs]
}]
}

# ----------------------------------------------------------------------------
# Measurement in OpenROAD
# ----------------------------------------------------------------------------
# Route violations are counted before extraction, because extract_parasitics
# leaves the checker reporting thousands of false ones. Cells and area leave
# out fillers.

proc engine_flow::measure_text {} {
    return {
define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB)
read_liberty -corner fast $::env(FAST_LIB)
read_db $::env(RESULTS)/6_final.odb
read_sdc $::env(RESULTS)/6_final.sdc
set_propagated_clock [all_clocks]

drt::check_drc -output_file $::env(DRC_REPORT)
set channel [open $::env(DRC_REPORT)]
set drc [regexp -all -line {^\s*violation type:} [read $channel]]
close $channel
set antenna [check_antennas]
puts "drc_violations = $drc"
puts "antenna_violations = $antenna"
puts "route_violations = [expr {$drc + $antenna}]"

define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(RCX_RULES)
write_spef $::env(SPEF)
read_spef $::env(SPEF)

foreach corner {slow fast} {
    puts [format "setup_slack_%s_ns = %.4f" $corner [sta::worst_slack -corner $corner -max]]
    puts [format "hold_slack_%s_ns = %.4f" $corner [sta::worst_slack -corner $corner -min]]
    puts [format "setup_tns_%s_ns = %.4f" $corner [sta::total_negative_slack -corner $corner -max]]
}

set block [ord::get_db_block]
set cells 0
set area 0.0
foreach inst [$block getInsts] {
    set master [$inst getMaster]
    if {[$master getType] eq "CORE_SPACER"} {
        continue
    }
    incr cells
    set area [expr {$area + [$master getWidth] * [$master getHeight]}]
}
set micron [expr {double([$block getDbUnitsPerMicron])}]
set core [$block getCoreArea]
puts "cells = $cells"
puts [format "area_um2 = %.1f" [expr {$area / $micron / $micron}]]
puts [format "core_area_um2 = %.1f" [expr {[$core dx] * [$core dy] / $micron / $micron}]]
puts "measure = complete"
}
}

# ----------------------------------------------------------------------------
# Results
# ----------------------------------------------------------------------------
# Every figure must be printed exactly once and be a number, and the
# measurement must have reached its last line.

proc engine_flow::results {text} {
    variable figures
    variable period_ns
    set found [dict create]
    foreach line [split $text \n] {
        if {[regexp {^(\w+) = (.*)$} [string trim $line] -> name value]} {
            if {[dict exists $found $name]} {
                error "$name printed twice"
            }
            dict set found $name [string trim $value]
        }
    }
    if {![dict exists $found measure] || [dict get $found measure] ne "complete"} {
        error "the measurement did not finish"
    }
    set result {}
    foreach name $figures {
        if {![dict exists $found $name]} {
            error "no '$name'"
        }
        set value [dict get $found $name]
        if {![string is double -strict $value] || [string match -nocase "*n*" $value]} {
            error "'$name' is not a number: '$value'"
        }
        lappend result $name $value
    }
    foreach name {route_violations drc_violations antenna_violations cells} {
        if {![string is integer -strict [dict get $result $name]] || [dict get $result $name] < 0} {
            error "'$name' is not a count: '[dict get $result $name]'"
        }
    }
    if {[dict get $result route_violations]
            != [dict get $result drc_violations] + [dict get $result antenna_violations]} {
        error "route_violations is not the sum of drc_violations and antenna_violations"
    }

    # The timer gives a huge slack where no path is timed at all
    foreach name {setup_slack_slow_ns hold_slack_slow_ns setup_slack_fast_ns hold_slack_fast_ns} {
        if {abs([dict get $result $name]) >= $period_ns} {
            error "'$name' of [dict get $result $name] times no path"
        }
    }
    return $result
}

proc engine_flow::read_log {path} {
    if {![file readable $path]} {
        error "no log $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

# nproc follows OMP_NUM_THREADS, which signoff sets to the bench's share of
# cores (one), so under signoff the flow runs on one thread.
proc engine_flow::cores {limit} {
    set count 1
    if {![catch {exec nproc} found] && [string is integer -strict $found]} {
        set count $found
    }
    return [expr {min($count, $limit)}]
}

proc engine_flow::execute {cores} {
    variable root
    variable build
    variable design
    variable platform
    if {![info exists ::env(FLOW_HOME)] || ![file isdirectory $::env(FLOW_HOME)]} {
        fail "FLOW_HOME does not name the flow"
    }
    set folder [file join $root $build]
    file delete -force $folder
    file mkdir $folder
    write_file [file join $folder config.mk]     [config_text $folder $cores]
    write_file [file join $folder constraint.sdc] [sdc_text]
    write_file [file join $folder tracks.tcl]    [tracks_text]
    write_file [file join $folder fastroute.tcl] [fastroute_text]
    write_file [file join $folder measure.tcl]   [measure_text]

    set ::env(TMPDIR) /tmp
    set results [file join $folder results $platform $design base]
    set logs    [file join $folder logs $platform $design base]
    set flow_log [file join $folder flow.log]
    set here [pwd]
    cd $folder
    set status [catch {
        exec make -f [file join $::env(FLOW_HOME) Makefile] \
            DESIGN_CONFIG=[file join $folder config.mk] WORK_HOME=$folder \
            FLOW_HOME=$::env(FLOW_HOME) [file join $logs 6_report.log] \
            [file join $results 6_final.sdc] > $flow_log 2>@1
    } message]
    cd $here
    if {$status} {
        fail "flow failed ($message), log in $flow_log"
    }

    set platform_dir [file join $::env(FLOW_HOME) platforms $platform]
    set ::env(SLOW_LIB)   [file join $platform_dir lib sg13g2_stdcell_slow_1p08V_125C.lib]
    set ::env(FAST_LIB)   [file join $platform_dir lib sg13g2_stdcell_fast_1p32V_m40C.lib]
    set ::env(RCX_RULES)  [file join $platform_dir rcx_patterns.rules]
    set ::env(RESULTS)    $results
    set ::env(DRC_REPORT) [file join $folder route_drc.rpt]
    set ::env(SPEF)       [file join $folder final.spef]
    set measure_log [file join $folder measure.log]
    if {[catch {
        exec openroad -exit -no_init -threads $cores [file join $folder measure.tcl] > $measure_log 2>@1
    } message]} {
        fail "measurement failed ($message), log in $measure_log"
    }
    return $measure_log
}

# CI starts the flow beside the tests, so the bench that signoff starts
# later finds it done, or waits for it. A run is kept under a digest of the
# RTL, this script and the flow's folder.
proc engine_flow::run_once {cores} {
    variable root
    variable build
    package require sha1
    if {![info exists ::env(FLOW_HOME)]} {
        fail "FLOW_HOME does not name the flow"
    }
    set parts [list $::env(FLOW_HOME)]
    foreach path [list [file join $root rtl amendgain_engine.sv] [file join $root scripts engine_flow.tcl]] {
        set channel [open $path]
        lappend parts [read $channel]
        close $channel
    }
    set folder [file join $root $build]
    set done [file join $folder [sha1::sha1 -hex [join $parts \x00]].done]
    set lock $folder.lock
    if {[store::claim $done $lock]} {
        try {
            execute $cores
            write_file $done ""
        } finally {
            file delete $lock
        }
    }
    return [file join $folder measure.log]
}

proc engine_flow::main {argv} {
    set parse ""
    set limit 2
    foreach {option value} $argv {
        switch -- $option {
            -parse  { set parse $value }
            -cores  {
                if {![string is integer -strict $value] || $value < 1} {
                    fail "-cores needs a whole number, got '$value'"
                }
                set limit $value
            }
            default { fail "usage: tclsh scripts/engine_flow.tcl ?-cores N? ?-parse LOG?" }
        }
    }
    if {[llength $argv] % 2} {
        fail "usage: tclsh scripts/engine_flow.tcl ?-cores N? ?-parse LOG?"
    }
    set log [expr {$parse ne "" ? $parse : [run_once [cores $limit]]}]
    if {[catch {results [read_log $log]} figures]} {
        fail "$figures, log in $log"
    }
    foreach {name value} $figures {
        puts "$name = $value"
    }
}

engine_flow::main $argv
