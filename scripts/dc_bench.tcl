# ============================================================================
# dc_bench.tcl -- whole converter on transistors with eight DC inputs
# ============================================================================
# Usage: tclsh scripts/dc_bench.tcl fast|slow ?-bridge-delay SECONDS?  (run
# by signoff as a command bench, which sets SIGNOFF_HEADER, SIGNOFF_NETLIST,
# SIGNOFF_DIR and the corner's parameters)

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts measure.tcl]
source [file join $root scripts chain.tcl]
source [file join $root scripts spice.tcl]
source [file join $root scripts converter.tcl]

proc fail {message} {
    puts stderr "dc_bench: $message"
    exit 1
}

set usage "usage: tclsh scripts/dc_bench.tcl fast|slow ?-bridge-delay SECONDS?"
set mode [lindex $argv 0]
if {[llength $argv] ni {1 3} || $mode ni {fast slow}} {
    fail $usage
}
if {[llength $argv] == 3} {
    lassign [lrange $argv 1 end] option delay
    if {$option ne "-bridge-delay" || ![string is double -strict $delay] || $delay < 0 || $delay > 5e-9} {
        fail $usage
    }
    set converter::bridge_delay $delay
}

set started [clock milliseconds]

# ----------------------------------------------------------------------------
# Block benches for the model's parameters
# ----------------------------------------------------------------------------

if {[catch {converter::start_bench $root $mode} bench]} {
    fail $bench
}
dict with bench {}

# ----------------------------------------------------------------------------
# Model and engine until q converges, then the DC codes
# ----------------------------------------------------------------------------

set codes {16 48 80 112 143 175 207 239}
set inputs {}
foreach code $codes {
    lappend inputs [measure::centre_voltage $code]
}
if {[catch {converter::model_codes $root $folder $mode $parameters $inputs} model]} {
    fail $model
}
set q [dict get $model q]
puts [format "q            = %.6f" $q]
puts [format "g            = %.6f" [expr {1.0 / $q}]]

# ----------------------------------------------------------------------------
# Whole converter with the converged q
# ----------------------------------------------------------------------------

if {[catch {converter::transistor_codes $root $folder $header $netlist $mode $vdd $vddd $q $inputs} transistors]} {
    fail $transistors
}

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

set measured [dict get $transistors codes]
set modelled [dict get $model codes]
foreach code $codes value $measured expected $modelled {
    puts [format "code_%03d     = %d" $code $value]
    puts [format "model_%03d    = %d" $code $expected]
}
puts [format "error_lsb       = %g" [measure::worst_distance $measured $codes]]
puts [format "agree_lsb       = %g" [measure::worst_distance $measured $modelled]]
set worst {}
dict for {control margin} [dict get $transistors margins] {
    puts [format "%-17s = %.3f" margin_${control}_ns [expr {$margin * 1e9}]]
    if {$worst eq "" || $margin < $worst} {
        set worst $margin
    }
}
puts [format "control_margin_ns = %.3f" [expr {$worst * 1e9}]]
puts [format "bridge_delay_ns = %.3f" [expr {$converter::bridge_delay * 1e9}]]
puts [format "analog_power_mw = %.4f" [dict get $transistors power_mw]]
puts [format "transient_cpu_s = %.1f" [dict get $transistors cpu_s]]
# CPU seconds of the ngspice runs that this bench made, kept figures left out
puts [format "ngspice_cpu_s   = %.1f" $spice::total_cpu]
puts [format "bench_wall_s    = %.1f" [expr {([clock milliseconds] - $started) / 1000.0}]]
