# ============================================================================
# envelope.test    Known-answer and bad-input tests of envelope.tcl
# ============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] .. lib envelope.tcl]

set log {Circuit: * envelope model with the back-off logic
final               =  3.919820e+00
model_result final 3.91982
model_result final_count 7
model_result t90 1.96249E-05
model_result growth8 -8.86113 -7.57492
Note: Simulation executed from .control section}

test result-1.1 {one value, not the line of a longer name} -body {
    envelope::result $log final
} -result 3.91982

test result-1.2 {two values in order} -body {
    envelope::result $log growth8 2
} -result {-8.86113 -7.57492}

test result-1.3 {a skipped measure gives nothing} -body {
    envelope::result $log growth7 2
} -result {}

test result-2.1 {wrong count of values} -body {
    envelope::result $log growth8
} -returnCodes error -result {result: growth8 has 2 values, not 1}

test result-2.2 {value that ngspice left unset} -body {
    envelope::result "model_result t90 \$&t90" t90
} -returnCodes error -match glob -result {*not a number}

test result-2.3 {two lines of one name} -body {
    envelope::result "model_result t90 1\nmodel_result t90 2" t90
} -returnCodes error -result {result: 2 lines of t90}

# ln A rises by 1.13 in 1 us: 2 x 35.308 uH x 1.13e6 /s + 12.89 ohm
test growth_negre-1.1 {known growth} -body {
    format %.3f [envelope::growth_negre -10.0 -8.87 1e-6 35.308e-6 12.89]
} -result 92.686

test growth_negre-1.2 {decay gives less than Rs} -body {
    format %.3f [envelope::growth_negre -8.87 -10.0 1e-6 35.308e-6 12.89]
} -result -66.906

test growth_negre-2.1 {no span} -body {
    envelope::growth_negre -10.0 -8.87 0 35.308e-6 12.89
} -returnCodes error -match glob -result {*positive time*}

cleanupTests
