# ============================================================================
# chain.tcl -- residue chain pairs and straight-line fits
# ============================================================================

namespace eval chain {
    variable vref 0.4

    # Ideal residue gain and reference step, used only to read d from a pair
    variable ideal_gain 1.875
    variable ideal_step 0.375
}

# ----------------------------------------------------------------------------
# Held residues
# ----------------------------------------------------------------------------
# A held residue is the differential voltage across an amplifier's Cs,
# (bottom minus top plate, positive minus negative side), at the fall of the
# early phase that ends its sampling. The top plate is isolated from then on,
# so this is the charge that the amplifier holds, over Cs.

proc chain::held {columns prefix instants} {
    set times [dict get $columns time]
    set values {}
    foreach moment $instants {
        set across {}
        foreach side {p n} {
            set bottom [measure::level_at $times [dict get $columns v(${prefix}.bs$side)] $moment]
            set top    [measure::level_at $times [dict get $columns v(${prefix}.x$side)] $moment]
            lappend across [expr {$bottom - $top}]
        }
        lappend values [expr {[lindex $across 0] - [lindex $across 1]}]
    }
    return $values
}

# ----------------------------------------------------------------------------
# Pairs of input and output
# ----------------------------------------------------------------------------
# events is a list of {time amplifier value continues}, where amplifier is 1
# for a residue held on RA1's Cs and 2 for one on RA2's Cs, and continues
# says whether that amplifier sampled the other one (1) or a fresh input (0).
# RA1's output is held by RA2 and RA2's by RA1, so each event that continues
# pairs with the event before it. Returns {ra1 pairs ra2 pairs}, each pair
# {input output d}, with d read from the output against the ideal gain.

proc chain::pairs {events} {
    variable ideal_gain
    variable ideal_step
    set found [dict create 1 {} 2 {}]
    set previous {}
    foreach event [lsort -real -index 0 $events] {
        if {[llength $event] != 4} {
            error "an event needs time, amplifier, value and continues: '$event'"
        }
        lassign $event time amplifier value continues
        if {$amplifier ni {1 2} || $continues ni {0 1} || ![string is double -strict $value]} {
            error "garbled event '$event'"
        }
        if {$continues && $previous ne ""} {
            lassign $previous -> source input
            if {$source == $amplifier} {
                error "two residues in a row on RA$amplifier at $time s"
            }
            set d [expr {$ideal_gain * $input - $value > 0 ? 1 : -1}]
            if {abs(abs($ideal_gain * $input - $value) - $ideal_step) > 0.5 * $ideal_step} {
                error "RA$source pair at $time s is off the residue line: $input V to $value V"
            }
            dict lappend found $source [list $input $value $d]
        }
        set previous $event
    }
    return [list [dict get $found 1] [dict get $found 2]]
}

# ----------------------------------------------------------------------------
# Straight-line fit
# ----------------------------------------------------------------------------
# output = g input - d r vref + offset, by least squares over all pairs.
# Returns g, r, offset, the worst residual (V) and the pair count. Both signs
# of d and three distinct inputs at least are needed.

proc chain::fit {pairs} {
    variable vref
    if {[llength $pairs] < 4} {
        error "a fit needs four pairs or more, got [llength $pairs]"
    }
    set signs {}
    set levels {}
    foreach pair $pairs {
        if {[llength $pair] != 3} {
            error "a pair needs input, output and d: '$pair'"
        }
        lassign $pair input output d
        if {![string is double -strict $input] || ![string is double -strict $output] || $d ni {1 -1}} {
            error "garbled pair '$pair'"
        }
        lappend signs $d
        lappend levels [format %.4f $input]
    }
    if {[llength [lsort -unique $signs]] < 2} {
        error "the pairs hold one sign of d only"
    }
    if {[llength [lsort -unique $levels]] < 3} {
        error "the pairs hold fewer than three distinct inputs"
    }

    # normal equations for the columns input, -d vref and 1
    for {set i 0} {$i < 3} {incr i} {
        for {set j 0} {$j < 4} {incr j} {
            set a($i,$j) 0.0
        }
    }
    foreach pair $pairs {
        lassign $pair input output d
        set row [list $input [expr {-$d * $vref}] 1.0]
        for {set i 0} {$i < 3} {incr i} {
            for {set j 0} {$j < 3} {incr j} {
                set a($i,$j) [expr {$a($i,$j) + [lindex $row $i] * [lindex $row $j]}]
            }
            set a($i,3) [expr {$a($i,3) + [lindex $row $i] * $output}]
        }
    }

    # Gauss-Jordan with partial pivoting
    for {set column 0} {$column < 3} {incr column} {
        set pivot $column
        for {set i [expr {$column + 1}]} {$i < 3} {incr i} {
            if {abs($a($i,$column)) > abs($a($pivot,$column))} {
                set pivot $i
            }
        }
        if {abs($a($pivot,$column)) < 1e-15} {
            error "the fit is singular"
        }
        for {set j 0} {$j < 4} {incr j} {
            set swap $a($column,$j)
            set a($column,$j) $a($pivot,$j)
            set a($pivot,$j) $swap
        }
        for {set i 0} {$i < 3} {incr i} {
            if {$i == $column} {
                continue
            }
            set factor [expr {$a($i,$column) / $a($column,$column)}]
            for {set j $column} {$j < 4} {incr j} {
                set a($i,$j) [expr {$a($i,$j) - $factor * $a($column,$j)}]
            }
        }
    }
    set g      [expr {$a(0,3) / $a(0,0)}]
    set r      [expr {$a(1,3) / $a(1,1)}]
    set offset [expr {$a(2,3) / $a(2,2)}]

    set worst 0.0
    foreach pair $pairs {
        lassign $pair input output d
        set error [expr {$output - ($g * $input - $d * $r * $vref + $offset)}]
        set worst [expr {max($worst, abs($error))}]
    }
    return [dict create g $g r $r offset $offset worst $worst count [llength $pairs]]
}

# ----------------------------------------------------------------------------
# Steps of the chain
# ----------------------------------------------------------------------------
# residues is a time-ordered list of {time value}, one at the end of every
# phase, as the next stage holds it. start is the first slot's start and
# half a phase. The residue at the end of phase k of a slot is r(k) for
# k = 1 to 9, and r(1) comes from a fresh input. step_pairs returns
# {input output d} for each later step. step_errors returns {time error}
# for each residue: r(1) as it is, and each later one less gain times the
# residue before it (and the reference step), so that an error made in one
# step is not carried into the next.

proc chain::steps {residues start half} {
    variable ideal_gain
    set steps {}
    set previous {}
    foreach entry $residues {
        if {[llength $entry] != 2 || ![string is double -strict [lindex $entry 0]]
                || ![string is double -strict [lindex $entry 1]]} {
            error "garbled residue '$entry'"
        }
        lassign $entry time value
        set phase [expr {int(round(($time - $start) / $half)) - 1}]
        set k [expr {$phase % 10}]
        if {$phase < 1 || $k == 0} {
            set previous {}
            continue
        }
        if {$k == 1} {
            lappend steps [list $time {} $value 0]
        } elseif {$previous ne ""} {
            set d [expr {$ideal_gain * $previous - $value > 0 ? 1 : -1}]
            lappend steps [list $time $previous $value $d]
        }
        set previous $value
    }
    return $steps
}

proc chain::step_pairs {residues start half} {
    set pairs {}
    foreach step [chain::steps $residues $start $half] {
        lassign $step time input output d
        if {$d != 0} {
            lappend pairs [list $input $output $d]
        }
    }
    return $pairs
}

proc chain::step_errors {residues start half {gain ""}} {
    variable ideal_gain
    variable ideal_step
    if {$gain eq ""} {
        set gain $ideal_gain
    }
    set errors {}
    foreach step [chain::steps $residues $start $half] {
        lassign $step time input output d
        if {$d == 0} {
            lappend errors [list $time $output]
        } else {
            lappend errors [list $time [expr {$output - ($gain * $input - $d * $ideal_step)}]]
        }
    }
    return $errors
}
