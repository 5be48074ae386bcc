# ============================================================================
# check.tcl -- result lines for the Tcl tests
# ============================================================================

proc check {name condition} {
    if {[uplevel 1 [list expr $condition]]} {
        puts "PASS $name"
    } else {
        puts "FAIL $name: $condition"
    }
}

proc fails {name script} {
    if {[catch {uplevel 1 $script}]} {
        puts "PASS $name"
    } else {
        puts "FAIL $name: no error"
    }
}

# The error must be the one meant, not any error on the way
proc fails_with {name pattern script} {
    if {![catch {uplevel 1 $script} message]} {
        puts "FAIL $name: no error"
    } elseif {[string match -nocase $pattern $message]} {
        puts "PASS $name"
    } else {
        puts "FAIL $name: unexpected error '$message'"
    }
}
