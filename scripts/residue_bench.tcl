# ============================================================================
# residue_bench.tcl -- residue range of the whole converter with mismatch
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
# Inputs
# ----------------------------------------------------------------------------
# The first slot after reset is a calibration slot with d0 forced to +1, so
# the calibration input sits at the largest negative clipped dither to force
# d0 against its sign. Two samples follow: one near half of full scale
# whose first residue lands at COMP2's threshold in the second decision, and
# one at COMP1's threshold in the first decision. The run ends after the
# second sample's first two residues, 11.6 master cycles after the first
# track phase, which keeps it short enough to run 30 times.

set mode   fast
set period [converter::period $mode]
set dither [expr {2.5 * 3.125e-3}]
set levels {-0.2003 0.0005 0.0}
set calibration [lrepeat [llength $levels] [expr {-$dither}]]

# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------
# q is preset to Cf/Cs, which moves no residue: residues depend only on the
# decisions, and the engine only reconstructs with q. The waveforms keep
# ngspice's own time points, because a residue read on a resampled grid at
# the early fall mixes in the kick that follows it.

set q_code [expr {int(round(16.0 / 30.0 * 65536))}]
set stop [expr {[converter::track_start $mode 0] + 11.6 * $period}]
set probes [list xdut.xcore.ra1p xdut.xcore.ra1n xdut.xcore.ra2p xdut.xcore.ra2n \
        xdut.xcore.p1e xdut.xcore.p2e]
if {[catch {
    set deck [converter::deck $root $folder $header $netlist $mode $vdd $vddd $q_code \
            $levels $calibration $stop $probes "" 0]
    set log [spice::run $folder residue $deck]
    set columns [measure::read_columns [file join $folder waves.txt]]
} message]} {
    fail $message
}
set cpu {}
if {![regexp {Total analysis time \(seconds\) = ([0-9.eE+-]+)} $log -> cpu]} {
    fail "no analysis time in the ngspice log"
}

# ----------------------------------------------------------------------------
# Residues at the next stage's sampling instants
# ----------------------------------------------------------------------------
# RA2 samples RA1's output when P2E falls, and RA1 samples RA2's output when
# P1E falls. Instants before the first slot are left out.

set times [dict get $columns time]
set from [converter::track_start $mode 0]
foreach {name phase} {ra1 p2e ra2 p1e} {
    set instants {}
    foreach pulse [measure::pulses $times [dict get $columns v(xdut.xcore.$phase)] [expr {$vddd / 2}]] {
        if {[lindex $pulse 1] > $from} {
            lappend instants [lindex $pulse 1]
        }
    }
    if {[catch {measure::sampled_peak $times [dict get $columns v(xdut.xcore.${name}p)] \
            [dict get $columns v(xdut.xcore.${name}n)] $instants} result]} {
        fail "$name: $result"
    }
    lassign $result peak($name) when($name)
    puts [format "%s_peak_mv  = %.2f" $name [expr {$peak($name) * 1e3}]]
    puts [format "%s_peak_at_ns = %.2f" $name [expr {$when($name) * 1e9}]]
}
puts [format "peak_pct = %.2f" [expr {100.0 * max($peak(ra1), $peak(ra2)) / 0.4}]]
puts [format "cpu_s = %.1f" $cpu]
