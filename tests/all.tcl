# =============================================================================
# all.tcl   Runs every measurement test and sums the counts
# =============================================================================
# Each tests/*.test.tcl ends with a line "N passed, N failed". A file that
# ends otherwise, or exits non-zero with no failure counted, is a failure.

set here [file dirname [file normalize [info script]]]
set passed 0
set failed 0

foreach test [lsort [glob -directory $here *.test.tcl]] {
    set name [file tail $test]
    set status [catch {exec tclsh $test 2>@1} output]
    # exec adds this line of its own when the test exits non-zero
    regsub {\nchild process exited abnormally$} $output {} output
    set last [lindex [split [string trimright $output] "\n"] end]
    if {![regexp {^(\d+) passed, (\d+) failed$} $last -> good bad]} {
        puts "$name: no closing count\n$output"
        incr failed
        continue
    }
    if {$status && $bad == 0} {
        puts "$name: exited with an error but counted no failure\n$output"
        incr bad
    }
    if {$bad} {
        puts $output
    }
    puts "$name: $good passed, $bad failed"
    incr passed $good
    incr failed $bad
}

puts "tests: $passed passed, $failed failed"
exit [expr {$failed > 0}]
