# ============================================================================
# linearity.tcl -- histogram INL and DNL, SNDR and SFDR
# ============================================================================

package require math::fourier

namespace eval linearity {
    variable codes 256
}

# Lines of a record file, one value a line
proc linearity::read_record {path} {
    if {![file readable $path]} {
        error "no record $path"
    }
    set channel [open $path]
    set values [split [string trim [read $channel]] \n]
    close $channel
    return $values
}

proc linearity::whole {value} {
    return [expr {[string is integer -strict $value] && $value >= 0}]
}

# ----------------------------------------------------------------------------
# Code histogram
# ----------------------------------------------------------------------------

proc linearity::count {record} {
    variable codes
    if {![llength $record]} {
        error "no codes in the record"
    }
    set counts [lrepeat $codes 0]
    foreach code $record {
        if {![linearity::whole $code] || $code >= $codes} {
            error "not a code: '$code'"
        }
        lset counts $code [expr {[lindex $counts $code] + 1}]
    }
    return $counts
}

# ----------------------------------------------------------------------------
# INL and DNL from a ramp histogram
# ----------------------------------------------------------------------------
# counts holds the hits of codes 0 to 255 from a ramp that runs past both
# ends of the range. The end codes are open bins and only show that the ramp
# covered the first and last transitions. The mean width of codes 1 to 254 is
# one LSB, so the line runs through the first and last transitions. INL of a
# code is the error of its upper transition, the sum of DNL up to it.

proc linearity::histogram {counts} {
    variable codes
    set last [expr {$codes - 1}]
    if {[llength $counts] != $codes} {
        error "expected $codes counts, got [llength $counts]"
    }
    foreach value $counts {
        if {![linearity::whole $value]} {
            error "not a count: '$value'"
        }
    }
    if {[lindex $counts 0] == 0} {
        error "the ramp does not reach code 0"
    }
    if {[lindex $counts $last] == 0} {
        error "the ramp does not reach code $last"
    }

    set inner [lrange $counts 1 end-1]
    set total 0
    foreach value $inner {
        incr total $value
    }
    if {$total == 0} {
        error "no hits in codes 1 to [expr {$last - 1}]"
    }
    set width [expr {double($total) / [llength $inner]}]

    set dnl {}
    set inl {}
    set sum 0.0
    set dnl_worst 0.0
    set inl_worst 0.0
    foreach value $inner {
        set step [expr {$value / $width - 1.0}]
        set sum [expr {$sum + $step}]
        lappend dnl $step
        lappend inl $sum
        set dnl_worst [expr {max($dnl_worst, abs($step))}]
        set inl_worst [expr {max($inl_worst, abs($sum))}]
    }
    return [dict create dnl_lsb $dnl_worst inl_lsb $inl_worst dnl $dnl inl $inl width $width]
}

# ----------------------------------------------------------------------------
# SNDR and SFDR of a coherent sine
# ----------------------------------------------------------------------------
# The record holds exactly cycles periods of the input, with cycles and the
# length sharing no factor, so every bin but DC and the signal's holds noise
# or distortion and no window is needed. Bins 1 to N/2 count once each.

proc linearity::gcd {a b} {
    while {$b} {
        lassign [list $b [expr {$a % $b}]] a b
    }
    return $a
}

proc linearity::spectrum {record cycles} {
    set length [llength $record]
    if {$length < 16} {
        error "a sine record needs 16 samples or more, got $length"
    }
    if {![linearity::whole $cycles] || $cycles < 1 || 2 * $cycles >= $length} {
        error "cycles must lie between 1 and [expr {$length / 2 - 1}], got '$cycles'"
    }
    if {[linearity::gcd $cycles $length] != 1} {
        error "$cycles cycles in $length samples is not coherent"
    }
    foreach value $record {
        if {![string is double -strict $value] || $value != $value || abs($value) > 1e300} {
            error "not a sample: '$value'"
        }
    }

    set bins [math::fourier::dft $record]
    set half [expr {$length / 2}]
    set powers {}
    for {set k 1} {$k <= $half} {incr k} {
        lassign [lindex $bins $k] re im
        lappend powers [expr {$re * $re + $im * $im}]
    }
    set signal [lindex $powers [expr {$cycles - 1}]]
    set rest 0.0
    set spur 0.0
    set index 0
    foreach power $powers {
        incr index
        if {$index == $cycles} {
            continue
        }
        set rest [expr {$rest + $power}]
        set spur [expr {max($spur, $power)}]
    }
    if {$signal <= $spur} {
        error "bin $cycles does not hold the largest tone"
    }

    # A perfect record leaves no spur and no noise at all
    set floor [expr {$signal * 1e-30}]
    return [dict create \
            sndr_db [expr {10.0 * log10($signal / max($rest, $floor))}] \
            sfdr_db [expr {10.0 * log10($signal / max($spur, $floor))}]]
}
