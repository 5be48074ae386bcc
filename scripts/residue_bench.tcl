# ============================================================================
# residue_bench.tcl -- residue range of the analog core with mismatch
# ============================================================================
# Usage: tclsh scripts/residue_bench.tcl  (run by signoff as a command bench,
# once for each corner and mismatch sample)

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts measure.tcl]
source [file join $root scripts spice.tcl]
source [file join $root scripts converter.tcl]

proc fail {message} {
    puts stderr "residue_bench: $message"
    exit 1
}

if {[catch {
    set header  [spice::setting SIGNOFF_HEADER]
    set netlist [spice::setting SIGNOFF_NETLIST]
    set folder  [spice::setting SIGNOFF_DIR]
    set vdd     [spice::setting SIGNOFF_VDD]
    set vddd    [spice::setting SIGNOFF_VDDD]
} message]} {
    fail $message
}

# ----------------------------------------------------------------------------
# Schedule and inputs
# ----------------------------------------------------------------------------
# The analog core runs alone, with the engine's controls replayed cycle by
# cycle, so the run holds only the slots that set the peaks. Cycle 1 starts
# a calibration slot with d0 forced to +1 while the SHA tracks the first
# sample, and the calibration input sits at the largest negative clipped
# dither to force d0 against its sign. The first sample, near half of full
# scale, starts its slot in cycle 3, and its first residue lands at COMP2's
# threshold in the second decision. The second sample, tracked in cycle 4
# and taken in cycle 5, sits at COMP1's threshold in the first decision.
# The run ends after the second sample's first two residues.

set mode   fast
set period [converter::period $mode]
set dither [expr {2.5 * 3.125e-3}]
set levels {-0.2003 0.0005}
set calibration [list [expr {-$dither}]]

#             sha cal track force fd0
set schedule {
    {0 0 0 0 0}
    {0 1 1 1 1}
    {0 0 0 0 0}
    {1 0 0 0 0}
    {0 0 1 0 0}
    {1 0 0 0 0}
    {0 0 0 0 0}
}

# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------
# The waveforms keep ngspice's own time points, because a residue read on a
# resampled grid at the early fall mixes in the kick that follows it.

set stop [expr {[converter::cycle_start $mode 6] + 0.6 * $period}]
set probes [list xdut.ra1p xdut.ra1n xdut.ra2p xdut.ra2n xdut.p1e xdut.p2e]
set waves [file join $folder waves.txt]
if {[catch {
    set deck [converter::core_deck $root $header $netlist $mode $vdd $vddd $schedule \
            $levels $calibration $stop $waves $probes]
    set log [spice::run $folder residue $deck]
    set columns [measure::read_columns $waves]
} message]} {
    fail $message
}
if {[catch {spice::cpu_of $log} cpu]} {
    fail $cpu
}

# ----------------------------------------------------------------------------
# Residues at the next stage's sampling instants
# ----------------------------------------------------------------------------
# RA2 samples RA1's output when P2E falls, and RA1 samples RA2's output when
# P1E falls. Instants before the calibration slot are left out.

set times [dict get $columns time]
set from [converter::cycle_start $mode 1]
foreach {name phase} {ra1 p2e ra2 p1e} {
    set instants {}
    foreach pulse [measure::pulses $times [dict get $columns v(xdut.$phase)] [expr {$vddd / 2}]] {
        if {[lindex $pulse 1] > $from} {
            lappend instants [lindex $pulse 1]
        }
    }
    if {[catch {measure::sampled_peak $times [dict get $columns v(xdut.${name}p)] \
            [dict get $columns v(xdut.${name}n)] $instants} result]} {
        fail "$name: $result"
    }
    lassign $result peak($name) when($name)
    puts [format "%s_peak_mv  = %.2f" $name [expr {$peak($name) * 1e3}]]
    puts [format "%s_peak_at_ns = %.2f" $name [expr {$when($name) * 1e9}]]
}
puts [format "peak_pct = %.2f" [expr {100.0 * max($peak(ra1), $peak(ra2)) / 0.4}]]
puts [format "cpu_s = %.1f" $cpu]
