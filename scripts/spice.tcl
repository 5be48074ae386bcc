# ============================================================================
# spice.tcl -- runs ngspice decks inside a signoff command bench
# ============================================================================

namespace eval spice {
    # CPU seconds of every run that this process has waited for
    variable total_cpu 0.0
}

# ----------------------------------------------------------------------------
# Environment given by signoff
# ----------------------------------------------------------------------------

proc spice::setting {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set: run this script through signoff (signoff sim CONFIG BENCH)"
    }
    return $::env($name)
}

# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------
# A bench deck keeps its title line as a comment, so that the kit header and
# the cell netlist can come first. Its own .end is dropped.

proc spice::wrap {title includes body} {
    set lines [list "* $title"]
    foreach file $includes {
        lappend lines ".include \"$file\""
    }
    foreach line [split $body \n] {
        if {[string tolower [string trim $line]] eq ".end"} {
            continue
        }
        lappend lines $line
    }
    lappend lines .end
    return [join $lines \n]
}

proc spice::bench_body {path} {
    if {![file readable $path]} {
        error "no bench deck $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return [join [lrange [split $text \n] 1 end] \n]
}

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
# Start a deck in the background and return its handle; wait returns the log.

proc spice::start {folder name deck} {
    set path [file join $folder $name.sp]
    set channel [open $path w]
    puts $channel $deck
    close $channel
    set log [file join $folder $name.log]

    # ngspice runs in the deck's folder, where co-simulation images are linked
    set here [pwd]
    cd $folder
    set pipe [open "|ngspice -b [list $path] >& [list $log]" w]
    cd $here
    return [list $pipe $log $name]
}

# A run is done once its ngspice has exited, which leaves it a zombie until
# wait closes the pipe.
proc spice::done {run} {
    set pipe [lindex $run 0]
    foreach process [pid $pipe] {
        set line [spice::stat_line $process]
        if {$line ne "" && [lindex [spice::stat_tail $line] 0] ne "Z"} {
            return 0
        }
    }
    return 1
}

# The stat line of a process, empty where it cannot be read
proc spice::stat_line {process} {
    if {[catch {open /proc/$process/stat} channel]} {
        return ""
    }
    set line [read $channel]
    close $channel
    return $line
}

# The fields of a stat line after the command name, from its state on. The
# name in parentheses may hold spaces and parentheses, so the fields start
# after its last ")".
proc spice::stat_tail {line} {
    set close [string last ") " $line]
    if {$close < 0} {
        error "garbled stat line"
    }
    return [string range $line [expr {$close + 2}] end]
}

# The CPU time of a run, user and system, is read from its ngspice once it
# has exited and before the pipe is closed, and added to the end of its log
# as "ngspice CPU time (seconds) = X".
proc spice::wait {run} {
    lassign $run pipe log name
    while {![spice::done $run]} {
        after 200
    }
    set cpu [spice::cpu_seconds [pid $pipe]]
    set status [catch {close $pipe} message]
    if {$cpu ne ""} {
        set spice::total_cpu [expr {$spice::total_cpu + $cpu}]
        set channel [open $log a]
        puts $channel [format "ngspice CPU time (seconds) = %.2f" $cpu]
        close $channel
    }
    set channel [open $log]
    set text [read $channel]
    close $channel
    set problems [spice::problems $text]
    if {$status} {
        lappend problems "ngspice exited with an error: $message"
    }
    if {[llength $problems]} {
        error "ngspice run $name failed: [lindex $problems 0] (see $log)"
    }
    return $text
}

# User and system seconds of the processes of a pipe, from their stat
# lines (fields 14 and 15, in clock ticks); empty where none can be read.
proc spice::cpu_seconds {processes} {
    set ticks 0
    set read 0
    foreach process $processes {
        set line [spice::stat_line $process]
        if {$line eq ""} {
            continue
        }
        if {[catch {spice::stat_ticks $line} used]} {
            error "/proc/$process/stat: $used"
        }
        incr ticks $used
        incr read
    }
    if {!$read} {
        return ""
    }
    return [expr {$ticks / double([spice::clock_ticks])}]
}

# utime plus stime of one stat line
proc spice::stat_ticks {line} {
    lassign [lrange [spice::stat_tail $line] 11 12] user system
    if {![string is integer -strict $user] || ![string is integer -strict $system]} {
        error "garbled stat line"
    }
    return [expr {$user + $system}]
}

proc spice::clock_ticks {} {
    variable ticks
    if {![info exists ticks]} {
        if {[catch {exec getconf CLK_TCK} ticks] || ![string is integer -strict $ticks] || $ticks <= 0} {
            error "cannot read the clock tick rate (getconf CLK_TCK)"
        }
    }
    return $ticks
}

# The CPU seconds that spice::wait added to a log
proc spice::cpu_of {text} {
    if {![regexp {ngspice CPU time \(seconds\) = ([0-9.eE+-]+)} $text -> cpu]} {
        error "no CPU time in the ngspice log"
    }
    return $cpu
}

proc spice::run {folder name deck} {
    return [spice::wait [spice::start $folder $name $deck]]
}

# Lines that void a run. A run that never reached the end of its analysis is
# void too, because ngspice can stop without an error line.
proc spice::problems {text} {
    set found {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*(error|fatal)(\s+on line|\s*:)|timestep too small|singular matrix|simulation interrupted|no such vector|could not find|unknown subckt|^\S+\s+failed\s*$} $line]} {
            lappend found [string trim $line]
        }
    }
    if {![regexp {(No. of Data Rows|Total analysis time|Total elapsed time)} $text]} {
        lappend found "the analysis did not finish"
    }
    return $found
}
