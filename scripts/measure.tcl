# ============================================================================
# measure.tcl -- code, figure and bit measurements for converter benches
# ============================================================================

namespace eval measure {
    variable lsb        3.125e-3
    variable full_scale 0.8
}

# Tcl reads nan and inf as doubles, and a NaN compares false with anything,
# so every number read from a simulator passes through this check.
proc measure::finite {value} {
    return [expr {[string is double -strict $value] && $value == $value && abs($value) < 1e300}]
}

# ----------------------------------------------------------------------------
# Ideal transfer
# ----------------------------------------------------------------------------
# Code c is centred at a differential input of (c - 128) LSB, so 0 V sits at
# the centre of code 128 and the ends clamp to 0 and 255.

proc measure::centre_voltage {code} {
    variable lsb
    if {![string is integer -strict $code] || $code < 0 || $code > 255} {
        error "not a code: '$code'"
    }
    return [expr {($code - 128) * $lsb}]
}

proc measure::ideal_code {volts} {
    variable lsb
    if {![string is double -strict $volts]} {
        error "not a voltage: '$volts'"
    }
    set code [expr {int(round($volts / $lsb)) + 128}]
    return [expr {max(0, min(255, $code))}]
}

# ----------------------------------------------------------------------------
# Distances between code lists
# ----------------------------------------------------------------------------

proc measure::worst_distance {codes reference} {
    if {[llength $codes] == 0 || [llength $codes] != [llength $reference]} {
        error "code lists differ in length: [llength $codes] against [llength $reference]"
    }
    set worst 0
    foreach code $codes expected $reference {
        foreach value [list $code $expected] {
            if {![measure::finite $value]} {
                error "not a code: '$value'"
            }
        }
        set worst [expr {max($worst, abs($code - $expected))}]
    }
    return $worst
}

# ----------------------------------------------------------------------------
# Figures printed by ngspice and scripts
# ----------------------------------------------------------------------------
# Only lines of the form "name = number" count. The last value printed under
# a name wins, as it does for signoff.

proc measure::figures {text names} {
    set found [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_]\w*)\s*=\s*(\S+)} $line -> name value]
                && [string is double -strict $value]} {
            dict set found [string tolower $name] $value
        }
    }
    set result [dict create]
    foreach name $names {
        set key [string tolower $name]
        if {![dict exists $found $key]} {
            error "no figure '$name' in the output"
        }
        dict set result $name [dict get $found $key]
    }
    return $result
}

# ----------------------------------------------------------------------------
# Output bits
# ----------------------------------------------------------------------------
# Bit voltages come least significant first. A level between 20% and 80% of
# the supply is an undecided bit and stops the measurement. A level more than
# a quarter of the supply outside the rails is taken for a wrong unit or
# column and stops it too.

proc measure::decode_bits {volts supply} {
    if {![measure::finite $supply] || $supply <= 0} {
        error "not a supply voltage: '$supply'"
    }
    if {[llength $volts] != 8} {
        error "expected 8 bit levels, got [llength $volts]"
    }
    set code 0
    set weight 1
    foreach level $volts {
        if {![measure::finite $level]} {
            error "not a bit level: '$level'"
        }
        if {$level < -0.25 * $supply || $level > 1.25 * $supply} {
            error "bit level $level V is outside the rails of a $supply V supply"
        }
        if {$level > 0.2 * $supply && $level < 0.8 * $supply} {
            error "undecided bit level $level V at a supply of $supply V"
        }
        if {$level >= 0.8 * $supply} {
            incr code $weight
        }
        set weight [expr {$weight * 2}]
    }
    return $code
}

# ----------------------------------------------------------------------------
# Waveforms
# ----------------------------------------------------------------------------
# A waveform is two equal lists, times rising and levels. pulses returns the
# crossing times of each high pulse, {rise fall}, interpolated linearly. A
# pulse still high at the end of the record is left out.

proc measure::check_waveform {times levels} {
    if {[llength $times] < 2 || [llength $times] != [llength $levels]} {
        error "waveform needs equal lists of two or more points, got [llength $times] and [llength $levels]"
    }
}

# Crossings of a waveform as {time rising}, interpolated linearly
proc measure::crossings {times levels threshold} {
    measure::check_waveform $times $levels
    set found {}
    set previous_time  [lindex $times 0]
    set previous_level [lindex $levels 0]
    foreach time [lrange $times 1 end] level [lrange $levels 1 end] {
        if {$time < $previous_time} {
            error "waveform time runs backwards at $time"
        }
        set below [expr {$level < $threshold}]
        if {($previous_level < $threshold) != $below} {
            lappend found [list [expr {$previous_time + ($threshold - $previous_level) \
                    * ($time - $previous_time) / ($level - $previous_level)}] [expr {!$below}]]
        }
        set previous_time $time
        set previous_level $level
    }
    return $found
}

proc measure::pulses {times levels threshold} {
    set found {}
    set rise {}
    foreach crossing [measure::crossings $times $levels $threshold] {
        lassign $crossing moment rising
        if {$rising} {
            set rise $moment
        } elseif {$rise ne ""} {
            lappend found [list $rise $moment]
            set rise {}
        }
    }
    return $found
}

proc measure::level_at {times levels moment} {
    measure::check_waveform $times $levels
    if {$moment < [lindex $times 0] || $moment > [lindex $times end]} {
        error "time $moment is outside the record"
    }
    set low 0
    set high [expr {[llength $times] - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $moment} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set t0 [lindex $times $low]
    set t1 [lindex $times $high]
    set v0 [lindex $levels $low]
    set v1 [lindex $levels $high]
    if {$t1 == $t0} {
        return $v1
    }
    return [expr {$v0 + ($v1 - $v0) * ($moment - $t0) / ($t1 - $t0)}]
}

# ----------------------------------------------------------------------------
# Columns written by ngspice's wrdata
# ----------------------------------------------------------------------------
# With wr_singlescale and wr_vecnames the first line names the columns and
# time comes first. Returns a dict of column name to list of values. Every
# name in required must be among the columns.

proc measure::read_columns {path {required {}}} {
    if {![file readable $path]} {
        error "no waveform file $path"
    }
    set channel [open $path]
    set header [gets $channel]
    set names [regexp -all -inline {\S+} $header]
    if {[llength $names] < 2} {
        close $channel
        error "waveform file $path has no column names"
    }
    set columns [dict create]
    foreach name $names {
        if {[string is double -strict $name]} {
            close $channel
            error "waveform file $path has numbers where its column names belong"
        }
        if {[dict exists $columns $name]} {
            close $channel
            error "waveform file $path names column $name twice"
        }
        dict set columns $name {}
    }
    foreach name $required {
        if {![dict exists $columns $name]} {
            close $channel
            error "waveform file $path has no column $name"
        }
    }
    set count [llength $names]
    while {[gets $channel line] >= 0} {
        set values [regexp -all -inline {\S+} $line]
        if {![llength $values]} {
            continue
        }
        if {[llength $values] != $count} {
            close $channel
            error "waveform file $path: a row has [llength $values] values for $count columns"
        }
        foreach name $names value $values {
            if {![measure::finite $value]} {
                close $channel
                error "waveform file $path: '$value' is no number"
            }
            dict lappend columns $name $value
        }
    }
    close $channel
    if {[llength [dict get $columns [lindex $names 0]]] < 2} {
        error "waveform file $path holds fewer than two rows"
    }
    return $columns
}

# ----------------------------------------------------------------------------
# Sampled residues
# ----------------------------------------------------------------------------
# The largest magnitude of a differential pair at the given instants, and
# the instant where it occurs.

proc measure::sampled_peak {times positive negative instants} {
    measure::check_waveform $times $positive
    measure::check_waveform $times $negative
    if {![llength $instants]} {
        error "no sampling instants"
    }
    set peak -1
    set where {}
    foreach moment $instants {
        set value [expr {abs([measure::level_at $times $positive $moment] \
                - [measure::level_at $times $negative $moment])}]
        if {$value > $peak} {
            set peak $value
            set where $moment
        }
    }
    return [list $peak $where]
}

# ----------------------------------------------------------------------------
# DVALID pulses and samples
# ----------------------------------------------------------------------------
# starts holds the rising clock edge that begins each sample's track phase.
# TRACK is a P1 control, so it must rise half a cycle before that edge and
# fall half a cycle after it. The sample's DVALID pulse must rise exactly
# latency cycles after the edge and last one cycle. Each edge may miss by a
# quarter of a cycle. Returns the middle of each sample's DVALID pulse, in
# the order of starts. A pulse between the first and the last sample that
# belongs to none of them stops the pairing too, as does any missing pulse.

proc measure::pair_strobes {tracks valids starts period latency} {
    if {![measure::finite $period] || $period <= 0} {
        error "not a clock period: '$period'"
    }
    if {![string is integer -strict $latency] || $latency < 0} {
        error "latency must be a whole number of cycles, got '$latency'"
    }
    if {![llength $starts]} {
        error "no samples to pair"
    }
    set previous {}
    foreach start $starts {
        if {![measure::finite $start]} {
            error "not a track start: '$start'"
        }
        if {$previous ne "" && $start <= $previous} {
            error "track starts do not rise: $start after $previous"
        }
        set previous $start
    }
    foreach {name pulses} [list TRACK $tracks DVALID $valids] {
        foreach pulse $pulses {
            if {[llength $pulse] != 2 || ![measure::finite [lindex $pulse 0]]
                    || ![measure::finite [lindex $pulse 1]]
                    || [lindex $pulse 1] <= [lindex $pulse 0]} {
                error "not a $name pulse: '$pulse'"
            }
        }
    }

    set tolerance [expr {$period / 4.0}]
    set strobes {}
    set used_tracks {}
    set used_valids {}
    foreach start $starts {
        set rise [expr {$start - $period / 2.0}]
        set index [measure::pulse_at $tracks $rise $tolerance]
        if {$index < 0} {
            error "no TRACK pulse rising near [format %.4g $rise] s for the sample tracked at\
                    [format %.4g $start] s"
        }
        set fall [lindex $tracks $index 1]
        if {abs($fall - ($start + $period / 2.0)) >= $tolerance} {
            error "the TRACK pulse for the sample tracked at [format %.4g $start] s falls at\
                    [format %.4g $fall] s, not half a cycle after"
        }
        lappend used_tracks $index

        set rise [expr {$start + $latency * $period}]
        set index [measure::pulse_at $valids $rise $tolerance]
        if {$index < 0} {
            error "no DVALID pulse rising $latency cycles after the sample tracked at\
                    [format %.4g $start] s (near [format %.4g $rise] s)"
        }
        lassign [lindex $valids $index] up down
        if {abs($down - $up - $period) >= $tolerance} {
            error "the DVALID pulse at [format %.4g $up] s lasts [format %.4g [expr {$down - $up}]] s,\
                    not one cycle"
        }
        lappend used_valids $index
        lappend strobes [expr {($up + $down) / 2.0}]
    }

    set first [lindex $starts 0]
    set last [lindex $starts end]
    foreach {name pulses used offset} [list TRACK $tracks $used_tracks [expr {-$period / 2.0}] \
            DVALID $valids $used_valids [expr {$latency * $period}]] {
        set index 0
        foreach pulse $pulses {
            set rise [lindex $pulse 0]
            if {$index ni $used && $rise > $first + $offset - $tolerance
                    && $rise < $last + $offset + $tolerance} {
                error "the $name pulse at [format %.4g $rise] s belongs to no sample"
            }
            incr index
        }
    }
    return $strobes
}

# Crossing times of a waveform in either direction
proc measure::edges {times levels threshold} {
    return [lmap crossing [measure::crossings $times $levels $threshold] {lindex $crossing 0}]
}

# Worst margin of a control's edges against the high pulses of the phase
# that it gates: the distance to the nearest phase edge, negative for an
# edge inside a pulse. A control that never moves or a phase with no pulse
# can't be judged.
proc measure::phase_margin {edges pulses} {
    if {![llength $edges]} {
        error "the control never moves"
    }
    if {![llength $pulses]} {
        error "the phase has no pulse"
    }
    set worst {}
    foreach edge $edges {
        if {![measure::finite $edge]} {
            error "edge time $edge is not a number"
        }
        set nearest {}
        set inside 0
        foreach pulse $pulses {
            lassign $pulse rise fall
            if {$edge > $rise && $edge < $fall} {
                set inside 1
            }
            foreach moment [list $rise $fall] {
                set distance [expr {abs($edge - $moment)}]
                if {$nearest eq "" || $distance < $nearest} {
                    set nearest $distance
                }
            }
        }
        set margin [expr {$inside ? -$nearest : $nearest}]
        if {$worst eq "" || $margin < $worst} {
            set worst $margin
        }
    }
    return $worst
}

# index of the pulse rising within tolerance of moment, or -1
proc measure::pulse_at {pulses moment tolerance} {
    set index 0
    foreach pulse $pulses {
        if {abs([lindex $pulse 0] - $moment) < $tolerance} {
            return $index
        }
        incr index
    }
    return -1
}
