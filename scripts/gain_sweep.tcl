# ============================================================================
# gain_sweep.tcl -- model DNL and INL against forced gains
# ============================================================================
# Usage: tclsh scripts/gain_sweep.tcl ?-mode fast|slow?

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts measure.tcl]

proc fail {message} {
    puts stderr "gain_sweep: $message"
    exit 1
}

set mode fast
foreach {option value} $argv {
    if {$option ne "-mode" || $value ni {fast slow}} {
        fail "usage: tclsh scripts/gain_sweep.tcl ?-mode fast|slow?"
    }
    set mode $value
}

# ----------------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------------
# Both amplifiers take the forced g with r = g/2 and every other part ideal.
# The splits sit at g = 1.84 and are shared out evenly with either sign.

set centre 1.84
set cases {}
foreach g {1.72 1.76 1.80 1.82 1.86} {
    lappend cases g_$g [list $g $g 0.5 0.5]
}
foreach sign {1 -1} name {plus minus} {
    set half [expr {$sign * 0.002}]
    lappend cases gain_split_$name [list [expr {$centre * (1 + $half)}] [expr {$centre * (1 - $half)}] 0.5 0.5]
}
foreach sign {1 -1} name {plus minus} {
    set half [expr {$sign * 0.0015}]
    lappend cases reference_split_$name [list $centre $centre [expr {0.5 * (1 + $half)}] [expr {0.5 * (1 - $half)}]]
}

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

set names {q inl_lsb dnl_lsb inl_uncal_lsb dnl_uncal_lsb}
set format "%-22s %7s %7s %8s %8s %9s %8s %8s %10s %10s"
puts [format $format case g1 g2 r1/g1 r2/g2 g_final inl_lsb dnl_lsb inl_uncal dnl_uncal]
foreach {name values} $cases {
    lassign $values g1 g2 k1 k2
    set options [list -mode $mode -build [file join build model sweep $name] -ramp 65536 \
            -g1 $g1 -g2 $g2 -r1 [expr {$k1 * $g1}] -r2 [expr {$k2 * $g2}]]
    if {[catch {exec tclsh [file join $root scripts model_run.tcl] {*}$options 2>@1} output]} {
        fail "$name: $output"
    }
    if {[catch {measure::figures $output $names} figures]} {
        fail "$name: $figures"
    }
    dict with figures {
        puts [format $format $name [format %.4f $g1] [format %.4f $g2] [format %.5f $k1] [format %.5f $k2] \
                [format %.4f [expr {1.0 / $q}]] [format %.3f $inl_lsb] [format %.3f $dnl_lsb] \
                [format %.3f $inl_uncal_lsb] [format %.3f $dnl_uncal_lsb]]
    }
}
