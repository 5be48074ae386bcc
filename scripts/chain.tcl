# ============================================================================
# chain.tcl -- residue chain pairs, residue and SHA tracking fits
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
# Least squares
# ----------------------------------------------------------------------------
# rows is a list of regressor rows and values the measured value of each.
# Returns the coefficients, one a column, from the normal equations.

proc chain::least_squares {rows values} {
    set columns [llength [lindex $rows 0]]
    if {[llength $rows] != [llength $values] || [llength $rows] < $columns} {
        error "least squares needs a value for each of $columns rows or more"
    }
    for {set i 0} {$i < $columns} {incr i} {
        for {set j 0} {$j <= $columns} {incr j} {
            set a($i,$j) 0.0
        }
    }
    foreach row $rows value $values {
        if {[llength $row] != $columns} {
            error "a regressor row of [llength $row] columns among rows of $columns"
        }
        for {set i 0} {$i < $columns} {incr i} {
            for {set j 0} {$j < $columns} {incr j} {
                set a($i,$j) [expr {$a($i,$j) + [lindex $row $i] * [lindex $row $j]}]
            }
            set a($i,$columns) [expr {$a($i,$columns) + [lindex $row $i] * $value}]
        }
    }

    # Gauss-Jordan with partial pivoting, each row scaled by its diagonal
    # first so that columns of very different size pivot fairly
    for {set i 0} {$i < $columns} {incr i} {
        set scale($i) [expr {sqrt($a($i,$i))}]
        if {$scale($i) < 1e-30} {
            error "the fit is singular"
        }
    }
    for {set i 0} {$i < $columns} {incr i} {
        for {set j 0} {$j < $columns} {incr j} {
            set a($i,$j) [expr {$a($i,$j) / ($scale($i) * $scale($j))}]
        }
        set a($i,$columns) [expr {$a($i,$columns) / $scale($i)}]
    }
    for {set column 0} {$column < $columns} {incr column} {
        set pivot $column
        for {set i [expr {$column + 1}]} {$i < $columns} {incr i} {
            if {abs($a($i,$column)) > abs($a($pivot,$column))} {
                set pivot $i
            }
        }
        if {abs($a($pivot,$column)) < 1e-12} {
            error "the fit is singular"
        }
        for {set j 0} {$j <= $columns} {incr j} {
            set swap $a($column,$j)
            set a($column,$j) $a($pivot,$j)
            set a($pivot,$j) $swap
        }
        for {set i 0} {$i < $columns} {incr i} {
            if {$i == $column} {
                continue
            }
            set factor [expr {$a($i,$column) / $a($column,$column)}]
            for {set j $column} {$j <= $columns} {incr j} {
                set a($i,$j) [expr {$a($i,$j) - $factor * $a($column,$j)}]
            }
        }
    }
    set coefficients {}
    for {set i 0} {$i < $columns} {incr i} {
        lappend coefficients [expr {$a($i,$columns) / $a($i,$i) / $scale($i)}]
    }
    return $coefficients
}

# ----------------------------------------------------------------------------
# Residue fits
# ----------------------------------------------------------------------------
# The straight line is output = g input - d r vref + offset, by least squares
# over all pairs. The cubic fit adds the model's third-order term,
# output = g (input + cubic input^3) - d r vref + offset, with cubic relative
# and in 1/V^2. Returns g, r, offset, the worst residual (V) and the pair
# count of the line, and the same four figures of the cubic fit under
# cubic_g, cubic_r, cubic_offset and cubic_worst with cubic itself. Both
# signs of d and four distinct inputs at least are needed.

proc chain::fit {pairs} {
    variable vref
    if {[llength $pairs] < 5} {
        error "a fit needs five pairs or more, got [llength $pairs]"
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
    if {[llength [lsort -unique $levels]] < 4} {
        error "the pairs hold fewer than four distinct inputs"
    }

    set lines {}
    set cubics {}
    set outputs {}
    foreach pair $pairs {
        lassign $pair input output d
        lappend lines  [list $input [expr {-$d * $vref}] 1.0]
        lappend cubics [list $input [expr {$input ** 3}] [expr {-$d * $vref}] 1.0]
        lappend outputs $output
    }
    lassign [chain::least_squares $lines $outputs] g r offset
    lassign [chain::least_squares $cubics $outputs] cubic_g third cubic_r cubic_offset

    set worst 0.0
    set cubic_worst 0.0
    foreach line $lines cubic $cubics output $outputs {
        set error [expr {$output - ($g * [lindex $line 0] + $r * [lindex $line 1] + $offset)}]
        set worst [expr {max($worst, abs($error))}]
        set error [expr {$output - ($cubic_g * [lindex $cubic 0] + $third * [lindex $cubic 1]
                + $cubic_r * [lindex $cubic 2] + $cubic_offset)}]
        set cubic_worst [expr {max($cubic_worst, abs($error))}]
    }
    return [dict create g $g r $r offset $offset worst $worst count [llength $pairs] \
            cubic [expr {$third / $cubic_g}] cubic_g $cubic_g cubic_r $cubic_r \
            cubic_offset $cubic_offset cubic_worst $cubic_worst]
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

# A {time value} pair of numbers, or an error naming what it stood for
proc chain::number_pair {entry what} {
    if {[llength $entry] != 2 || ![string is double -strict [lindex $entry 0]]
            || ![string is double -strict [lindex $entry 1]]} {
        error "garbled $what '$entry'"
    }
    return $entry
}

proc chain::steps {residues start half} {
    variable ideal_gain
    set steps {}
    set previous {}
    foreach entry $residues {
        lassign [chain::number_pair $entry residue] time value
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

# ----------------------------------------------------------------------------
# SHA tracking fit
# ----------------------------------------------------------------------------
# samples is a list of {time held}: the instant at which the SHA samples a
# sine of amplitude volts and frequency hertz, and the value that it holds
# from it. The input at that instant is v = amplitude sin(2 pi f t + phase).
# The fit is held = offset + k v + k' v' + k3 v^3 + k3' v'^3, where v' is the
# quadrature input (cos in place of sin), which takes up the tracking delay.
# The model has only an in-phase cubic, so cubic carries the whole third
# order, hypot(k3, k3') / hypot(k, k'), with the sign of k3 / k. Returns
# gain, delay_s, offset, cubic, cubic_inphase, cubic_quadrature, worst (V)
# and count. Six samples at distinct phases at least are needed.

proc chain::tracking_fit {samples amplitude frequency {phase 0.0}} {
    foreach {name value} [list amplitude $amplitude frequency $frequency phase $phase] {
        if {![string is double -strict $value]} {
            error "the $name of the sine is not a number: '$value'"
        }
    }
    if {$amplitude <= 0 || $frequency <= 0} {
        error "the sine needs a positive amplitude and frequency"
    }
    if {[llength $samples] < 6} {
        error "a tracking fit needs six samples or more, got [llength $samples]"
    }
    set pi [expr {acos(-1)}]
    set rows {}
    set values {}
    set angles {}
    foreach sample $samples {
        lassign [chain::number_pair $sample sample] time held
        set angle [expr {2 * $pi * $frequency * $time + $phase}]
        set in   [expr {$amplitude * sin($angle)}]
        set quad [expr {$amplitude * cos($angle)}]
        lappend rows [list 1.0 $in $quad [expr {$in ** 3}] [expr {$quad ** 3}]]
        lappend values $held
        lappend angles [format %.3f [expr {fmod(fmod($angle, 2 * $pi) + 2 * $pi, 2 * $pi)}]]
    }
    if {[llength [lsort -unique $angles]] < 6} {
        error "the samples hold fewer than six distinct phases"
    }
    lassign [chain::least_squares $rows $values] offset k quadrature k3 k3_quadrature

    set worst 0.0
    foreach row $rows held $values {
        set error $held
        foreach coefficient [list $offset $k $quadrature $k3 $k3_quadrature] column $row {
            set error [expr {$error - $coefficient * $column}]
        }
        set worst [expr {max($worst, abs($error))}]
    }
    set gain [expr {hypot($k, $quadrature)}]
    set sign [expr {$k3 * $k < 0 ? -1.0 : 1.0}]
    return [dict create gain $gain \
            delay_s [expr {atan2(-$quadrature, $k) / (2 * $pi * $frequency)}] \
            offset $offset \
            cubic [expr {$sign * hypot($k3, $k3_quadrature) / $gain}] \
            cubic_inphase [expr {$k3 / $gain}] \
            cubic_quadrature [expr {$k3_quadrature / $gain}] \
            worst $worst count [llength $samples]]
}
