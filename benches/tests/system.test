# ============================================================================
# system.test    Known-answer and bad-input tests of system.tcl
# ============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

set library [file join [file dirname [file normalize [info script]]] .. lib]
source [file join $library system.tcl]

# ============================================================================
# Test signals
# ============================================================================

set pi 3.14159265358979323846
set f0 622.31e6

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# Uneven time steps between 0.4 and 1.6 times the mean, repeatable.
proc uneven_times {stop mean} {
    set times [list 0.0]
    set time 0.0
    set index 0
    while {$time < $stop} {
        set time [expr {$time + $mean * (1.0 + 0.6 * sin(1.7 * $index))}]
        lappend times $time
        incr index
    }
    return $times
}

proc sampled {times script} {
    set values [list]
    foreach t $times {
        lappend values [apply [list t $script] $t]
    }
    return $values
}

# 4.5 mA at 300 ppm above f0, phase 0.4, with a third harmonic
set frequency [expr {$f0 * (1 + 300e-6)}]
set omega     [expr {2 * $pi * $frequency}]
set period    [expr {1.0 / $frequency}]
set times     [uneven_times [expr {40 * $period}] [expr {$period / 40}]]
set current   [sampled $times "expr {4.5e-3 * sin($omega * \$t + 0.4)\
                                     + 0.3e-3 * sin(3 * $omega * \$t)}"]

# the same, decaying with a 20-period time constant
set decaying  [sampled $times "expr {4.5e-3 * exp(-\$t / (20 * $period))\
                                     * sin($omega * \$t + 0.4)}"]

# Segment waveforms: every pin at vdd, then each pin in falls ramps down over
# two samples from its sample on, reaching vdd/3 at the first of them.
proc segment_waves {length falls vdd} {
    set waves [list]
    for {set pin 0} {$pin < 8} {incr pin} {
        set wave [list]
        for {set index 0} {$index < $length} {incr index} {
            if {![dict exists $falls $pin] || $index < [dict get $falls $pin]} {
                lappend wave $vdd
            } elseif {$index == [dict get $falls $pin]} {
                lappend wave [expr {$vdd / 3.0}]
            } else {
                lappend wave 0.0
            }
        }
        lappend waves $wave
    }
    return $waves
}

set logic_text {* logic
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.subckt logic_cosim clk rst_n amp_hi seg0 seg1 seg2 seg3 seg4 seg5 seg6 seg7 vdd vss
.model logic_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/backoff.vvp"] delay=300p
xbuffer0 drive0 vss vss vdd vdd seg0 sky130_fd_sc_hd__buf_2
.ends logic_cosim}

# ============================================================================
# logic_deck
# ============================================================================

test logic_deck-1.1 {kit include dropped, vvp renamed, the rest kept} -body {
    system::logic_deck $logic_text backoff.vvp
} -result {* logic
.subckt logic_cosim clk rst_n amp_hi seg0 seg1 seg2 seg3 seg4 seg5 seg6 seg7 vdd vss
.model logic_rtl d_cosim simulation="ivlng" sim_args=["backoff.vvp"] delay=300p
xbuffer0 drive0 vss vss vdd vdd seg0 sky130_fd_sc_hd__buf_2
.ends logic_cosim}

test logic_deck-1.2 {the project's own logic subcircuit} -body {
    set channel [open [file join $library .. logic_cosim.inc]]
    set text [read $channel]
    close $channel
    set deck [system::logic_deck $text backoff.vvp]
    list [expr {[llength [split $text \n]] - [llength [split $deck \n]]}] \
        [regexp -all {sim_args=\["backoff.vvp"\]} $deck] \
        [regexp -all {sky130_fd_sc_hd\.spice|\$ROOT/} $deck]
} -result {1 1 0}

test logic_deck-2.1 {upper-case file name} -body {
    system::logic_deck $logic_text Backoff.vvp
} -returnCodes error -result {logic_deck: "Backoff.vvp" is not a plain lower-case file name}

test logic_deck-2.2 {a path is not a plain file name} -body {
    system::logic_deck $logic_text build/backoff.vvp
} -returnCodes error -match glob -result {logic_deck: * is not a plain lower-case file name}

test logic_deck-2.3 {no kit include} -body {
    system::logic_deck [regsub -line {^\.include.*$} $logic_text {}] backoff.vvp
} -returnCodes error -result {logic_deck: 0 includes of the kit cells, not 1}

test logic_deck-2.4 {two d_cosim models} -body {
    system::logic_deck [regsub {(\.model[^\n]*\n)} $logic_text {\1\1}] backoff.vvp
} -returnCodes error -result {logic_deck: 2 d_cosim sim_args, not 1}

test logic_deck-2.5 {no logic subcircuit} -body {
    system::logic_deck [string map {logic_cosim logic} $logic_text] backoff.vvp
} -returnCodes error -result {logic_deck: 0 subcircuits logic_cosim, not 1}

# ============================================================================
# rtl_parameters and decision_times
# ============================================================================

test rtl_parameters-1.1 {integer parameters by name, in the order asked} -body {
    system::rtl_parameters {module backoff #(
        parameter int START_COUNT = 8,
        parameter     STEP_WAIT   = 400,
        parameter int IGNORE      = 40
    ) (} {IGNORE START_COUNT STEP_WAIT}
} -result {IGNORE 40 START_COUNT 8 STEP_WAIT 400}

test rtl_parameters-1.2 {the project's own logic} -body {
    set channel [open [file join $library .. .. rtl backoff.sv]]
    set text [read $channel]
    close $channel
    dict size [system::rtl_parameters $text {IGNORE START_COUNT STEP_WAIT FLOOR SYNC_STAGES}]
} -result 5

test rtl_parameters-1.3 {a localparam in the body} -body {
    system::rtl_parameters {parameter int FLOOR = 5
    ) (
    localparam int SYNC_STAGES = 2;} {SYNC_STAGES FLOOR}
} -result {SYNC_STAGES 2 FLOOR 5}

test rtl_parameters-2.1 {missing parameter} -body {
    system::rtl_parameters {parameter int IGNORE = 40,} {IGNORE STEP_WAIT}
} -returnCodes error -result {rtl_parameters: 0 integer parameters STEP_WAIT, not 1}

test rtl_parameters-2.2 {parameter that is not a number} -body {
    system::rtl_parameters {parameter int STEP_WAIT = WAIT,} STEP_WAIT
} -returnCodes error -result {rtl_parameters: 0 integer parameters STEP_WAIT, not 1}

test decision_times-1.1 {reset at 100 ns, 20 MHz} -body {
    lassign [system::decision_times 100e-9 50e-9 40 8 400] first second
    list [near $first 2.475e-6 1e-15] [near $second 22.475e-6 1e-15]
} -result {1 1}

test decision_times-1.2 {reset after a falling edge moves both by a period} -body {
    lassign [system::decision_times 130e-9 50e-9 40 8 400] first second
    list [near $first 2.525e-6 1e-15] [near $second 22.525e-6 1e-15]
} -result {1 1}

test decision_times-1.3 {the step wait and the start samples are not swapped} -body {
    lassign [system::decision_times 100e-9 50e-9 40 400 8] first second
    list [near $first 22.075e-6 1e-15] [near $second 22.475e-6 1e-15]
} -result {1 1}

test decision_times-2.1 {zero clock period} -body {
    system::decision_times 100e-9 0 40 8 400
} -returnCodes error -result {decision_times: the clock period must be above zero, not 0.0}

test decision_times-2.2 {count that is not a whole number} -body {
    system::decision_times 100e-9 50e-9 40 8.5 400
} -returnCodes error -match glob -result {decision_times: starts must be a whole number*}

# ============================================================================
# crossings and amplitude
# ============================================================================

test crossings-1.1 {rising zero crossings of a sine} -body {
    set rising [system::crossings $times $current 0.0 [expr {5.2 * $period}] \
        [expr {9.2 * $period}]]
    # sin(w t + 0.4) rises through zero at w t = 2 pi k - 0.4, moved a little
    # by the harmonic
    set result [llength $rising]
    foreach time $rising {
        set cycles [expr {$time / $period + 0.4 / (2 * $pi)}]
        lappend result [near $cycles [expr {round($cycles)}] 0.02]
    }
    set result
} -result {4 1 1 1 1}

test crossings-1.2 {a falling edge is not a rising one} -body {
    set falling [sampled $times "expr {-4.5e-3 * sin($omega * \$t + 0.4)}"]
    set rising [system::crossings $times $falling 0.0 [expr {5.2 * $period}] \
        [expr {9.2 * $period}]]
    set cycles [expr {[lindex $rising 0] / $period + 0.4 / (2 * $pi)}]
    near [expr {$cycles - floor($cycles)}] 0.5 0.01
} -result 1

test crossings-1.3 {a level above the swing is never crossed} -body {
    system::crossings $times $current 5e-3 0 [expr {30 * $period}]
} -result {}

test crossings-2.1 {garbled value} -body {
    system::crossings {0 1 2} {0 nan 1} 0.0 0 2
} -returnCodes error -match glob -result {crossings: the value list holds a value that is not a finite number*}

test crossings-2.2 {empty window} -body {
    system::crossings {0 1 2} {-1 1 -1} 0.0 2 1
} -returnCodes error -result {crossings: the window [2.0, 1.0] is empty}

test amplitude-1.1 {4.5 mA off the nominal frequency, harmonic rejected} -body {
    set amplitude [system::amplitude $times $current [expr {3.3 * $period}] \
        [expr {30.1 * $period}]]
    near $amplitude 4.5e-3 1e-6
} -result 1

test amplitude-1.2 {decay: the early window is the larger} -body {
    set early [system::amplitude $times $decaying 0 [expr {6.5 * $period}]]
    set late [system::amplitude $times $decaying [expr {30 * $period}] \
        [expr {36.5 * $period}]]
    # each window holds 6 cycles centred near 3.5 and 33.5 periods
    list [near $early [expr {4.5e-3 * exp(-3.45 / 20)}] 0.05e-3] \
        [near $late [expr {4.5e-3 * exp(-33.45 / 20)}] 0.02e-3]
} -result {1 1}

test amplitude-2.1 {fewer than two whole cycles} -body {
    system::amplitude $times $current 0 [expr {2.2 * $period}]
} -returnCodes error -match glob -result {amplitude: 1 whole cycles in *, at least 2 are needed}

test amplitude-2.2 {no crossing at all} -body {
    system::amplitude {0 1e-9 2e-9 3e-9} {1 2 3 4} 0 3e-9
} -returnCodes error -match glob -result {amplitude: 0 whole cycles in *}

test amplitude-2.3 {time that goes back} -body {
    system::amplitude {0 2e-9 1e-9 3e-9} {-1 1 -1 1} 0 3e-9
} -returnCodes error -match glob -result {crossings: time goes back *}

test amplitude-2.4 {too few samples a cycle} -body {
    set coarse [uneven_times [expr {10 * $period}] [expr {$period / 8}]]
    set values [sampled $coarse "expr {sin($omega * \$t + 0.4)}"]
    system::amplitude $coarse $values 0 [expr {10 * $period}]
} -returnCodes error -match glob -result {fundamental: * fewer than 16 a cycle}

# ============================================================================
# count_at and step_times
# ============================================================================

test count_at-1.1 {count at the first sample at or after the time} -body {
    set waves [segment_waves 6 {7 2 6 4} 1.8]
    set times {0 1 2 3 4 5}
    list [system::count_at $times $waves 1.8 1] \
        [system::count_at $times $waves 1.8 1.5] \
        [system::count_at $times $waves 1.8 3] \
        [system::count_at $times $waves 1.8 4]
} -result {8 7 7 6}

test count_at-1.2 {pins that never came on} -body {
    system::count_at {0 1 2} [lrepeat 8 {0 0.1 0.2}] 1.8 1
} -result 0

test count_at-2.1 {time outside the data} -body {
    system::count_at {0 1 2} [segment_waves 3 {} 1.8] 1.8 3
} -returnCodes error -result {count_at: 3.0 lies outside the data [0, 2]}

test count_at-2.2 {garbled sample} -body {
    set waves [segment_waves 3 {} 1.8]
    lset waves 5 0 {}
    system::count_at {0 1 2} $waves 1.8 1
} -returnCodes error -match glob -result {count_at: the value list holds a value that is not a finite number*}

test count_at-2.3 {nine waveforms} -body {
    system::count_at {0 1 2} [concat [segment_waves 3 {} 1.8] {{1 1 1}}] 1.8 1
} -returnCodes error -result {count_at: 8 segment waveforms are needed}

test step_times-1.1 {two steps, each at the vdd/2 crossing of its pin} -body {
    # seg7 reaches 0.6 V at sample 3, seg6 at sample 7: 0.9 V lies 0.75 of
    # the way from the sample before
    system::step_times {0 1 2 3 4 5 6 7 8 9} [segment_waves 10 {7 3 6 7} 1.8] 1.8
} -result {2.75 6.75}

test step_times-1.2 {no step} -body {
    system::step_times {0 1 2} [segment_waves 3 {} 1.62] 1.62
} -result {}

test step_times-1.3 {a rise of the count is not a step} -body {
    set waves [segment_waves 8 {7 2} 1.8]
    lset waves 7 5 1.8
    lset waves 7 6 1.8
    lset waves 7 7 1.8
    system::step_times {0 1 2 3 4 5 6 7} $waves 1.8
} -result {1.75}

test step_times-1.4 {agrees with count_steps} -body {
    set waves [segment_waves 12 {7 2 6 5 5 9} 1.98]
    list [llength [system::step_times {0 1 2 3 4 5 6 7 8 9 10 11} $waves 1.98]] \
        [measure::count_steps {0 1 2 3 4 5 6 7 8 9 10 11} $waves 1.98]
} -result {3 {3 5}}

test step_times-2.1 {seven waveforms} -body {
    system::step_times {0 1 2} [lrange [segment_waves 3 {} 1.8] 1 end] 1.8
} -returnCodes error -result {step_times: 8 segment waveforms are needed}

test step_times-2.2 {waveform shorter than the time list} -body {
    set waves [segment_waves 3 {} 1.8]
    lset waves 4 [lrange [lindex $waves 4] 1 end]
    system::step_times {0 1 2} $waves 1.8
} -returnCodes error -result {step_times: 3 times but 2 values}

test step_times-2.3 {garbled sample} -body {
    set waves [segment_waves 3 {} 1.8]
    lset waves 2 1 high
    system::step_times {0 1 2} $waves 1.8
} -returnCodes error -match glob -result {step_times: the value list holds a value that is not a finite number: "high"}

test step_times-2.4 {no supply} -body {
    system::step_times {0 1 2} [segment_waves 3 {} 1.8] 0
} -returnCodes error -result {step_times: vdd must be above zero, not 0.0}

cleanupTests
