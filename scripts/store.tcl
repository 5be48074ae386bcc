# ============================================================================
# store.tcl -- results kept once for benches that share them
# ============================================================================

namespace eval store {}

# Returns 1 when this process took the lock and must make the result, then
# release the lock. Returns 0 when the result is there. A process that
# finds the lock taken waits for it, or takes over a lock whose process
# has gone.
proc store::claim {result lock} {
    file mkdir [file dirname $lock]
    while {![file exists $result]} {
        if {![catch {open $lock {WRONLY CREAT EXCL}} channel]} {
            puts $channel [pid]
            close $channel
            if {[file exists $result]} {
                file delete $lock
                return 0
            }
            return 1
        }
        if {[store::lock_dead $lock]} {
            file delete $lock
            continue
        }
        after 5000
    }
    return 0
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
