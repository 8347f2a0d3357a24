# ============================================================================
# records.test    Known-answer and bad-input tests of records.tcl
# ============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] .. lib records.tcl]

set log {row startup_model, met on the schematic: 17.4 us (at most 100) at tt
model tt vtune=0.9: vtune_v=0.9, t90_us=17.405, settled_ma=3.8522, steps=1
model ss_cold vtune=0.9: vtune_v=0.9, t90_us=15.509, settled_ma=2.6664, steps=0
model ss_cold vtune=0: vtune_v=0, t90_us=16.1, settled_ma=2.9, steps=0
tuning_point 0 -85.0 93.2 194.2
tuning_point 0.09 -89.3 89.3 209.7
Not a sign-off.}

test summary-1.1 {figures of the named corner, not another} -body {
    set figures [records::summary $log model "ss_cold vtune=0.9"]
    list [dict get $figures t90_us] [dict get $figures steps] [dict size $figures]
} -result {15.509 0 4}

test summary-1.2 {the other corner in the other order} -body {
    dict get [records::summary $log model "tt vtune=0.9"] settled_ma
} -result 3.8522

test summary-2.1 {no line for the corner} -body {
    records::summary $log model "ff_hot vtune=0.9"
} -returnCodes error -result {summary: 0 summary lines of model at ff_hot vtune=0.9, not 1}

test summary-2.4 {a run that is a prefix of another is not taken} -body {
    records::summary $log model ss_cold
} -returnCodes error -result {summary: 0 summary lines of model at ss_cold, not 1}

test summary-2.2 {garbled pair} -body {
    records::summary "model tt: t90_us=17.4, steps" model tt
} -returnCodes error -result {summary: "steps" is not name=value}

test summary-2.3 {value that is not a number} -body {
    records::summary "model tt: t90_us=nan" model tt
} -returnCodes error -match glob -result {*not a finite number*}

test points-1.1 {rows in order} -body {
    records::points $log tuning_point
} -result {{0 -85.0 93.2 194.2} {0.09 -89.3 89.3 209.7}}

test points-2.1 {no line} -body {
    records::points $log loop_point
} -returnCodes error -result {points: no loop_point line}

test points-2.2 {short line} -body {
    records::points "p 1 2 3\np 4 5" p
} -returnCodes error -match glob -result {*has 2 values, the first 3}

test points-2.3 {garbled value} -body {
    records::points "p 1 x 3" p
} -returnCodes error -match glob -result {*not a finite number: "x"}

cleanupTests
