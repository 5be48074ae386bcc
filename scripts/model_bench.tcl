# ============================================================================
# model_bench.tcl -- linearity and spectrum of the calibrated model
# ============================================================================
# Usage: tclsh scripts/model_bench.tcl fast|slow  (run by signoff as a command
# bench, which sets SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR and the
# corner's parameters)

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts measure.tcl]
source [file join $root scripts chain.tcl]
source [file join $root scripts spice.tcl]
source [file join $root scripts converter.tcl]
source [file join $root scripts mismatch.tcl]

proc fail {message} {
    puts stderr "model_bench: $message"
    exit 1
}

set mode [lindex $argv 0]
if {[llength $argv] != 1 || $mode ni {fast slow}} {
    fail "usage: tclsh scripts/model_bench.tcl fast|slow"
}

# ----------------------------------------------------------------------------
# Records
# ----------------------------------------------------------------------------
# 1781 cycles in 4096 samples puts the input at 2.899 MHz in fast mode
# (6.67 MS/s) and a quarter of that in slow mode. The ramp spans 0.9 V, past
# both ends of the range, with about 230 hits a code.

set calibration 40000
set ramp        65536
set length      4096
set cycles      1781

set started [clock milliseconds]

# ----------------------------------------------------------------------------
# Block benches for the model's parameters
# ----------------------------------------------------------------------------

if {[catch {converter::start_bench $root $mode} bench]} {
    fail $bench
}
dict with bench {}

# ----------------------------------------------------------------------------
# Mismatch at 3 sigma, worst sign
# ----------------------------------------------------------------------------

if {[catch {mismatch::read_table [file join $root model mismatch.txt]} table]} {
    fail $table
}
lassign [mismatch::apply $parameters $table] parameters shifts
dict for {name value} $shifts {
    puts [format "%-26s = %.4f" mismatch_$name $value]
}

# ----------------------------------------------------------------------------
# Model and engine: calibrate, ramp and sine with the converged q, then the
# ramp again with q held at Cf/Cs
# ----------------------------------------------------------------------------

set model_started [clock milliseconds]
set options [list -samples $calibration -ramp $ramp -sine $length -cycles $cycles]
if {[catch {converter::model_run $root $folder $mode $parameters $options} output]} {
    fail $output
}
set names {q g q_10000 g_error_pct inl_lsb dnl_lsb sndr_db sfdr_db inl_uncal_lsb dnl_uncal_lsb}
if {[catch {measure::figures $output $names} figures]} {
    fail $figures
}
set sample_rate [expr {1.0 / (6 * [converter::period $mode])}]

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

puts [format "q             = %.6f" [dict get $figures q]]
puts [format "g             = %.6f" [dict get $figures g]]
puts [format "g_error_pct   = %.4f" [dict get $figures g_error_pct]]
puts [format "inl_lsb       = %.4f" [dict get $figures inl_lsb]]
puts [format "dnl_lsb       = %.4f" [dict get $figures dnl_lsb]]
puts [format "sine_mhz      = %.4f" [expr {$sample_rate * $cycles / $length / 1e6}]]
puts [format "sndr_db       = %.3f" [dict get $figures sndr_db]]
puts [format "sfdr_db       = %.3f" [dict get $figures sfdr_db]]
puts [format "inl_uncal_lsb = %.4f" [dict get $figures inl_uncal_lsb]]
puts [format "dnl_uncal_lsb = %.4f" [dict get $figures dnl_uncal_lsb]]
puts [format "model_wall_s  = %.1f" [expr {([clock milliseconds] - $model_started) / 1000.0}]]
# CPU seconds of the ngspice runs that this bench made, kept figures left out
puts [format "ngspice_cpu_s   = %.1f" $spice::total_cpu]
puts [format "bench_wall_s  = %.1f" [expr {([clock milliseconds] - $started) / 1000.0}]]
