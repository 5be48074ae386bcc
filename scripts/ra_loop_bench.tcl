# ============================================================================
# ra_loop_bench.tcl -- RA loop margins on the drawn cells
# ============================================================================
# Usage: tclsh scripts/ra_loop_bench.tcl  (a command bench of resamp.toml)
#
# signoff gives the RA leaves, extracted where they are drawn. The bias and
# the comparator are loads of the deck, not parts of the drawn amplifier,
# and come from their schematics.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts spice.tcl]
source [file join $root scripts xschem.tcl]

namespace eval ra_loop {
    variable configurations {af aq rf rq}
}

proc fail {message} {
    puts stderr "ra_loop_bench: $message"
    exit 1
}

# ----------------------------------------------------------------------------
# One configuration of bench/ra_loop.sp
# ----------------------------------------------------------------------------
# With all 16 instances of the extracted cells in one deck the operating
# point fails at ss_1p08V_m40C, while each configuration's four instances
# converge alone. Each configuration therefore runs as a deck of its own,
# which prints its phase and crossing, and the margins are combined here.

proc ra_loop::single {body configuration} {
    variable configurations
    set lines {}
    foreach line [split $body \n] {
        if {[regexp {^x(af|aq|rf|rq)(dm|cb)(v|i)\s} $line -> instance]
                && $instance ne $configuration} {
            continue
        }
        lappend lines $line
    }
    set text [join $lines \n]

    set loops "foreach c $configurations"
    if {[llength [regexp -all -inline -- $loops $text]] != 2} {
        error "bench/ra_loop.sp does not loop twice over $configurations"
    }
    set text [string map [list $loops "foreach c $configuration"] $text]

    set margins "*---- margins, the worse of amplify and reset"
    set gains   "*---- low-frequency and peak loop gains"
    set amplify "*---- crossings in the amplifying phase"
    foreach anchor [list $margins $gains $amplify .endc] {
        if {[string first $anchor $text] < 0} {
            error "bench/ra_loop.sp has no '$anchor'"
        }
    }
    # ngspice expands $& of a plain vector name only, so each figure passes
    # through one
    set figures [list "foreach c $configuration"]
    foreach name {ph_dm ph_cb fu_dm fu_cb} {
        lappend figures "  let figure = ${name}_{\$c}" \
                "  echo \"${name}_{\$c} = \$&figure\""
    }
    set figures [join [concat $figures [list end ""]] \n]
    set text [string replace $text [string first $margins $text] \
            [expr {[string first $gains $text] - 1}] $figures]
    set text [string replace $text [string first $amplify $text] \
            [expr {[string first .endc $text] - 1}] ""]
    return $text
}

# The worse of the amplifying and the reset phase at each bias, and the
# amplifying phase's crossings, as the whole deck prints them
proc ra_loop::combine {figures} {
    set result {}
    foreach {bias amplify reset} {full af rf quarter aq rq} {
        foreach {loop key} {dm dm cm cb} {
            set worst [expr {min(180 + [dict get $figures ph_${key}_$amplify],
                    180 + [dict get $figures ph_${key}_$reset])}]
            lappend result pm_${loop}_${bias}_deg $worst
        }
    }
    foreach configuration $ra_loop::configurations {
        foreach name [list t0_dm_${configuration}_db tpeak_cm_${configuration}_db] {
            lappend result $name [dict get $figures $name]
        }
    }
    foreach {bias configuration} {full af quarter aq} {
        foreach {loop key} {dm dm cm cb} {
            lappend result fu_${loop}_amp_${bias}_mhz \
                    [expr {[dict get $figures fu_${key}_$configuration] / 1e6}]
        }
    }
    return $result
}

proc ra_loop::figures {log} {
    set found [dict create]
    foreach line [split $log \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            if {![string is double -strict $value]} {
                error "figure $name is not a number: '$value'"
            }
            dict set found $name $value
        }
    }
    return $found
}

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

if {[info exists ::ra_loop_library]} {
    return
}

if {[catch {
    set header  [spice::setting SIGNOFF_HEADER]
    set netlist [spice::setting SIGNOFF_NETLIST]
    set folder  [spice::setting SIGNOFF_DIR]

    # bias and comparator, whose output stage uses the kit's inverters
    set cells [file join [spice::setting PDK_ROOT] ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
    set loads [file join $folder loads.spice]
    set channel [open $loads w]
    foreach cell {bias strongarm} {
        puts $channel [xschem::subckt [file join $root build netlist $cell.spice]]
    }
    close $channel

    set body [spice::bench_body [file join $root bench ra_loop.sp]]
    set runs {}
    foreach configuration $ra_loop::configurations {
        set deck [spice::wrap "ra_loop on the drawn RA cells, $configuration" \
                [list $header $cells $netlist $loads] [ra_loop::single $body $configuration]]
        lappend runs [spice::start $folder ra_loop_$configuration $deck]
    }
    set figures [dict create]
    foreach run $runs {
        set figures [dict merge $figures [ra_loop::figures [spice::wait $run]]]
    }
    set result [ra_loop::combine $figures]
} message]} {
    fail $message
}

foreach {name value} $result {
    puts "$name = $value"
}
