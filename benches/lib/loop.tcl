#------------------------------------------------------------------------------
# loop.tcl   loop gain, gain margin and settled bias errors
#------------------------------------------------------------------------------
package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] measure.tcl]
package provide loop 1.0

namespace eval loop {
    namespace export middlebrook read_loop_gain phase_crossings gain_margin \
        worst_margin check_log window_mean bias_error

    variable pi 3.14159265358979323846

    # a wider phase step between neighbouring points can hide a crossing
    variable maxStep 120.0
}

#---- argument checks ---------------------------------------------------------
proc loop::Finite {value} {
    expr {[string is double -strict $value]
        && ![catch {expr {abs(double($value)) <= 1.7976931348623157e308}} finite]
        && $finite}
}

proc loop::Number {caller what value} {
    if {![Finite $value]} {
        return -code error "$caller: $what is not a finite number: \"$value\""
    }
    return [expr {double($value)}]
}

proc loop::Complex {caller what value} {
    if {[catch {llength $value} count] || $count != 2} {
        return -code error "$caller: $what must be a list {re im}, not \"$value\""
    }
    lassign $value re im
    return [list [Number $caller "$what (re)" $re] [Number $caller "$what (im)" $im]]
}

# Ascending positive frequencies and as many complex gains.
proc loop::Spectrum {caller frequencies gains} {
    if {[catch {llength $frequencies} count] || [catch {llength $gains} other]} {
        return -code error "$caller: the frequencies and gains must be lists"
    }
    if {$count != $other} {
        return -code error "$caller: $count frequencies but $other gains"
    }
    if {$count < 2} {
        return -code error "$caller: fewer than 2 points"
    }
    set previous 0.0
    foreach frequency $frequencies gain $gains {
        set value [Number $caller "a frequency" $frequency]
        if {$value <= $previous} {
            return -code error "$caller: the frequencies do not ascend from\
                zero ($previous then $frequency)"
        }
        set previous $value
        Complex $caller "the gain at $frequency Hz" $gain
    }
}

proc loop::Degrees {gain} {
    variable pi
    lassign $gain re im
    return [expr {atan2($im, $re) * 180.0 / $pi}]
}

proc loop::Decibels {caller frequency gain} {
    lassign $gain re im
    set magnitude [expr {hypot($re, $im)}]
    if {$magnitude == 0} {
        return -code error "$caller: the gain is zero at $frequency Hz"
    }
    return [expr {20.0 * log10($magnitude)}]
}

#---- double injection --------------------------------------------------------
# Tv = v(return)/v(forward) across a series voltage source, Ti = i(return)/
# i(forward) around a shunt current source at the same break, both counted
# in the direction of the loop, so that the loop oscillates at T = 1.
proc loop::middlebrook {tv ti} {
    lassign [Complex middlebrook Tv $tv] a b
    lassign [Complex middlebrook Ti $ti] c d
    set numerator   [list [expr {$a * $c - $b * $d - 1.0}] [expr {$a * $d + $b * $c}]]
    set denominator [list [expr {$a + $c - 2.0}] [expr {$b + $d}]]
    if {[lindex $denominator 0] == 0 && [lindex $denominator 1] == 0} {
        return -code error "middlebrook: Tv + Ti = 2, so T is not defined"
    }
    return [measure::cdiv $numerator $denominator]
}

# Both runs as written by wrdata: the voltage run holds the return and
# forward node voltages, the current run the current out of the return side
# and the current into the forward side, each pair named return first.
proc loop::read_loop_gain {voltageFile currentFile voltages currents} {
    if {[llength $voltages] != 2 || [llength $currents] != 2} {
        return -code error "read_loop_gain: name two voltages and two currents,\
            the return side first"
    }
    set runs {}
    foreach file [list $voltageFile $currentFile] names [list $voltages $currents] {
        set data [measure::read_wrdata $file]
        set run [dict create frequency [measure::column $data frequency]]
        foreach side {return forward} name $names {
            set values {}
            foreach re [measure::column $data real($name)] \
                    im [measure::column $data imag($name)] {
                lappend values [list $re $im]
            }
            dict set run $side $values
        }
        lappend runs $run
    }
    lassign $runs voltage current

    set frequencies [dict get $voltage frequency]
    set other [dict get $current frequency]
    if {[llength $frequencies] != [llength $other]} {
        return -code error "read_loop_gain: [llength $frequencies] frequencies in\
            \"$voltageFile\" but [llength $other] in \"$currentFile\""
    }
    foreach a $frequencies b $other {
        if {abs($a - $b) > 1e-9 * abs($a)} {
            return -code error "read_loop_gain: the runs differ in frequency\
                ($a Hz against $b Hz)"
        }
    }

    set tv {}
    set ti {}
    set gain {}
    foreach vReturn [dict get $voltage return] vForward [dict get $voltage forward] \
            iReturn [dict get $current return] iForward [dict get $current forward] \
            frequency $frequencies {
        if {[catch {
            set ratioV [measure::cdiv $vReturn $vForward]
            set ratioI [measure::cdiv $iReturn $iForward]
        }]} {
            return -code error "read_loop_gain: a forward-side value is zero at\
                $frequency Hz"
        }
        lappend tv $ratioV
        lappend ti $ratioI
        lappend gain [middlebrook $ratioV $ratioI]
    }
    Spectrum read_loop_gain $frequencies $gain
    return [dict create frequency $frequencies tv $tv ti $ti gain $gain]
}

#---- phase crossings and gain margin -----------------------------------------
# Frequencies where the phase passes a multiple of 360 degrees, with the gain
# in dB there. Phase and dB are interpolated linearly in log frequency. A
# point that lies on the multiple counts once.
proc loop::phase_crossings {frequencies gains} {
    variable maxStep
    Spectrum phase_crossings $frequencies $gains
    set crossings {}
    set first 1
    foreach frequency $frequencies gain $gains {
        set raw [Degrees $gain]
        set db  [Decibels phase_crossings $frequency $gain]
        if {$first} {
            set phase $raw
            if {$raw == 0} {
                lappend crossings [list $frequency $db]
            }
            set first 0
        } else {
            set step [expr {$raw - $lastRaw}]
            set step [expr {$step - 360.0 * round($step / 360.0)}]
            if {abs($step) > $maxStep} {
                return -code error "phase_crossings: the phase steps by\
                    [format %.0f $step] degrees from $lastFrequency Hz to\
                    $frequency Hz; sweep more points"
            }
            set phase [expr {$lastPhase + $step}]
            if {$step > 0} {
                set turn [expr {floor($phase / 360.0)}]
                set hit [expr {$turn * 360.0 > $lastPhase}]
            } else {
                set turn [expr {ceil($phase / 360.0)}]
                set hit [expr {$turn * 360.0 < $lastPhase}]
            }
            if {$step != 0 && $hit} {
                set fraction [expr {($turn * 360.0 - $lastPhase) / $step}]
                set logF [expr {log($lastFrequency)
                    + $fraction * (log($frequency) - log($lastFrequency))}]
                lappend crossings [list [expr {exp($logF)}] \
                    [expr {$lastDb + $fraction * ($db - $lastDb)}]]
            }
        }
        set lastFrequency $frequency
        set lastRaw   $raw
        set lastPhase $phase
        set lastDb    $db
    }
    return $crossings
}

# Smallest -20 log10 |T| over the phase crossings. Where the phase never
# crosses, the margin is not defined, so the point nearest zero phase stands
# in and crossed is 0.
proc loop::gain_margin {frequencies gains} {
    set crossings [phase_crossings $frequencies $gains]
    if {[llength $crossings] > 0} {
        set margin {}
        foreach crossing $crossings {
            lassign $crossing frequency db
            if {$margin eq {} || -$db < $margin} {
                set margin [expr {-$db}]
                set where $frequency
            }
        }
        return [dict create margin $margin frequency $where crossed 1]
    }
    set nearest {}
    foreach frequency $frequencies gain $gains {
        set distance [expr {abs([Degrees $gain])}]
        if {$nearest eq {} || $distance < $nearest} {
            set nearest $distance
            set where   $frequency
            set margin  [expr {-[Decibels gain_margin $frequency $gain]}]
        }
    }
    return [dict create margin $margin frequency $where crossed 0]
}

# Lowest margin and its index. The first of equal values wins.
proc loop::worst_margin {margins} {
    if {[catch {llength $margins} count] || $count == 0} {
        return -code error "worst_margin: no margins"
    }
    return [measure::worst $margins min]
}

#---- run log -----------------------------------------------------------------
# ngspice falls back to a transient operating point when source stepping
# fails and says so only in its log, so the log is read for it.
proc loop::check_log {file} {
    if {![file isfile $file]} {
        return -code error "check_log: no log \"$file\""
    }
    set channel [open $file r]
    set text [read $channel]
    close $channel
    if {[string trim $text] eq ""} {
        return -code error "check_log: \"$file\" is empty"
    }
    foreach pattern {{source stepping failed} {Transient op}} {
        if {[string match -nocase "*$pattern*" $text]} {
            return -code error "check_log: the operating point did not converge\
                (\"$pattern\" in \"$file\")"
        }
    }
    return 1
}

#---- settled values ----------------------------------------------------------
# Time-weighted mean over [start, stop] of samples joined by straight lines.
proc loop::window_mean {times values start stop} {
    set start [Number window_mean "the window start" $start]
    set stop  [Number window_mean "the window stop" $stop]
    if {[catch {llength $times} count] || [catch {llength $values} other]
            || $count != $other} {
        return -code error "window_mean: the times and values must be lists of\
            equal length"
    }
    if {$count < 2} {
        return -code error "window_mean: fewer than 2 samples"
    }
    if {$stop <= $start} {
        return -code error "window_mean: the window \[$start, $stop\] is empty"
    }
    set previous {}
    foreach time $times value $values {
        set time [Number window_mean "a time" $time]
        Number window_mean "a value" $value
        if {$previous ne {} && $time < $previous} {
            return -code error "window_mean: time goes back from $previous to $time"
        }
        set previous $time
    }
    if {$start < [lindex $times 0] || $stop > [lindex $times end]} {
        return -code error "window_mean: the window \[$start, $stop\] is not\
            inside the data \[[lindex $times 0], [lindex $times end]\]"
    }

    # trapezoids, each clipped to the window
    set area 0.0
    for {set index 1} {$index < $count} {incr index} {
        set t0 [lindex $times [expr {$index - 1}]]
        set t1 [lindex $times $index]
        if {$t1 <= $start || $t0 >= $stop || $t1 == $t0} {
            continue
        }
        set v0 [lindex $values [expr {$index - 1}]]
        set v1 [lindex $values $index]
        set left  [expr {max($t0, $start)}]
        set right [expr {min($t1, $stop)}]
        set slope [expr {($v1 - $v0) / ($t1 - $t0)}]
        set vLeft  [expr {$v0 + $slope * ($left - $t0)}]
        set vRight [expr {$v0 + $slope * ($right - $t0)}]
        set area [expr {$area + 0.5 * ($vLeft + $vRight) * ($right - $left)}]
    }
    return [expr {$area / ($stop - $start)}]
}

# Largest |settled - reference| in mV and its index, from volts.
proc loop::bias_error {reference settled} {
    if {[catch {llength $reference} count] || [catch {llength $settled} other]
            || $count != $other} {
        return -code error "bias_error: the reference and settled values must be\
            lists of equal length"
    }
    if {$count == 0} {
        return -code error "bias_error: no nodes"
    }
    set errors {}
    foreach a $reference b $settled {
        set a [Number bias_error "a reference value" $a]
        set b [Number bias_error "a settled value" $b]
        lappend errors [expr {1e3 * abs($b - $a)}]
    }
    return [measure::worst $errors max]
}
