#!/usr/bin/env tclsh
# ============================================================================
# all.tcl    Runs every measurement test file
# ============================================================================

package require tcltest 2.5

set passed 0
set failed 0

# Each file's cleanupTests reports and then clears its counts, so they are
# added up in the hook that it calls first.
proc tcltest::cleanupTestsHook {} {
    variable numTests
    incr ::passed $numTests(Passed)
    incr ::failed $numTests(Failed)
}

# A file that stops with an error counts as one failure more.
set folder [file dirname [file normalize [info script]]]
foreach file [lsort [glob -nocomplain -directory $folder *.test]] {
    if {[catch {uplevel #0 [list source $file]} message]} {
        puts stderr "[file tail $file]: error: $message"
        incr failed
        info script $file
        tcltest::cleanupTests
    }
}

if {$passed + $failed == 0} {
    puts stderr "all.tcl: no test ran in $folder"
    incr failed
}

puts "measure: $passed passed, $failed failed"
exit [expr {$failed > 0}]
