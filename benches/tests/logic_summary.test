# ============================================================================
# logic_summary.test    Known-answer and bad-input tests of logic_summary.tcl
# ============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

set library [file join [file dirname [file normalize [info script]]] .. lib]
source [file join $library logic_summary.tcl]

# ============================================================================
# Logs
# ============================================================================

set reset_log {backoff_reset_tb: unknown output at 11000 ns (late clock): seg xxxxxxxx, fast seg 11111111
backoff_reset_tb: samples = 43523 unknown_bits = 8
rtl/backoff_reset_tb.sv:201: $finish called at 1097505000 (1ps)}

set check_log {tran simulation interrupted
backoff_check: power-up on the model holds seg 01111111, 541 clocks after release
backoff_check: FAIL low floor: stop at the floor with amp_hi high, 1131 clocks after release (seg 00000111, expected 00001111)
backoff_check: checks = 6461 failures = 1
Note: Simulation executed from .control section}

# ============================================================================
# Known answers
# ============================================================================

test reset-known "samples and unknown bits of a reset test log" -body {
    logic_summary::reset_test $reset_log
} -result {samples 43523 unknown 8}

test check-known "checks and failures of a testbench log" -body {
    logic_summary::check_bench $check_log
} -result {checks 6461 failures 1}

# ============================================================================
# Missing and garbled input
# ============================================================================

test reset-missing "a log without its summary line is an error" -body {
    logic_summary::reset_test "backoff_reset_tb: unknown output at 5 ns"
} -returnCodes error -match glob -result "*0 lines*"

test reset-garbled "a summary line with a field that is not a count" -body {
    logic_summary::reset_test "backoff_reset_tb: samples = 43523 unknown_bits = x"
} -returnCodes error -match glob -result "*unreadable*"

test reset-empty "a reset test that took no samples" -body {
    logic_summary::reset_test "backoff_reset_tb: samples = 0 unknown_bits = 0"
} -returnCodes error -match glob -result "*no samples*"

test check-missing "a run that stopped before the summary line" -body {
    logic_summary::check_bench [lindex [split $check_log \n] 0]
} -returnCodes error -match glob -result "*0 lines*"

test check-repeated "two summary lines" -body {
    logic_summary::check_bench "$check_log\nbackoff_check: checks = 5 failures = 0"
} -returnCodes error -match glob -result "*2 lines*"

test check-garbled "a summary line cut short" -body {
    logic_summary::check_bench "backoff_check: checks = 6461 failures ="
} -returnCodes error -match glob -result "*unreadable*"

test check-none "a testbench that made no checks" -body {
    logic_summary::check_bench "backoff_check: checks = 0 failures = 0"
} -returnCodes error -match glob -result "*no checks*"

cleanupTests
