#------------------------------------------------------------------------------
# loop.test   known-answer and bad-input tests of loop.tcl
#------------------------------------------------------------------------------
package require tcltest 2.5
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] .. lib loop.tcl]

#---- test signals ------------------------------------------------------------
set pi 3.14159265358979323846

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc cmul {a b} {
    lassign $a p q
    lassign $b r s
    list [expr {$p * $r - $q * $s}] [expr {$p * $s + $q * $r}]
}

proc cadd {a b} {
    list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]
}

proc polar {db degrees} {
    set magnitude [expr {pow(10.0, $db / 20.0)}]
    set angle [expr {$degrees * $::pi / 180.0}]
    list [expr {$magnitude * cos($angle)}] [expr {$magnitude * sin($angle)}]
}

# Points from 10 MHz to 20 GHz, x = log10(f / 100 MHz); phase and dB are
# scripts in x, linear in x so that interpolation is exact.
proc spectrum {phase db {perDecade 100}} {
    set frequencies {}
    set gains {}
    set count [expr {int(round(log10(2000.0) * $perDecade))}]
    for {set k 0} {$k <= $count} {incr k} {
        set x [expr {-1.0 + double($k) / $perDecade}]
        lappend frequencies [expr {1e8 * pow(10.0, $x)}]
        lappend gains [polar [apply [list x $db] $x] [apply [list x $phase] $x]]
    }
    list $frequencies $gains
}

# Single loop at a break: the forward side is an impedance zi, the return
# side a source g v(forward) behind zo. The loop gain is g zi / (zi + zo).
set g  {2.5 -1.5}
set zi {40.0 -25.0}
set zo {6.0 9.0}
set a  [measure::cdiv $zo $zi]
set tv [cadd $g [list [expr {-[lindex $a 0]}] [expr {-[lindex $a 1]}]]]
set ti [measure::cdiv [cadd $g {-1 0}] $a]
set expected [measure::cdiv [cmul $g $zi] [cadd $zi $zo]]

# Files as wrdata writes them: a complex vector fills two columns.
proc wrdata_text {names rows} {
    set text " frequency"
    foreach name $names {
        append text " $name $name"
    }
    append text \n
    foreach row $rows {
        append text " [join $row { }]\n"
    }
    return $text
}

#---- middlebrook -------------------------------------------------------------
test middlebrook-1.1 {single loop with loading on both sides} -body {
    lassign [loop::middlebrook $tv $ti] re im
    list [near $re [lindex $expected 0] 1e-12] [near $im [lindex $expected 1] 1e-12]
} -result {1 1}

test middlebrook-1.2 {ideal voltage loop returns Tv} -body {
    lassign [loop::middlebrook {0.4 0.3} {1e12 0}] re im
    list [near $re 0.4 1e-9] [near $im 0.3 1e-9]
} -result {1 1}

test middlebrook-1.3 {two passive one-ports give zero} -body {
    set ratio {0.3 -0.2}
    set minus [list [expr {-[lindex $ratio 0]}] [expr {-[lindex $ratio 1]}]]
    lassign [loop::middlebrook $minus [measure::cdiv {-1 0} $ratio]] re im
    list [near $re 0 1e-12] [near $im 0 1e-12]
} -result {1 1}

test middlebrook-2.1 {Tv + Ti = 2} -body {
    loop::middlebrook {1.5 0.5} {0.5 -0.5}
} -returnCodes error -result {middlebrook: Tv + Ti = 2, so T is not defined}

test middlebrook-2.2 {garbled gain} -body {
    loop::middlebrook {1.5} {0.5 -0.5}
} -returnCodes error -match glob -result {middlebrook: Tv must be a list*}

#---- read_loop_gain ----------------------------------------------------------
# The forward voltage and current are set freely; the return side follows
# from Tv and Ti.
proc loop_files {tv ti {frequencies {1e8 2e8}}} {
    set voltage {}
    set current {}
    foreach f $frequencies {
        set vf {0.2 -0.1}
        set ir {-0.3 0.05}
        lappend voltage [concat $f [cmul $tv $vf] $vf]
        lappend current [concat $f [cmul $ti $ir] $ir]
    }
    list [makeFile [wrdata_text {v(r) v(f)} $voltage] volt.txt] \
        [makeFile [wrdata_text {i(vr) i(vf)} $current] amp.txt]
}

test read_loop_gain-1.1 {loop gain from both runs} -setup {
    lassign [loop_files $tv $ti] voltFile ampFile
} -body {
    set data [loop::read_loop_gain $voltFile $ampFile {v(r) v(f)} {i(vr) i(vf)}]
    lassign [lindex [dict get $data gain] 1] re im
    list [dict get $data frequency] [near $re [lindex $expected 0] 1e-9] \
        [near $im [lindex $expected 1] 1e-9]
} -cleanup {
    removeFile volt.txt
    removeFile amp.txt
} -result {{1e8 2e8} 1 1}

test read_loop_gain-1.2 {Tv is return over forward} -setup {
    lassign [loop_files {3.0 0.0} {0.5 0.0}] voltFile ampFile
} -body {
    set data [loop::read_loop_gain $voltFile $ampFile {v(r) v(f)} {i(vr) i(vf)}]
    lassign [lindex [dict get $data tv] 0] tvRe
    lassign [lindex [dict get $data ti] 0] tiRe
    list [near $tvRe 3.0 1e-9] [near $tiRe 0.5 1e-9]
} -cleanup {
    removeFile volt.txt
    removeFile amp.txt
} -result {1 1}

test read_loop_gain-2.1 {missing file} -setup {
    set ampFile [makeFile [wrdata_text {i(vr) i(vf)} {{1e8 1 0 1 0} {2e8 1 0 1 0}}] amp.txt]
} -body {
    loop::read_loop_gain [file join [temporaryDirectory] absent.txt] $ampFile \
        {v(r) v(f)} {i(vr) i(vf)}
} -cleanup {
    removeFile amp.txt
} -returnCodes error -match glob -result {read_wrdata: no file *absent.txt"}

test read_loop_gain-2.2 {garbled file} -setup {
    lassign [loop_files $tv $ti] voltFile ampFile
    set voltFile [makeFile [wrdata_text {v(r) v(f)} {{1e8 1 0 1 0} {2e8 1 0 1x 0}}] volt.txt]
} -body {
    loop::read_loop_gain $voltFile $ampFile {v(r) v(f)} {i(vr) i(vf)}
} -cleanup {
    removeFile volt.txt
    removeFile amp.txt
} -returnCodes error -match glob -result {*not a finite number: "1x"}

test read_loop_gain-2.3 {missing vector} -setup {
    lassign [loop_files $tv $ti] voltFile ampFile
} -body {
    loop::read_loop_gain $voltFile $ampFile {v(r) v(x)} {i(vr) i(vf)}
} -cleanup {
    removeFile volt.txt
    removeFile amp.txt
} -returnCodes error -match glob -result {column: no vector "real(v(x))"*}

test read_loop_gain-2.4 {runs on different frequencies} -setup {
    lassign [loop_files $tv $ti] voltFile ampFile
    set ampFile [makeFile [wrdata_text {i(vr) i(vf)} {{1e8 1 0 2 0} {3e8 1 0 2 0}}] amp.txt]
} -body {
    loop::read_loop_gain $voltFile $ampFile {v(r) v(f)} {i(vr) i(vf)}
} -cleanup {
    removeFile volt.txt
    removeFile amp.txt
} -returnCodes error -match glob -result {read_loop_gain: the runs differ in frequency*}

test read_loop_gain-2.5 {zero on the forward side} -setup {
    lassign [loop_files $tv $ti] voltFile ampFile
    set voltFile [makeFile [wrdata_text {v(r) v(f)} {{1e8 1 0 0 0} {2e8 1 0 1 0}}] volt.txt]
} -body {
    loop::read_loop_gain $voltFile $ampFile {v(r) v(f)} {i(vr) i(vf)}
} -cleanup {
    removeFile volt.txt
    removeFile amp.txt
} -returnCodes error -result {read_loop_gain: a forward-side value is zero at 1e8 Hz}

#---- phase_crossings ---------------------------------------------------------
# Phase 90 - 200 x degrees crosses 0 at x = 0.45 and -360 at x = 2.25, where
# the gain, -20 + 5 x dB, is -17.75 dB and -8.75 dB.
lassign [spectrum {expr {90.0 - 200.0 * $x}} {expr {-20.0 + 5.0 * $x}}] \
    twoFrequencies twoGains

test phase_crossings-1.1 {both crossings, frequency and gain} -body {
    set result {}
    foreach crossing [loop::phase_crossings $twoFrequencies $twoGains] {
        lassign $crossing frequency db
        lappend result [format %.4f [expr {log10($frequency / 1e8)}]] \
            [format %.4f $db]
    }
    set result
} -result {0.4500 -17.7500 2.2500 -8.7500}

test phase_crossings-1.2 {crossing of 180 degrees is not a return to zero} -body {
    lassign [spectrum {expr {250.0 - 100.0 * $x}} {expr {-6.0}}] frequencies gains
    loop::phase_crossings $frequencies $gains
} -result {}

test phase_crossings-1.3 {rising phase crosses too} -body {
    lassign [spectrum {expr {-45.0 + 30.0 * $x}} {expr {-3.0 - $x}}] frequencies gains
    lassign [lindex [loop::phase_crossings $frequencies $gains] 0] frequency db
    list [format %.4f [expr {log10($frequency / 1e8)}]] [format %.4f $db]
} -result {1.5000 -4.5000}

test phase_crossings-1.4 {a point on zero phase counts once} -body {
    llength [loop::phase_crossings {1e8 2e8 3e8} [list [polar 0 20] [polar 0 0] [polar 0 -20]]]
} -result 1

test phase_crossings-2.1 {too few points a decade} -body {
    lassign [spectrum {expr {90.0 - 400.0 * $x}} {expr {-6.0}} 2] frequencies gains
    loop::phase_crossings $frequencies $gains
} -returnCodes error -match glob -result {phase_crossings: the phase steps by * degrees*; sweep more points}

test phase_crossings-2.2 {frequencies not ascending} -body {
    loop::phase_crossings {2e8 1e8} {{1 0} {1 0}}
} -returnCodes error -match glob -result {phase_crossings: the frequencies do not ascend*}

test phase_crossings-2.3 {zero gain} -body {
    loop::phase_crossings {1e8 2e8} {{1 0} {0 0}}
} -returnCodes error -result {phase_crossings: the gain is zero at 2e8 Hz}

test phase_crossings-2.4 {unequal lengths} -body {
    loop::phase_crossings {1e8 2e8 3e8} {{1 0} {1 0}}
} -returnCodes error -result {phase_crossings: 3 frequencies but 2 gains}

#---- gain_margin -------------------------------------------------------------
test gain_margin-1.1 {the worse of two crossings} -body {
    set margin [loop::gain_margin $twoFrequencies $twoGains]
    list [format %.4f [dict get $margin margin]] \
        [format %.4f [expr {log10([dict get $margin frequency] / 1e8)}]] \
        [dict get $margin crossed]
} -result {8.7500 2.2500 1}

test gain_margin-1.2 {|T| = 0.5 at the crossing is 6.02 dB} -body {
    set half [expr {20.0 * log10(0.5)}]
    lassign [spectrum {expr {40.0 - 40.0 * $x}} "expr {$half}"] frequencies gains
    format %.3f [dict get [loop::gain_margin $frequencies $gains] margin]
} -result 6.021

test gain_margin-1.3 {no crossing: the point nearest zero phase} -body {
    lassign [spectrum {expr {100.0 - 20.0 * $x}} {expr {-10.0 - 4.0 * $x}}] frequencies gains
    set margin [loop::gain_margin $frequencies $gains]
    list [format %.4f [dict get $margin margin]] \
        [format %.3e [dict get $margin frequency]] [dict get $margin crossed]
} -result {19.2000 1.995e+10 0}

test gain_margin-1.4 {gain above unity at the crossing gives a negative margin} -body {
    lassign [spectrum {expr {30.0 - 60.0 * $x}} {expr {3.0}}] frequencies gains
    format %.4f [dict get [loop::gain_margin $frequencies $gains] margin]
} -result -3.0000

test gain_margin-2.1 {garbled gain} -body {
    loop::gain_margin {1e8 2e8} {{1 0} {1 nan}}
} -returnCodes error -match glob -result {*the gain at 2e8 Hz (im) is not a finite number*}

#---- worst_margin ------------------------------------------------------------
test worst_margin-1.1 {lowest margin, low value first} -body {
    loop::worst_margin {4.5 7.25}
} -result {4.5 0}

test worst_margin-1.2 {lowest margin, low value last} -body {
    loop::worst_margin {7.25 9.0 4.5}
} -result {4.5 2}

test worst_margin-1.3 {a negative margin is the worst} -body {
    loop::worst_margin {3.0 -1.0 0.5}
} -result {-1.0 1}

test worst_margin-2.1 {no margins} -body {
    loop::worst_margin {}
} -returnCodes error -result {worst_margin: no margins}

test worst_margin-2.2 {a margin that is not a number} -body {
    loop::worst_margin {3.0 oops}
} -returnCodes error -match glob -result {worst: *not a finite number: "oops"}

#---- check_log ---------------------------------------------------------------
test check_log-1.1 {a converged run} -setup {
    set file [makeFile "Circuit: * run at tt\nStarting dynamic gmin stepping\nDynamic gmin stepping completed\nNo. of Data Rows : 661\n" run.log]
} -body {
    loop::check_log $file
} -cleanup {
    removeFile run.log
} -result 1

test check_log-2.1 {operating point from a transient} -setup {
    set file [makeFile "Starting source stepping\nsource stepping failed\nTransient op started\nTransient op finished successfully\n" run.log]
} -body {
    loop::check_log $file
} -cleanup {
    removeFile run.log
} -returnCodes error -match glob -result {check_log: the operating point did not converge*}

test check_log-2.2 {missing log} -body {
    loop::check_log [file join [temporaryDirectory] absent.log]
} -returnCodes error -match glob -result {check_log: no log *}

test check_log-2.3 {empty log} -setup {
    set file [makeFile "" run.log]
} -body {
    loop::check_log $file
} -cleanup {
    removeFile run.log
} -returnCodes error -match glob -result {check_log: * is empty}

#---- window_mean -------------------------------------------------------------
test window_mean-1.1 {ramp on uneven steps, window inside samples} -body {
    set times {0 0.3 0.4 1.7 2.0 2.2 3.9 4.0}
    format %.9f [loop::window_mean $times $times 0.5 3.5]
} -result 2.000000000

test window_mean-1.2 {short pulse weighted by time, not by sample count} -body {
    set times  {0 1 1.01 1.02 1.03 1.04 1.05 1.06 1.07 1.08 1.09 1.1 1.11 4}
    set values {0 0 1    1    1    1    1    1    1    1    1    1   0    0}
    format %.6f [loop::window_mean $times $values 0 4]
} -result 0.025000

test window_mean-2.1 {window beyond the data} -body {
    loop::window_mean {0 1 2} {0 1 2} 1 3
} -returnCodes error -match glob -result {window_mean: the window * is not inside the data*}

test window_mean-2.2 {value that is not a number} -body {
    loop::window_mean {0 1 2} {0 x 2} 0 2
} -returnCodes error -result {window_mean: a value is not a finite number: "x"}

test window_mean-2.3 {time going backwards} -body {
    loop::window_mean {0 2 1} {0 1 2} 0 1
} -returnCodes error -result {window_mean: time goes back from 2.0 to 1.0}

#---- bias_error --------------------------------------------------------------
test bias_error-1.1 {largest deviation in mV, later node} -body {
    lassign [loop::bias_error {0.70 0.80 0.90} {0.705 0.78 0.90}] worst index
    list [format %.3f $worst] $index
} -result {20.000 1}

test bias_error-1.2 {largest deviation in mV, earlier node} -body {
    lassign [loop::bias_error {0.70 0.80 0.90} {0.68 0.805 0.90}] worst index
    list [format %.3f $worst] $index
} -result {20.000 0}

test bias_error-1.3 {a rise and a fall count alike} -body {
    lassign [loop::bias_error {1.0 1.0} {1.03 0.96}] worst index
    list [format %.3f $worst] $index
} -result {40.000 1}

test bias_error-2.1 {unequal lists} -body {
    loop::bias_error {0.7 0.8} {0.7}
} -returnCodes error -match glob -result {bias_error: the reference and settled values*}

test bias_error-2.2 {no nodes} -body {
    loop::bias_error {} {}
} -returnCodes error -result {bias_error: no nodes}

cleanupTests
