# ============================================================================
# store.tcl -- results kept once for benches that share them
# ============================================================================

namespace eval store {}

# Returns 1 when this process took the lock and must make the result, then
# release the lock. Returns 0 when the result is there. A process that
# finds the lock taken waits for it, or takes over a lock whose process
# has gone.
proc store::claim {result lock} {
    while {1} {
        switch -- [store::try_claim $result $lock] {
            kept { return 0 }
            mine { return 1 }
        }
        after 5000
    }
}

# Does not wait: returns kept when the result is there, mine when this
# process took the lock, and busy while another process holds it.
proc store::try_claim {result lock} {
    file mkdir [file dirname $lock]
    while {![file exists $result]} {
        if {![catch {open $lock {WRONLY CREAT EXCL}} channel]} {
            puts $channel [pid]
            close $channel
            if {[file exists $result]} {
                file delete $lock
                return kept
            }
            return mine
        }
        if {![store::lock_dead $lock]} {
            return busy
        }
        file delete $lock
    }
    return kept
}

# A lock is dead when the process that wrote it no longer runs. One just
# created may not hold its number yet, and counts as alive.
proc store::lock_dead {lock} {
    if {[catch {open $lock} channel]} {
        return 0
    }
    set holder [string trim [read $channel]]
    close $channel
    if {![string is integer -strict $holder]} {
        return 0
    }
    return [expr {![file isdirectory /proc/$holder]}]
}
