# ============================================================================
# model_run.tcl -- calibrates the engine on the core model
# ============================================================================

source [file join [file dirname [file normalize [info script]]] linearity.tcl]
source [file join [file dirname [file normalize [info script]]] model_parameters.tcl]

namespace eval model_run {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable build build/model

    variable default_codes {16 48 80 112 143 175 207 239}
}

proc model_run::fail {message} {
    puts stderr "model_run: $message"
    exit 1
}

# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

proc model_run::usage {} {
    variable parameters
    set names [join [lmap name $parameters {string cat "-$name V"}] " "]
    return "usage: tclsh scripts/model_run.tcl -mode fast|slow ?$names?\
            ?-samples N? ?-seed N? ?-pairs 0|1? ?-codes {C ...}? ?-build DIR? ?-parse LOG?\
            ?-ramp N? ?-sine N -cycles N? ?-trace 0|1?"
}

proc model_run::options {argv} {
    variable parameters
    variable default_codes
    variable build
    set settings [dict create mode "" samples 40000 seed 12345 pairs 0 \
            codes $default_codes build $build parse "" values [dict create] \
            ramp 0 sine 0 cycles 0 trace 0]
    if {[llength $argv] % 2} {
        fail "options come in pairs\n[usage]"
    }
    foreach {option value} $argv {
        set name [string range $option 1 end]
        if {[string index $option 0] ne "-"} {
            fail "not an option: '$option'\n[usage]"
        }
        if {$name in $parameters} {
            if {![string is double -strict $value]} {
                fail "-$name needs a number, got '$value'"
            }
            dict set settings values $name $value
        } elseif {$name in {samples seed pairs ramp sine cycles trace}} {
            if {![string is integer -strict $value] || $value < 0} {
                fail "-$name needs a whole number, got '$value'"
            }
            dict set settings $name $value
        } elseif {$name eq "codes"} {
            if {![llength $value]} {
                fail "-codes needs at least one code"
            }
            foreach code $value {
                if {![string is integer -strict $code] || $code < 0 || $code > 255} {
                    fail "-codes takes codes 0 to 255, got '$code'"
                }
            }
            dict set settings codes $value
        } elseif {$name in {mode build parse}} {
            dict set settings $name $value
        } else {
            fail "unknown option '$option'\n[usage]"
        }
    }
    if {[dict get $settings parse] eq "" && [dict get $settings mode] ni {fast slow}} {
        fail "-mode must be fast or slow\n[usage]"
    }
    if {[dict get $settings sine] && [dict get $settings cycles] == 0} {
        fail "-sine needs -cycles"
    }
    return $settings
}

# ----------------------------------------------------------------------------
# Build and run
# ----------------------------------------------------------------------------

proc model_run::execute {settings} {
    variable root
    set folder [file join $root [dict get $settings build]]
    file mkdir $folder
    set image [file join $folder tb_calibrate.vvp]
    set sources [lmap file {rtl/amendgain_engine.sv model/core_model.sv model/tb_calibrate.sv} {
        file join $root $file
    }]
    if {[catch {exec iverilog -g2012 -o $image {*}$sources 2>@1} message]} {
        fail "compile failed:\n$message"
    }

    set code_file [file join $folder codes.txt]
    set channel [open $code_file w]
    puts $channel [join [dict get $settings codes] \n]
    close $channel

    set mode [dict get $settings mode]
    set plusargs [list +slow=[expr {$mode eq "slow"}] +samples=[dict get $settings samples] \
            +dither_seed=[dict get $settings seed] +dither_pairs=[dict get $settings pairs] \
            +code_file=$code_file]
    dict for {name value} [dict get $settings values] {
        lappend plusargs +${name}_$mode=$value
    }

    # records for the linearity figures, removed first so that a run that
    # stops early leaves none behind
    foreach name {ramp sine uncal trace} {
        file delete [file join $folder $name.txt]
    }
    if {[dict get $settings ramp]} {
        lappend plusargs +ramp_samples=[dict get $settings ramp] \
                +ramp_file=[file join $folder ramp.txt] +uncal_file=[file join $folder uncal.txt]
    }
    if {[dict get $settings sine]} {
        lappend plusargs +sine_samples=[dict get $settings sine] +sine_cycles=[dict get $settings cycles] \
                +sine_file=[file join $folder sine.txt]
    }

    if {[dict get $settings trace]} {
        lappend plusargs +trace_file=[file join $folder trace.txt]
    }

    set log [file join $folder model_run.log]
    if {[catch {exec vvp -n $image {*}$plusargs > $log 2>@1} message]} {
        fail "simulation failed ($message), log in $log"
    }
    return $log
}

# ----------------------------------------------------------------------------
# Results
# ----------------------------------------------------------------------------
# Every figure must be printed once as "name = number". A code must be a
# whole number from 0 to 255.

proc model_run::results {log codes} {
    if {![file readable $log]} {
        fail "no log $log"
    }
    set channel [open $log]
    set text [read $channel]
    close $channel

    set found [dict create]
    foreach line [split $text \n] {
        if {[regexp {^(\w+) = (.*)$} $line -> name value]} {
            if {[dict exists $found $name]} {
                fail "$name printed twice in $log"
            }
            dict set found $name [string trim $value]
        }
    }
    if {![dict exists $found run] || [dict get $found run] ne "complete"} {
        fail "the run did not finish, log in $log"
    }

    set figures {}
    foreach name {q q_code g q_mean settle_samples} {
        if {![dict exists $found $name]} {
            fail "no '$name' in $log"
        }
        set value [dict get $found $name]
        if {![string is double -strict $value]} {
            fail "'$name' is not a number in $log: '$value'"
        }
        lappend figures $name $value
    }
    set q [dict get $figures q]
    if {$q <= 0.0 || $q >= 1.0} {
        fail "q = $q is outside 0 to 1"
    }
    foreach prefix {code uncal} {
        foreach code $codes {
            set name ${prefix}_$code
            if {![dict exists $found $name]} {
                fail "no '$name' in $log"
            }
            set value [dict get $found $name]
            if {![string is integer -strict $value] || $value < 0 || $value > 255} {
                fail "'$name' is not a code in $log: '$value'"
            }
            lappend figures $name $value
        }
    }
    if {[dict exists $found q_10000]} {
        set value [dict get $found q_10000]
        if {![string is double -strict $value] || $value <= 0.0 || $value >= 1.0} {
            fail "'q_10000' is not a q in $log: '$value'"
        }
        lappend figures q_10000 $value
        lappend figures g_error_pct [expr {100.0 * abs($q / $value - 1.0)}]
    }
    return $figures
}

# ----------------------------------------------------------------------------
# Linearity figures
# ----------------------------------------------------------------------------
# The records lie beside the log: ramp.txt and uncal.txt hold the hits of
# codes 0 to 255, sine.txt one code a sample.

proc model_run::read_record {path} {
    if {[catch {linearity::read_record $path} values]} {
        fail $values
    }
    return $values
}

proc model_run::linearity {folder settings} {
    set figures {}
    if {[dict get $settings ramp]} {
        foreach {name prefix} {ramp "" uncal uncal_} {
            set path [file join $folder $name.txt]
            if {[catch {linearity::histogram [read_record $path]} result]} {
                fail "$path: $result"
            }
            lappend figures inl_${prefix}lsb [dict get $result inl_lsb] \
                    dnl_${prefix}lsb [dict get $result dnl_lsb]
        }
    }
    if {[dict get $settings sine]} {
        set path [file join $folder sine.txt]
        set record [read_record $path]
        if {[llength $record] != [dict get $settings sine]} {
            fail "$path holds [llength $record] codes, expected [dict get $settings sine]"
        }
        foreach code $record {
            if {![string is integer -strict $code] || $code < 0 || $code > 255} {
                fail "$path: not a code: '$code'"
            }
        }
        if {[catch {linearity::spectrum $record [dict get $settings cycles]} result]} {
            fail "$path: $result"
        }
        lappend figures sndr_db [dict get $result sndr_db] sfdr_db [dict get $result sfdr_db]
    }
    return $figures
}

# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

set settings [model_run::options $argv]
if {[dict get $settings parse] ne ""} {
    set log [dict get $settings parse]
} else {
    set log [model_run::execute $settings]
}
foreach {name value} [model_run::results $log [dict get $settings codes]] {
    puts "$name = $value"
}
foreach {name value} [model_run::linearity [file dirname $log] $settings] {
    puts [format "%s = %.4f" $name $value]
}
