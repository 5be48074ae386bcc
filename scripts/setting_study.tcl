# ============================================================================
# setting_study.tcl -- simulator settings against a converged reference
# ============================================================================
# Usage: tclsh scripts/setting_study.tcl ?-jobs N?  (a command bench of
# bench/studies.toml, run by make setting-study outside CI)

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts measure.tcl]
source [file join $root scripts chain.tcl]
source [file join $root scripts spice.tcl]
source [file join $root scripts converter.tcl]

proc fail {message} {
    puts stderr "setting_study: $message"
    exit 1
}

# ----------------------------------------------------------------------------
# Candidates
# ----------------------------------------------------------------------------
# The first two are the references, which must agree within 0.1 mV. Every
# candidate is judged against the tighter one. The slowest runs start first.
# Each gives its options and the truncation error tolerance (trtol). The
# references keep trtol at 1, which ngspice takes in a deck with XSPICE
# devices unless told otherwise.

set settings {
    gear_5e-5      {{.option method=gear reltol=5e-5} 1}
    gear_1e-4      {{.option method=gear reltol=1e-4} 1}
    gear_1e-3_tr1  {{.option method=gear reltol=1e-3} 1}
    gear_1e-3      {{.option method=gear reltol=1e-3} 7}
}
set references {gear_5e-5 gear_1e-4}

# -compare FOLDER VDDD judges the runs already in FOLDER without running.
set jobs 3
set compare {}
if {[llength $argv] == 2 && [lindex $argv 0] eq "-jobs" && [string is integer -strict [lindex $argv 1]]} {
    set jobs [lindex $argv 1]
} elseif {[llength $argv] == 3 && [lindex $argv 0] eq "-compare"} {
    lassign $argv -> compare vddd
} elseif {[llength $argv]} {
    fail "usage: tclsh scripts/setting_study.tcl ?-jobs N? | -compare FOLDER VDDD"
}

if {$compare eq "" && [catch {
    set header  [spice::setting SIGNOFF_HEADER]
    set netlist [spice::setting SIGNOFF_NETLIST]
    set folder  [spice::setting SIGNOFF_DIR]
    set vdd     [spice::setting SIGNOFF_VDD]
    set vddd    [spice::setting SIGNOFF_VDDD]
} message]} {
    fail $message
}

# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------
# Fast mode, 300 ns from the first track phase, two inputs away from the
# comparator thresholds. Waveforms keep their own time points.

set mode   fast
set period [converter::period $mode]
set levels {0.0 0.151 -0.263 0.0}
set calibration [converter::gaussian_dither [llength $levels] $converter::dither_seed]
set q_code [expr {int(round(16.0 / 30.0 * 65536))}]
set from   [converter::track_start $mode 0]
set stop   [expr {$from + 300e-9}]
set probes [list xdut.xcore.ra1p xdut.xcore.ra1n xdut.xcore.ra2p xdut.xcore.ra2n \
        xdut.xcore.p1e xdut.xcore.p2e]

proc residues {folder vddd from} {
    set columns [measure::read_columns [file join $folder waves.txt]]
    set times [dict get $columns time]
    set values {}
    foreach {name phase} {ra1 p2e ra2 p1e} {
        foreach pulse [measure::pulses $times [dict get $columns v(xdut.xcore.$phase)] [expr {$vddd / 2}]] {
            set moment [lindex $pulse 1]
            if {$moment > $from} {
                lappend values [list $moment [expr {[measure::level_at $times [dict get $columns v(xdut.xcore.${name}p)] $moment] \
                        - [measure::level_at $times [dict get $columns v(xdut.xcore.${name}n)] $moment]}]]
            }
        }
    }
    return [lsort -real -index 0 $values]
}

# ----------------------------------------------------------------------------
# Runs, a few at a time
# ----------------------------------------------------------------------------

set queue [expr {$compare eq "" ? [dict keys $settings] : {}}]
set running {}
set results [dict create]
while {[llength $queue] || [llength $running]} {
    while {[llength $running] < $jobs && [llength $queue]} {
        set name [lindex $queue 0]
        set queue [lrange $queue 1 end]
        set place [file join $folder $name]
        file mkdir $place
        lassign [dict get $settings $name] options converter::trtol
        if {[catch {
            set deck [converter::deck $root $place $header $netlist $mode $vdd $vddd $q_code \
                    $levels $calibration $stop $probes $options 0]
            lappend running [list $name [spice::start $place run $deck]]
        } message]} {
            fail "$name: $message"
        }
    }
    # The first run to end frees its slot
    set index -1
    while {$index < 0} {
        set index [lsearch -index 1 -exact [lmap entry $running {
            list [lindex $entry 0] [spice::done [lindex $entry 1]]
        }] 1]
        if {$index < 0} {
            after 5000
        }
    }
    lassign [lindex $running $index] name run
    set running [lreplace $running $index $index]
    if {[catch {spice::wait $run} log]} {
        fail "$name: $log"
    }
    set cpu {}
    regexp {Total analysis time \(seconds\) = ([0-9.eE+-]+)} $log -> cpu
    if {$cpu eq ""} {
        fail "$name: no analysis time in the log"
    }
    if {[catch {residues [file join $folder $name] $vddd $from} values]} {
        fail "$name: $values"
    }
    dict set results $name [dict create cpu $cpu values $values]
}

# ----------------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------------
# The chain multiplies an error by g at every step, so residues are not
# compared as they are. Each step's own error is compared instead: the first
# residue of a slot as it is, and each later one less the reference's fitted
# gain times the residue before it. Steps are paired by order, and a run that
# holds another number of steps than the reference fails the study.

if {$compare ne ""} {
    set folder $compare
    foreach name [dict keys $settings] {
        set log [file join $folder $name run.log]
        if {![file readable $log]} {
            fail "no run $log"
        }
        set channel [open $log]
        set text [read $channel]
        close $channel
        if {![regexp {Total analysis time \(seconds\) = ([0-9.eE+-]+)} $text -> cpu]} {
            set cpu nan
        }
        if {[catch {residues [file join $folder $name] $vddd $from} values]} {
            fail "$name: $values"
        }
        dict set results $name [dict create cpu $cpu values $values]
    }
}

# Returns the worst difference of a slot's first residue, which both runs
# take from the same input, and the worst difference of a whole slot
# referred to its input, the sum of the step differences over g^k.
proc worst_difference {one other start half} {
    set gain [dict get [chain::fit [chain::step_pairs $other $start $half]] g]
    set one [chain::step_errors $one $start $half $gain]
    set other [chain::step_errors $other $start $half $gain]
    if {[llength $one] != [llength $other] || ![llength $one]} {
        error "step counts differ: [llength $one] against [llength $other]"
    }
    set first 0.0
    set referred 0.0
    set sum 0.0
    set weight 1.0
    foreach a $one b $other {
        set difference [expr {[lindex $a 1] - [lindex $b 1]}]
        set k [expr {(int(round(([lindex $a 0] - $start) / $half)) - 1) % 10}]
        if {$k == 1} {
            set first [expr {max($first, abs($difference))}]
            set sum 0.0
            set weight 1.0
        }
        set sum [expr {$sum + $difference * $weight}]
        set weight [expr {$weight / $gain}]
        set referred [expr {max($referred, abs($sum))}]
    }
    return [list $first $referred]
}

set reference [dict get $results [lindex $references 0] values]
puts [format "%-14s %10s %12s %12s" setting cpu_s first_mv input_mv]
foreach name [dict keys $settings] {
    set cpu [dict get $results $name cpu]
    if {[catch {worst_difference [dict get $results $name values] $reference $from [expr {$period / 2}]} worst]} {
        fail "$name: $worst"
    }
    lassign $worst first referred
    puts [format "%-14s %10s %12.4f %12.4f" $name $cpu [expr {$first * 1e3}] [expr {$referred * 1e3}]]
    set key [string map {- m . p} $name]
    if {[string is double -strict $cpu]} {
        puts [format "cpu_%s_s = %.1f" $key $cpu]
    }
    puts [format "first_%s_mv = %.4f" $key [expr {$first * 1e3}]]
    puts [format "input_%s_mv = %.4f" $key [expr {$referred * 1e3}]]
}
