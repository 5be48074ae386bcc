# ============================================================================
# model_run_test.tcl -- linearity figures of a model run from known records
# ============================================================================

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests lib check.tcl]
source [file join $root scripts measure.tcl]

set script [file join $root scripts model_run.tcl]
set folder [file join $root build test model_run]

proc write {path lines} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

# Records with known answers: a ramp with one code 1.5 LSB wide and one
# 0.5 LSB wide, an uncalibrated ramp with DNL 0.4 and INL 0.6, and a
# quantised sine with a third harmonic of 1 % (SFDR 40 dB)
proc ramp {changes} {
    set counts [lrepeat 256 100]
    lset counts 0 20
    lset counts 255 30
    foreach {code hits} $changes {
        lset counts $code $hits
    }
    return $counts
}

proc sine {length cycles} {
    set record {}
    for {set k 0} {$k < $length} {incr k} {
        set phase [expr {6.283185307179586 * $cycles * $k / $length}]
        lappend record [expr {int(floor(120.0 * sin($phase) + 1.2 * sin(3 * $phase) + 128.0))}]
    }
    return $record
}

set log {
    "after 1000 samples q = 0.543100"
    "q = 0.543488" "q_code = 35618" "g = 1.839969" "q_mean = 0.543447" "settle_samples = 2600"
    "q_10000 = 0.542945"
    "code_16 = 16" "uncal_16 = 17"
    "run = complete"
}
set length 256
set cycles 37
set records [dict create \
        ramp.txt  [ramp {100 150 200 50}] \
        uncal.txt [ramp {40 130 60 130 150 80 170 60}] \
        sine.txt  [sine $length $cycles]]

# Each case writes the log and the records into a folder of its own, with
# one of them changed or left out
proc run {name {changes {}} {lines ""}} {
    global folder script log records length cycles
    set place [file join $folder $name]
    file delete -force $place
    write [file join $place model_run.log] [expr {$lines eq "" ? $log : $lines}]
    dict for {file values} [dict merge $records $changes] {
        if {$values ne "absent"} {
            write [file join $place $file] $values
        }
    }
    set status [catch {exec tclsh $script -parse [file join $place model_run.log] -codes 16 \
            -ramp 1 -sine $length -cycles $cycles 2>@1} output]
    return [list $status $output]
}

# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

lassign [run good] status output
check good_runs {$status == 0}
if {!$status} {
    set figures [measure::figures $output {inl_lsb dnl_lsb inl_uncal_lsb dnl_uncal_lsb sfdr_db sndr_db g_error_pct}]
    dict with figures {}
    check good_inl       {abs($inl_lsb - 0.5) < 1e-3}
    check good_dnl       {abs($dnl_lsb - 0.5) < 1e-3}
    check good_inl_uncal {abs($inl_uncal_lsb - 0.6) < 1e-3}
    check good_dnl_uncal {abs($dnl_uncal_lsb - 0.4) < 1e-3}
    check good_sfdr      {abs($sfdr_db - 40.0) < 0.5}
    check good_sndr      {$sndr_db > 38.0 && $sndr_db < 40.0}
    check good_g_error   {abs($g_error_pct - 0.1) < 1e-3}
}

# ----------------------------------------------------------------------------
# Missing and garbled inputs
# ----------------------------------------------------------------------------

foreach {name changes pattern} [list \
        no_ramp       {ramp.txt absent}                                  {*no record*ramp.txt*} \
        no_uncal      {uncal.txt absent}                                 {*no record*uncal.txt*} \
        no_sine       {sine.txt absent}                                  {*no record*sine.txt*} \
        ramp_short    [list ramp.txt [lrange [ramp {}] 1 end]]           {*expected 256*} \
        ramp_garbled  [list ramp.txt [ramp {30 1x0}]]                    {*not a count*} \
        ramp_no_end   [list ramp.txt [ramp {255 0}]]                     {*reach code 255*} \
        sine_short    [list sine.txt [lrange [sine $length $cycles] 1 end]] {*holds 255 codes*} \
        sine_code     [list sine.txt [lreplace [sine $length $cycles] 3 3 256]] {*not a code*} \
        sine_garbled  [list sine.txt [lreplace [sine $length $cycles] 3 3 12a]] {*not a code*} \
        ] {
    lassign [run $name $changes] status output
    check ${name}_fails {$status != 0 && [string match $pattern $output]}
}

lassign [run q_10000_garbled {} [lreplace $log 6 6 "q_10000 = 0.54.2"]] status output
check q_10000_garbled_fails {$status != 0 && [string match {*q_10000*} $output]}
lassign [run q_10000_range {} [lreplace $log 6 6 "q_10000 = 1.5"]] status output
check q_10000_range_fails {$status != 0 && [string match {*q_10000*} $output]}
