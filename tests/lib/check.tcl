# =============================================================================
# check.tcl   Assertions and counts for the measurement tests
# =============================================================================

namespace eval check {
    variable passed 0
    variable failed 0
}

proc check::that {name condition} {
    variable passed
    variable failed
    if {[uplevel 1 [list expr $condition]]} {
        incr passed
    } else {
        incr failed
        puts "FAIL $name: $condition"
    }
}

proc check::near {name value expected tolerance} {
    variable passed
    variable failed
    if {abs($value - $expected) <= $tolerance} {
        incr passed
    } else {
        incr failed
        puts "FAIL $name: $value is not within $tolerance of $expected"
    }
}

# The script must raise an error whose message matches the pattern
proc check::fails {name script {pattern *}} {
    variable passed
    variable failed
    if {[catch {uplevel 1 $script} message] && [string match $pattern $message]} {
        incr passed
    } else {
        incr failed
        puts "FAIL $name: no error matching '$pattern' (got: $message)"
    }
}

proc check::done {} {
    variable passed
    variable failed
    puts "$passed passed, $failed failed"
    exit [expr {$failed > 0}]
}
