# ============================================================================
# measure.test    Known-answer and bad-input tests of measure.tcl
# ============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] .. lib measure.tcl]

# ============================================================================
# Test signals
# ============================================================================

set pi 3.14159265358979323846
set f0 622.31e6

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

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# 0.3 cos(w t + 0.5) on a DC level, with a third harmonic that must be rejected
set period  [expr {1.0 / $f0}]
set times   [uneven_times [expr {12 * $period}] [expr {$period / 200}]]
set omega   [expr {2 * $pi * $f0}]
set values  [sampled $times "expr {0.7 + 0.3 * cos($omega * \$t + 0.5)\
                                   + 0.05 * cos(3 * $omega * \$t)}"]
set start   [expr {2.3 * $period}]
set stop    [expr {$start + 5 * $period}]

# ============================================================================
# read_wrdata and column
# ============================================================================

test read_wrdata-1.1 {columns by vector name} -setup {
    set file [makeFile " time            v(xout)         i(vsupply)\n\
        0.00000000e+00  9.00000000e-01 -1.00000000e-03\n\
        1.00000000e-10  9.50000000e-01 -2.00000000e-03\n" tran.txt]
} -body {
    set data [measure::read_wrdata $file]
    list [dict keys $data] [measure::column $data v(xout)] [measure::column $data i(vsupply)]
} -cleanup {
    removeFile tran.txt
} -result {{time v(xout) i(vsupply)} {9.00000000e-01 9.50000000e-01} {-1.00000000e-03 -2.00000000e-03}}

test read_wrdata-1.2 {a complex vector splits into real and imaginary parts} -setup {
    set file [makeFile " frequency v(xin) v(xin)\n 6.2231e+08 1.5 -2.5\n" ac.txt]
} -body {
    set data [measure::read_wrdata $file]
    list [dict keys $data] [dict get $data imag(v(xin))]
} -cleanup {
    removeFile ac.txt
} -result {{frequency real(v(xin)) imag(v(xin))} -2.5}

test read_wrdata-2.1 {missing file} -body {
    measure::read_wrdata [file join [temporaryDirectory] absent.txt]
} -returnCodes error -match glob -result {read_wrdata: no file *absent.txt"}

test read_wrdata-2.2 {empty file} -setup {
    set file [makeFile "" empty.txt]
} -body {
    measure::read_wrdata $file
} -cleanup {
    removeFile empty.txt
} -returnCodes error -match glob -result {*is empty}

test read_wrdata-2.3 {header without rows} -setup {
    set file [makeFile " time v(xout)\n" header.txt]
} -body {
    measure::read_wrdata $file
} -cleanup {
    removeFile header.txt
} -returnCodes error -match glob -result {*has a header but no rows}

test read_wrdata-2.4 {field that is not a number} -setup {
    set file [makeFile " time v(xout)\n 0 0.9\n 1e-10 0.9x\n" garbled.txt]
} -body {
    measure::read_wrdata $file
} -cleanup {
    removeFile garbled.txt
} -returnCodes error -match glob -result {*line 3 has a field that is not a finite number: "0.9x"}

test read_wrdata-2.5 {nan in a row} -setup {
    set file [makeFile " time v(xout)\n 0 nan\n" nan.txt]
} -body {
    measure::read_wrdata $file
} -cleanup {
    removeFile nan.txt
} -returnCodes error -match glob -result {*not a finite number: "nan"}

test read_wrdata-2.6 {short row} -setup {
    set file [makeFile " time v(xout) v(xin)\n 0 0.9 0.8\n 1e-10 0.9\n" short.txt]
} -body {
    measure::read_wrdata $file
} -cleanup {
    removeFile short.txt
} -returnCodes error -match glob -result {*line 3 has 2 fields, the header names 3}

test read_wrdata-2.7 {no header of names} -setup {
    set file [makeFile " 0 0.9\n 1e-10 0.9\n" bare.txt]
} -body {
    measure::read_wrdata $file
} -cleanup {
    removeFile bare.txt
} -returnCodes error -match glob -result {*no header of distinct vector names*}

test column-1.1 {missing vector names the ones there are} -body {
    measure::column {time {0 1} v(xout) {1 2}} v(xin)
} -returnCodes error -result {column: no vector "v(xin)" in the data (it has time, v(xout))}

# ============================================================================
# fundamental
# ============================================================================

test fundamental-1.1 {magnitude of 0.3 cos(wt + 0.5) on uneven steps} -body {
    set phasor [measure::fundamental $times $values $f0 $start $stop]
    near [measure::cabs $phasor] 0.3 1e-3
} -result 1

test fundamental-1.2 {phase of 0.3 cos(wt + 0.5) is +0.5} -body {
    set phasor [measure::fundamental $times $values $f0 $start $stop]
    near [measure::carg $phasor] 0.5 1e-3
} -result 1

test fundamental-1.3 {0.2 sin(wt) gives re 0 and im -0.2} -body {
    set sine [sampled $times "expr {0.2 * sin($omega * \$t)}"]
    lassign [measure::fundamental $times $sine $f0 $start $stop] re im
    list [near $re 0 1e-3] [near $im -0.2 1e-3]
} -result {1 1}

test fundamental-1.4 {window of 5.0005 cycles is accepted} -body {
    set phasor [measure::fundamental $times $values $f0 $start \
        [expr {$start + 5.0005 * $period}]]
    near [measure::cabs $phasor] 0.3 2e-3
} -result 1

test fundamental-2.1 {window that is not a whole number of cycles} -body {
    measure::fundamental $times $values $f0 $start [expr {$start + 5.01 * $period}]
} -returnCodes error -match glob -result {fundamental: the window holds 5.01 cycles*}

test fundamental-2.2 {fewer than 16 samples a cycle} -body {
    set coarse [uneven_times [expr {12 * $period}] [expr {$period / 12}]]
    measure::fundamental $coarse [sampled $coarse {expr {cos($t)}}] $f0 $start $stop
} -returnCodes error -match glob -result {*fewer than 16 a cycle}

test fundamental-2.3 {window beyond the data} -body {
    measure::fundamental $times $values $f0 [expr {8 * $period}] [expr {13 * $period}]
} -returnCodes error -match glob -result {*is not inside the data*}

test fundamental-2.4 {unequal list lengths} -body {
    measure::fundamental $times [lrange $values 0 end-1] $f0 $start $stop
} -returnCodes error -match glob -result {fundamental: * times but * values}

test fundamental-2.5 {time going backwards} -body {
    measure::fundamental {0 2e-9 1e-9 3e-9} {0 1 2 3} $f0 0 1e-9
} -returnCodes error -match glob -result {fundamental: time goes back*}

test fundamental-2.6 {value that is not a number} -body {
    measure::fundamental $times [lreplace $values 5 5 oops] $f0 $start $stop
} -returnCodes error -match glob -result {*not a finite number: "oops"}

# ============================================================================
# Complex helpers
# ============================================================================

test cdiv-1.1 {(1 + 2j) / (3 + 4j) = 0.44 + 0.08j} -body {
    lassign [measure::cdiv {1 2} {3 4}] re im
    list [near $re 0.44 1e-12] [near $im 0.08 1e-12]
} -result {1 1}

test cdiv-2.1 {division by zero} -body {
    measure::cdiv {1 2} {0 0}
} -returnCodes error -result {cdiv: division by zero}

test cdiv-2.2 {garbled complex number} -body {
    measure::cdiv {1 2} {3}
} -returnCodes error -match glob -result {cdiv: denominator must be a list {re im}*}

test cabs-1.1 {|3 - 4j| = 5} -body {
    measure::cabs {3 -4}
} -result 5.0

test carg-1.1 {signs of the four half axes} -body {
    list [near [measure::carg {0 1}] [expr {$pi / 2}] 1e-12] \
         [near [measure::carg {0 -1}] [expr {-$pi / 2}] 1e-12] \
         [near [measure::carg {-1 0}] $pi 1e-12] \
         [near [measure::carg {1 0}] 0 1e-12]
} -result {1 1 1 1}

test carg-2.1 {non-numeric part} -body {
    measure::carg {1 j}
} -returnCodes error -match glob -result {carg: value (im) is not a finite number*}

# ============================================================================
# settled_amplitude
# ============================================================================

# -Re(Zc) = 100 - 40 A falls through 12.89 ohm at A = 2.17775
test settled_amplitude-1.1 {falling line with a known crossing} -body {
    set amplitudes {0.5 1.0 1.5 2.0 2.5 3.0}
    set negativeRe [lmap a $amplitudes {expr {100 - 40 * $a}}]
    near [measure::settled_amplitude $amplitudes $negativeRe 12.89] 2.17775 1e-9
} -result 1

test settled_amplitude-1.2 {a rising crossing before the falling one is passed over} -body {
    measure::settled_amplitude {1 2 3 4 5} {10 20 30 10 5} 15
} -result 3.75

test settled_amplitude-1.3 {first of two falling crossings} -body {
    measure::settled_amplitude {1 2 3 4 5} {30 10 30 30 0} 20
} -result 1.5

test settled_amplitude-2.1 {every point above Rs} -body {
    measure::settled_amplitude {1 2 3} {90 80 70} 12.89
} -returnCodes error -match glob -result {*every point is above Rs*}

test settled_amplitude-2.2 {every point below Rs} -body {
    measure::settled_amplitude {1 2 3} {9 8 7} 12.89
} -returnCodes error -match glob -result {*every point is below Rs*}

test settled_amplitude-2.3 {lists of unequal length} -body {
    measure::settled_amplitude {1 2 3} {90 10} 12.89
} -returnCodes error -match glob -result {*3 amplitudes but 2 values*}

test settled_amplitude-2.4 {a single point} -body {
    measure::settled_amplitude {1} {90} 12.89
} -returnCodes error -match glob -result {*fewer than 2 points}

test settled_amplitude-2.5 {amplitudes out of order} -body {
    measure::settled_amplitude {1 3 2} {90 50 10} 12.89
} -returnCodes error -match glob -result {*do not ascend*}

test settled_amplitude-2.6 {only a rising crossing} -body {
    measure::settled_amplitude {1 2 3} {5 10 20} 12.89
} -returnCodes error -match glob -result {*rises through Rs*never falls*}

# ============================================================================
# leeson and noise_factor_db
# ============================================================================

# Worked by hand at 300 K: 4kT Rs = 2.1355e-19 V^2/Hz, so en2 = 1e-18 gives
# F = 5.6826 (7.545 dB). Ipk = 2 mA gives Ps = 25.78 uW, and
# (f0 / (2 QL fm))^2 = 1.0757 at QL = 3000 and 100 kHz, so L = -144.21 dBc/Hz.
test noise_factor_db-1.1 {noise factor against a hand value} -body {
    near [measure::noise_factor_db 1e-18 12.89] 7.545 0.01
} -result 1

test leeson-1.1 {Leeson estimate against a hand value} -body {
    near [measure::leeson 1e-18 12.89 2e-3 3000 622.31e6 100e3] -144.21 0.1
} -result 1

test leeson-1.2 {temperature in kelvin} -body {
    near [measure::leeson 1e-18 12.89 2e-3 3000 622.31e6 100e3 358.15] -144.07 0.1
} -result 1

test leeson-1.3 {a noiseless amplifier has F = 1} -body {
    measure::noise_factor_db 0 12.89
} -result 0.0

test leeson-2.1 {zero current} -body {
    measure::leeson 1e-18 12.89 0 3000 622.31e6 100e3
} -returnCodes error -match glob -result {leeson: Ipk must be above zero*}

test leeson-2.2 {garbled noise voltage} -body {
    measure::leeson abc 12.89 2e-3 3000 622.31e6 100e3
} -returnCodes error -match glob -result {leeson: en2 is not a finite number*}

test noise_factor_db-2.1 {negative noise voltage} -body {
    measure::noise_factor_db -1e-18 12.89
} -returnCodes error -match glob -result {*must not be negative*}

# ============================================================================
# envelope_tau
# ============================================================================

# -Re(Zc) = 100 - 10000 A crosses 12.89 ohm at 8.711 mA with a slope of
# -10 kohm/A, so tau = 2 Ls / (A 10000) = 0.81067 us.
set tauAmps  {2e-3 5e-3 8e-3 11e-3}
set tauNegRe {80 50 20 -10}

test envelope_tau-1.1 {straight -Re(Zc) with a known slope} -body {
    near [measure::envelope_tau $tauAmps $tauNegRe 12.89 35.308e-6] 0.81067e-6 1e-10
} -result 1

# A hard limiter, -Re(Zc) = 0.4 / A, gives 2 Ls / Rs at any amplitude, up to
# the chord error of the sampled curve.
test envelope_tau-1.2 {hard limiter} -body {
    set amps {}
    set negre {}
    foreach amp {28e-3 30e-3 32e-3 34e-3} {
        lappend amps $amp
        lappend negre [expr {0.4 / $amp}]
    }
    near [measure::envelope_tau $amps $negre 12.89 35.308e-6] [expr {2 * 35.308e-6 / 12.89}] 0.05e-6
} -result 1

test envelope_tau-2.1 {-Re(Zc) that rises through Rs has no settled point} -body {
    measure::envelope_tau $tauAmps [lreverse $tauNegRe] 12.89 35.308e-6
} -returnCodes error -match glob -result {settled_amplitude: *}

test envelope_tau-2.2 {garbled input} -body {
    measure::envelope_tau $tauAmps {80 fifty 20 -10} 12.89 35.308e-6
} -returnCodes error -match glob -result {settled_amplitude: *}

# ============================================================================
# kick_ratio
# ============================================================================

# A 1 GHz cosine decaying with 100 ns, kicked at 5 ns. Each window starts on a
# crest, so the swing is e^(-t/tau) (1 + e^(-0.5 ns/tau)) and the ratio is
# e^(-2.4) = 0.090718.
set kickTimes  [uneven_times 320e-9 5e-12]
set kickValues [sampled $kickTimes {expr {$t < 5e-9 ? 0.0
    : exp(-($t - 5e-9) / 100e-9) * cos(2 * 3.14159265358979323846 * 1e9 * ($t - 5e-9))}}]

test kick_ratio-1.1 {decaying cosine with a known ratio} -body {
    near [measure::kick_ratio $kickTimes $kickValues 5e-9] 0.090718 1e-4
} -result 1

# The same ringing on an exponential bias drift, 20 mV recovering with 150 ns,
# which is 25 times the late ringing. The drift is taken out, so the ratio
# is that of the ringing alone.
set driftValues [sampled $kickTimes {expr {$t < 5e-9 ? 0.0
    : 0.02 * exp(-($t - 5e-9) / 150e-9)
      + 1e-3 * exp(-($t - 5e-9) / 100e-9) * cos(2 * 3.14159265358979323846 * 1e9 * ($t - 5e-9))}}]

test kick_ratio-1.2 {ringing on an exponential drift} -body {
    near [measure::kick_ratio $kickTimes $driftValues 5e-9] 0.090718 2e-3
} -result 1

# Ringing that grows with 200 ns: late over early is e^(+1.2) = 3.3201, far
# above the 0.1 of the specification.
set growingValues [sampled $kickTimes {expr {$t < 5e-9 ? 0.0
    : exp(($t - 5e-9) / 200e-9) * cos(2 * 3.14159265358979323846 * 1e9 * ($t - 5e-9))}}]

test kick_ratio-1.3 {growing ringing} -body {
    near [measure::kick_ratio $kickTimes $growingValues 5e-9] 3.3201 5e-3
} -result 1

# A pure drift has no ringing left once it is taken out.
test kick_ratio-1.4 {drift alone} -body {
    set ramp [sampled $kickTimes {expr {0.01 + 1e5 * $t}}]
    measure::kick_ratio $kickTimes $ramp 5e-9
} -returnCodes error -match glob -result {*no swing 10 ns to 60 ns after the kick}

test kick_ratio-2.1 {data that end before the late window} -body {
    measure::kick_ratio $kickTimes $kickValues 30e-9
} -returnCodes error -match glob -result {kick_ratio: the window * is not inside the data*}

test kick_ratio-2.2 {data that start after the early window} -body {
    measure::kick_ratio [lrange $kickTimes 5000 end] [lrange $kickValues 5000 end] 5e-9
} -returnCodes error -match glob -result {kick_ratio: the window * is not inside the data*}

test kick_ratio-2.3 {no early swing} -body {
    measure::kick_ratio $kickTimes [lrepeat [llength $kickTimes] 0.9] 5e-9
} -returnCodes error -match glob -result {*no swing 10 ns to 60 ns after the kick}

test kick_ratio-2.5 {windows with too few samples} -body {
    measure::kick_ratio {0 100e-9 200e-9 400e-9} {0 1 2 6} 0
} -returnCodes error -result {kick_ratio: 2 samples in a window, too few to take out the drift}

test kick_ratio-2.4 {unequal list lengths} -body {
    measure::kick_ratio $kickTimes [lrange $kickValues 1 end] 5e-9
} -returnCodes error -match glob -result {kick_ratio: * times but * values}

# ============================================================================
# ppm_from_reactance
# ============================================================================

# 2 w Ls = 276.115 kohm, so 0.276 ohm is 0.99958 ppm
test ppm_from_reactance-1.1 {a reactance increase lowers the frequency} -body {
    near [measure::ppm_from_reactance 100 100.276 35.308e-6 622.31e6] -0.99958 1e-5
} -result 1

test ppm_from_reactance-1.2 {a reactance decrease raises it} -body {
    near [measure::ppm_from_reactance 100.276 100 35.308e-6 622.31e6] 0.99958 1e-5
} -result 1

test ppm_from_reactance-2.1 {zero inductance} -body {
    measure::ppm_from_reactance 100 101 0 622.31e6
} -returnCodes error -match glob -result {*Ls must be above zero*}

# ============================================================================
# worst
# ============================================================================

test worst-1.1 {min, low value first} -body {
    measure::worst {1 3 2} min
} -result {1 0}

test worst-1.2 {min, low value last} -body {
    measure::worst {3 2 1} min
} -result {1 2}

test worst-1.3 {max, high value first} -body {
    measure::worst {3 1 2} max
} -result {3 0}

test worst-1.4 {max, high value last} -body {
    measure::worst {1 2 3} max
} -result {3 2}

test worst-1.5 {negative values} -body {
    measure::worst {-0.5 -2.5 -1} min
} -result {-2.5 1}

test worst-1.6 {first of equal values} -body {
    list [measure::worst {2 1 1} min] [measure::worst {2 3 3} max]
} -result {{1 1} {3 1}}

test worst-2.1 {unknown mode} -body {
    measure::worst {1 2} mean
} -returnCodes error -match glob -result {worst: mode must be min or max*}

test worst-2.2 {no values} -body {
    measure::worst {} max
} -returnCodes error -result {worst: no values}

test worst-2.3 {garbled value} -body {
    measure::worst {1 - 3} max
} -returnCodes error -match glob -result {*not a finite number: "-"}

# ============================================================================
# count_steps
# ============================================================================

# Thermometer waveforms: seg7 falls at sample 3, seg6 at sample 6
proc segment_waves {length falls vdd} {
    set waves [list]
    for {set pin 0} {$pin < 8} {incr pin} {
        set wave [list]
        for {set index 0} {$index < $length} {incr index} {
            if {[dict exists $falls $pin] && $index >= [dict get $falls $pin]} {
                lappend wave 0.0
            } else {
                lappend wave $vdd
            }
        }
        lappend waves $wave
    }
    return $waves
}

test count_steps-1.1 {two steps down to 6} -body {
    measure::count_steps {0 1 2 3 4 5 6 7 8} [segment_waves 9 {7 3 6 6} 1.8] 1.8
} -result {2 6}

test count_steps-1.2 {no step} -body {
    measure::count_steps {0 1 2} [segment_waves 3 {} 1.62] 1.62
} -result {0 8}

test count_steps-1.3 {a rise of the count is not a step} -body {
    set waves [segment_waves 6 {7 2} 1.8]
    lset waves 7 4 1.8
    lset waves 7 5 1.8
    measure::count_steps {0 1 2 3 4 5} $waves 1.8
} -result {1 8}

test count_steps-1.4 {threshold at vdd/2} -body {
    set waves [segment_waves 3 {} 1.8]
    lset waves 0 2 0.85
    measure::count_steps {0 1 2} $waves 1.8
} -result {1 7}

test count_steps-2.1 {waveform shorter than the time list} -body {
    set waves [segment_waves 3 {} 1.8]
    lset waves 4 [lrange [lindex $waves 4] 1 end]
    measure::count_steps {0 1 2} $waves 1.8
} -returnCodes error -match glob -result {count_steps: seg4 has 2 samples, the time list 3}

test count_steps-2.2 {seven waveforms} -body {
    measure::count_steps {0 1 2} [lrange [segment_waves 3 {} 1.8] 1 end] 1.8
} -returnCodes error -result {count_steps: 8 segment waveforms are needed}

test count_steps-2.3 {no samples} -body {
    measure::count_steps {} [lrepeat 8 {}] 1.8
} -returnCodes error -result {count_steps: no samples}

# ============================================================================
# high_fraction
# ============================================================================

# A logic waveform in 1 ns samples, high over the listed [from, to) spans.
proc logic_wave {length spans vdd} {
    set times [list]
    set values [list]
    for {set index 0} {$index <= $length} {incr index} {
        set time [expr {$index * 1e-9}]
        set value 0.0
        foreach {from to} $spans {
            if {$time >= $from - 1e-15 && $time < $to - 1e-15} {
                set value $vdd
            }
        }
        lappend times $time
        lappend values $value
    }
    return [list $times $values]
}

test high_fraction-1.1 {three of five falling edges high} -body {
    lassign [logic_wave 400 {0 200e-9} 1.8] times values
    measure::high_fraction $times $values 50e-9 300e-9 50e-9 25.5e-9 1.8
} -result 0.6

test high_fraction-1.2 {high after the falling edge only} -body {
    lassign [logic_wave 400 {20e-9 30e-9 70e-9 80e-9 120e-9 130e-9 170e-9 180e-9} 1.8] \
        times values
    list [measure::high_fraction $times $values 0 200e-9 50e-9 25.5e-9 1.8] \
        [measure::high_fraction $times $values 0 200e-9 50e-9 0 1.8]
} -result {1.0 0.0}

test high_fraction-1.3 {threshold at vdd/2} -body {
    lassign [logic_wave 100 {0 100e-9} 0.85] times values
    list [measure::high_fraction $times $values 0 100e-9 50e-9 25.5e-9 1.8] \
        [measure::high_fraction $times $values 0 100e-9 50e-9 25.5e-9 1.62]
} -result {0.0 1.0}

test high_fraction-2.1 {no samples} -body {
    measure::high_fraction {} {} 0 1e-7 50e-9 25.5e-9 1.8
} -returnCodes error -result {high_fraction: fewer than 2 samples}

test high_fraction-2.2 {garbled value} -body {
    measure::high_fraction {0 1e-7 2e-7} {0 high 0} 0 2e-7 50e-9 25.5e-9 1.8
} -returnCodes error -match glob -result {high_fraction: the value list*}

test high_fraction-2.3 {window outside the data} -body {
    lassign [logic_wave 100 {} 1.8] times values
    measure::high_fraction $times $values 50e-9 300e-9 50e-9 25.5e-9 1.8
} -returnCodes error -match glob -result {high_fraction: the window*is not inside*}

test high_fraction-2.4 {no edge in the window} -body {
    lassign [logic_wave 100 {} 1.8] times values
    measure::high_fraction $times $values 30e-9 70e-9 50e-9 25.5e-9 1.8
} -returnCodes error -result {high_fraction: no clock edge between 30e-9 and 70e-9}

cleanupTests
