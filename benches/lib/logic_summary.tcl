# ============================================================================
# logic_summary.tcl    Summary lines of the logic testbenches
# ============================================================================

package require Tcl 8.6
package provide logic_summary 1.0

namespace eval logic_summary {
    namespace export reset_test check_bench
}

# The one line of text that starts with prefix, matched whole against
# pattern. A missing, repeated or garbled line is an error.
proc logic_summary::Line {caller text prefix pattern} {
    set lines [list]
    foreach line [split $text \n] {
        if {[string first $prefix [string trim $line]] == 0} {
            lappend lines [string trim $line]
        }
    }
    if {[llength $lines] != 1} {
        return -code error "$caller: [llength $lines] lines \"$prefix ...\", not 1"
    }
    set fields [regexp -inline $pattern [lindex $lines 0]]
    if {[llength $fields] == 0} {
        return -code error "$caller: unreadable line \"[lindex $lines 0]\""
    }
    return [lrange $fields 1 end]
}

# Samples and unknown output bits of the Icarus reset test.
proc logic_summary::reset_test {text} {
    lassign [Line reset_test $text "backoff_reset_tb: samples" \
        {^backoff_reset_tb: samples = (\d+) unknown_bits = (\d+)$}] samples unknown
    if {$samples == 0} {
        return -code error "reset_test: the reset test took no samples"
    }
    return [dict create samples $samples unknown $unknown]
}

# Checks and failures of the testbench around the envelope model.
proc logic_summary::check_bench {text} {
    lassign [Line check_bench $text "backoff_check: checks" \
        {^backoff_check: checks = (\d+) failures = (\d+)$}] checks failures
    if {$checks == 0} {
        return -code error "check_bench: the testbench made no checks"
    }
    if {$failures > $checks} {
        return -code error "check_bench: $failures failures in $checks checks"
    }
    return [dict create checks $checks failures $failures]
}
