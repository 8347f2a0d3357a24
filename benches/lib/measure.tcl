# ============================================================================
# measure.tcl    Oscillator measurements on ngspice output
# ============================================================================

package require Tcl 8.6
package provide measure 1.0

namespace eval measure {
    namespace export read_wrdata column fundamental cdiv cabs carg \
        settled_amplitude leeson noise_factor_db kick_ratio \
        ppm_from_reactance worst count_steps high_fraction

    variable boltzmann 1.380649e-23
    variable pi        3.14159265358979323846
}

# ============================================================================
# Checks on arguments
# ============================================================================

# Tcl reads nan and inf as numbers, and raises an error on arithmetic with
# nan, so the test is caught.
proc measure::Finite {value} {
    expr {[string is double -strict $value]
        && ![catch {expr {abs(double($value)) <= 1.7976931348623157e308}} finite]
        && $finite}
}

# A finite number, or an error naming the caller and the argument.
proc measure::Number {caller what value} {
    if {![Finite $value]} {
        return -code error "$caller: $what is not a finite number: \"$value\""
    }
    return [expr {double($value)}]
}

proc measure::Numbers {caller what values} {
    if {[catch {llength $values} count]} {
        return -code error "$caller: $what is not a list"
    }
    foreach value $values {
        if {![Finite $value]} {
            return -code error \
                "$caller: $what holds a value that is not a finite number: \"$value\""
        }
    }
    return $values
}

proc measure::Positive {caller what value} {
    set value [Number $caller $what $value]
    if {$value <= 0} {
        return -code error "$caller: $what must be above zero, not $value"
    }
    return $value
}

proc measure::Complex {caller what value} {
    if {[catch {llength $value} count] || $count != 2} {
        return -code error "$caller: $what must be a list {re im}, not \"$value\""
    }
    lassign $value re im
    return [list [Number $caller "$what (re)" $re] [Number $caller "$what (im)" $im]]
}

# Time samples must never go backwards. Equal neighbours are allowed, because
# ngspice can repeat a time point at a breakpoint.
proc measure::Times {caller times values} {
    Numbers $caller "the time list" $times
    Numbers $caller "the value list" $values
    if {[llength $times] != [llength $values]} {
        return -code error "$caller: [llength $times] times but [llength $values] values"
    }
    if {[llength $times] < 2} {
        return -code error "$caller: fewer than 2 samples"
    }
    set previous [lindex $times 0]
    foreach time [lrange $times 1 end] {
        if {$time < $previous} {
            return -code error "$caller: time goes back from $previous to $time"
        }
        set previous $time
    }
}

# First index whose time is at or after the given time (binary search).
proc measure::IndexAfter {times time} {
    set low  0
    set high [expr {[llength $times] - 1}]
    while {$low < $high} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] < $time} {
            set low [expr {$middle + 1}]
        } else {
            set high $middle
        }
    }
    return $low
}

# Linear interpolation of the value at a time inside the data.
proc measure::ValueAt {times values time} {
    set index [IndexAfter $times $time]
    set right [lindex $times $index]
    if {$index == 0 || $right == $time} {
        return [lindex $values $index]
    }
    set left      [lindex $times [expr {$index - 1}]]
    set leftValue [lindex $values [expr {$index - 1}]]
    set fraction  [expr {($time - $left) / ($right - $left)}]
    return [expr {$leftValue + $fraction * ([lindex $values $index] - $leftValue)}]
}

# The samples inside [start, stop], with interpolated values at both ends.
proc measure::Window {caller times values start stop} {
    if {$stop <= $start} {
        return -code error "$caller: the window \[$start, $stop\] is empty"
    }
    if {$start < [lindex $times 0] || $stop > [lindex $times end]} {
        return -code error "$caller: the window \[$start, $stop\] is not inside\
            the data \[[lindex $times 0], [lindex $times end]\]"
    }
    set windowTimes  [list $start]
    set windowValues [list [ValueAt $times $values $start]]
    set index [IndexAfter $times $start]
    set count [llength $times]
    while {$index < $count && [lindex $times $index] < $stop} {
        if {[lindex $times $index] > $start} {
            lappend windowTimes  [lindex $times $index]
            lappend windowValues [lindex $values $index]
        }
        incr index
    }
    lappend windowTimes  $stop
    lappend windowValues [ValueAt $times $values $stop]
    return [list $windowTimes $windowValues]
}

# ============================================================================
# ngspice data files
# ============================================================================

# Reads a file written by wrdata with wr_singlescale and wr_vecnames set. A
# complex vector comes as two columns of the same name, which are returned as
# real(NAME) and imag(NAME) so that neither part passes for the vector.
proc measure::read_wrdata {file} {
    if {![file isfile $file]} {
        return -code error "read_wrdata: no file \"$file\""
    }
    set channel [open $file r]
    set text [read $channel]
    close $channel

    # blank lines are skipped, line numbers kept for messages
    set lines [list]
    set lineNumber 0
    foreach line [split $text \n] {
        incr lineNumber
        if {[string trim $line] ne ""} {
            lappend lines $lineNumber $line
        }
    }
    if {[llength $lines] == 0} {
        return -code error "read_wrdata: \"$file\" is empty"
    }

    # column names
    set header [regexp -all -inline {\S+} [lindex $lines 1]]
    set names [list]
    set seen  [list]
    for {set column 0} {$column < [llength $header]} {incr column} {
        set name [lindex $header $column]
        if {$name in $seen || [string is double -strict $name]} {
            return -code error "read_wrdata: \"$file\" has no header of\
                distinct vector names (set wr_vecnames): \"$name\""
        }
        lappend seen $name
        if {$name eq [lindex $header [expr {$column + 1}]]} {
            lappend names "real($name)" "imag($name)"
            incr column
        } else {
            lappend names $name
        }
    }

    # rows
    if {[llength $lines] < 4} {
        return -code error "read_wrdata: \"$file\" has a header but no rows"
    }
    set width [llength $names]
    foreach {lineNumber line} [lrange $lines 2 end] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $width} {
            return -code error "read_wrdata: \"$file\" line $lineNumber has\
                [llength $fields] fields, the header names $width"
        }
        set column 0
        foreach field $fields {
            if {![string is double -strict $field]
                    || [catch {expr {abs($field) <= 1.7976931348623157e308}} finite]
                    || !$finite} {
                return -code error "read_wrdata: \"$file\" line $lineNumber\
                    has a field that is not a finite number: \"$field\""
            }
            lappend columns($column) $field
            incr column
        }
    }

    set data [dict create]
    set column 0
    foreach name $names {
        dict set data $name $columns($column)
        incr column
    }
    return $data
}

# One vector of the data, or an error that lists the vectors there are.
proc measure::column {data name} {
    if {![dict exists $data $name]} {
        return -code error "column: no vector \"$name\" in the data\
            (it has [join [dict keys $data] {, }])"
    }
    return [dict get $data $name]
}

# ============================================================================
# Fundamental
# ============================================================================

# Complex amplitude {re im} at f0 of the samples over [start, stop], such that
# v(t) ~ re cos(w t) - im sin(w t). The samples are joined by straight lines
# and integrated by the trapezoid rule. The time is absolute, not taken from
# the start of the window.
proc measure::fundamental {times values f0 start stop} {
    variable pi
    set f0    [Positive fundamental f0 $f0]
    set start [Number fundamental "the window start" $start]
    set stop  [Number fundamental "the window stop" $stop]
    Times fundamental $times $values

    # whole cycles only
    set cycles [expr {($stop - $start) * $f0}]
    set whole  [expr {round($cycles)}]
    if {$whole < 1 || abs($cycles - $whole) > 1e-3} {
        return -code error "fundamental: the window holds [format %.6g $cycles]\
            cycles of f0, not a whole number"
    }
    lassign [Window fundamental $times $values $start $stop] windowTimes windowValues
    set samples [expr {[llength $windowTimes] - 2}]
    if {$samples < 16 * $whole} {
        return -code error "fundamental: $samples samples over $whole cycles,\
            fewer than 16 a cycle"
    }

    # trapezoid sums of v cos and v sin
    set omega [expr {2.0 * $pi * $f0}]
    set cosineSum 0.0
    set sineSum   0.0
    set lastTime   [lindex $windowTimes 0]
    set lastValue  [lindex $windowValues 0]
    set lastCosine [expr {$lastValue * cos($omega * $lastTime)}]
    set lastSine   [expr {$lastValue * sin($omega * $lastTime)}]
    foreach time [lrange $windowTimes 1 end] value [lrange $windowValues 1 end] {
        set cosine [expr {$value * cos($omega * $time)}]
        set sine   [expr {$value * sin($omega * $time)}]
        set step   [expr {$time - $lastTime}]
        set cosineSum [expr {$cosineSum + 0.5 * $step * ($cosine + $lastCosine)}]
        set sineSum   [expr {$sineSum + 0.5 * $step * ($sine + $lastSine)}]
        set lastTime   $time
        set lastCosine $cosine
        set lastSine   $sine
    }
    set span [expr {$stop - $start}]
    return [list [expr {2.0 * $cosineSum / $span}] [expr {-2.0 * $sineSum / $span}]]
}

# ============================================================================
# Complex helpers
# ============================================================================

proc measure::cdiv {numerator denominator} {
    lassign [Complex cdiv numerator $numerator] a b
    lassign [Complex cdiv denominator $denominator] c d
    set magnitude [expr {$c * $c + $d * $d}]
    if {$magnitude == 0} {
        return -code error "cdiv: division by zero"
    }
    return [list [expr {($a * $c + $b * $d) / $magnitude}] \
                 [expr {($b * $c - $a * $d) / $magnitude}]]
}

proc measure::cabs {value} {
    lassign [Complex cabs value $value] re im
    return [expr {hypot($re, $im)}]
}

proc measure::carg {value} {
    lassign [Complex carg value $value] re im
    return [expr {atan2($im, $re)}]
}

# ============================================================================
# Settled amplitude
# ============================================================================

# The amplitude where -Re(Zc) first falls through Rs, interpolated linearly
# between the two amplitudes that bracket it.
proc measure::settled_amplitude {amplitudes negativeRe rs} {
    set rs [Number settled_amplitude Rs $rs]
    Numbers settled_amplitude "the amplitude list" $amplitudes
    Numbers settled_amplitude "the -Re(Zc) list" $negativeRe
    if {[llength $amplitudes] != [llength $negativeRe]} {
        return -code error "settled_amplitude: [llength $amplitudes] amplitudes\
            but [llength $negativeRe] values of -Re(Zc)"
    }
    if {[llength $amplitudes] < 2} {
        return -code error "settled_amplitude: fewer than 2 points"
    }
    foreach lower [lrange $amplitudes 0 end-1] upper [lrange $amplitudes 1 end] {
        if {$upper <= $lower} {
            return -code error "settled_amplitude: the amplitudes do not ascend\
                ($lower then $upper)"
        }
    }

    for {set index 1} {$index < [llength $amplitudes]} {incr index} {
        set before [lindex $negativeRe [expr {$index - 1}]]
        set after  [lindex $negativeRe $index]
        if {$before >= $rs && $after < $rs} {
            set low  [lindex $amplitudes [expr {$index - 1}]]
            set high [lindex $amplitudes $index]
            return [expr {$low + ($before - $rs) / ($before - $after) * ($high - $low)}]
        }
    }

    set above 0
    foreach value $negativeRe {
        if {$value >= $rs} {
            incr above
        }
    }
    if {$above == [llength $negativeRe]} {
        return -code error "settled_amplitude: every point is above Rs = $rs,\
            so the amplitude settles beyond the last one"
    } elseif {$above == 0} {
        return -code error "settled_amplitude: every point is below Rs = $rs,\
            so there is no start-up margin"
    }
    return -code error "settled_amplitude: -Re(Zc) rises through Rs = $rs but\
        never falls through it"
}

# Envelope time constant at the settled amplitude, 2 Ls / (A |d(-Re Zc)/dA|),
# with the slope of the segment that crosses Rs.
proc measure::envelope_tau {amplitudes negativeRe rs ls} {
    set ls [Positive envelope_tau Ls $ls]
    set settled [settled_amplitude $amplitudes $negativeRe $rs]
    for {set index 1} {$index < [llength $amplitudes]} {incr index} {
        set high [lindex $amplitudes $index]
        if {$high >= $settled} {
            break
        }
    }
    set low [lindex $amplitudes [expr {$index - 1}]]
    set slope [expr {([lindex $negativeRe $index] - [lindex $negativeRe [expr {$index - 1}]])
        / ($high - $low)}]
    return [expr {2.0 * $ls / ($settled * abs($slope))}]
}

# ============================================================================
# Phase noise
# ============================================================================

# Noise factor of an amplifier whose noise voltage en2 (V^2/Hz) is in series
# with the resonator loss rs.
proc measure::NoiseFactor {caller en2 rs temperature} {
    variable boltzmann
    set en2 [Number $caller "en2" $en2]
    if {$en2 < 0} {
        return -code error "$caller: en2 must not be negative, not $en2"
    }
    set rs          [Positive $caller Rs $rs]
    set temperature [Positive $caller "the temperature (K)" $temperature]
    return [expr {1.0 + $en2 / (4.0 * $boltzmann * $temperature * $rs)}]
}

proc measure::noise_factor_db {en2 rs {temperature 300.0}} {
    return [expr {10.0 * log10([NoiseFactor noise_factor_db $en2 $rs $temperature])}]
}

# Leeson estimate in dBc/Hz at offset fm, with Ps = Ipk^2 Rs / 2 the power in
# the resonator loss.
proc measure::leeson {en2 rs ipk loadedQ f0 fm {temperature 300.0}} {
    variable boltzmann
    set factor  [NoiseFactor leeson $en2 $rs $temperature]
    set ipk     [Positive leeson "Ipk" $ipk]
    set loadedQ [Positive leeson "the loaded Q" $loadedQ]
    set f0      [Positive leeson f0 $f0]
    set fm      [Positive leeson fm $fm]
    set power   [expr {$ipk * $ipk * $rs / 2.0}]
    set shape   [expr {1.0 + pow($f0 / (2.0 * $loadedQ * $fm), 2)}]
    return [expr {10.0 * log10(2.0 * $factor * $boltzmann * $temperature / $power * $shape)}]
}

# ============================================================================
# Kick response
# ============================================================================

# Swing 250 ns to 300 ns after the kick over the swing 10 ns to 60 ns after it.
proc measure::kick_ratio {times values kickTime} {
    set kickTime [Number kick_ratio "the kick time" $kickTime]
    Times kick_ratio $times $values
    set window [Window kick_ratio $times $values \
        [expr {$kickTime + 10e-9}] [expr {$kickTime + 60e-9}]]
    set early [DetrendedSwing kick_ratio {*}$window]
    set late [DetrendedSwing kick_ratio {*}[Window kick_ratio $times $values \
        [expr {$kickTime + 250e-9}] [expr {$kickTime + 300e-9}]]]

    # rounding leaves about 1e-16 of the level after a perfect fit
    set level 0.0
    foreach value [lindex $window 1] {
        set level [expr {max($level, abs($value))}]
    }
    if {$early <= 1e-9 * $level} {
        return -code error "kick_ratio: no swing 10 ns to 60 ns after the kick"
    }
    return [expr {$late / $early}]
}

proc measure::Swing {times values} {
    return [expr {[tcl::mathfunc::max {*}$values] - [tcl::mathfunc::min {*}$values]}]
}

# Swing left once the least-squares parabola over the window is taken out.
# The bias nodes recover from the kick far more slowly than any ringing, so
# within 50 ns their drift is close to a parabola and the ringing is not.
proc measure::DetrendedSwing {caller times values} {
    if {[llength $times] < 4} {
        return -code error "$caller: [llength $times] samples in a window, too few\
            to take out the drift"
    }
    set first [lindex $times 0]
    set half  [expr {([lindex $times end] - $first) / 2.0}]
    if {$half <= 0} {
        return 0.0
    }

    # normal equations in u = time scaled to [-1, 1]
    set sums [lrepeat 5 0.0]
    set moments [lrepeat 3 0.0]
    foreach t $times v $values {
        set u [expr {($t - $first) / $half - 1.0}]
        set power 1.0
        for {set k 0} {$k < 5} {incr k} {
            lset sums $k [expr {[lindex $sums $k] + $power}]
            if {$k < 3} {
                lset moments $k [expr {[lindex $moments $k] + $power * $v}]
            }
            set power [expr {$power * $u}]
        }
    }
    lassign [Solve3 [list \
        [lrange $sums 0 2] [lrange $sums 1 3] [lrange $sums 2 4]] $moments] c0 c1 c2

    set residual [list]
    foreach t $times v $values {
        set u [expr {($t - $first) / $half - 1.0}]
        lappend residual [expr {$v - $c0 - $c1 * $u - $c2 * $u * $u}]
    }
    return [Swing $times $residual]
}

# 3 by 3 linear system by Cramer's rule.
proc measure::Solve3 {matrix vector} {
    set determinant [Determinant3 $matrix]
    if {$determinant == 0} {
        return -code error "the samples cannot fix a parabola"
    }
    set solution [list]
    for {set column 0} {$column < 3} {incr column} {
        set replaced $matrix
        for {set row 0} {$row < 3} {incr row} {
            lset replaced $row $column [lindex $vector $row]
        }
        lappend solution [expr {[Determinant3 $replaced] / $determinant}]
    }
    return $solution
}

proc measure::Determinant3 {m} {
    lassign $m r0 r1 r2
    lassign $r0 a b c
    lassign $r1 d e f
    lassign $r2 g h i
    return [expr {$a * ($e * $i - $f * $h) - $b * ($d * $i - $f * $g) + $c * ($d * $h - $e * $g)}]
}

# ============================================================================
# Frequency pulling
# ============================================================================

# ppm change of frequency for a change of reactance x1 to x2 at the resonator,
# df/f = -(x2 - x1) / (2 w Ls).
proc measure::ppm_from_reactance {x1 x2 ls f0} {
    variable pi
    set x1 [Number ppm_from_reactance x1 $x1]
    set x2 [Number ppm_from_reactance x2 $x2]
    set ls [Positive ppm_from_reactance Ls $ls]
    set f0 [Positive ppm_from_reactance f0 $f0]
    return [expr {-1e6 * ($x2 - $x1) / (4.0 * $pi * $f0 * $ls)}]
}

# ============================================================================
# Worst case and back-off steps
# ============================================================================

# Worst value and its index. The first of equal values wins.
proc measure::worst {values mode} {
    if {$mode ni {min max}} {
        return -code error "worst: mode must be min or max, not \"$mode\""
    }
    Numbers worst "the value list" $values
    if {[llength $values] == 0} {
        return -code error "worst: no values"
    }
    set best  [lindex $values 0]
    set where 0
    set index 0
    foreach value $values {
        if {($mode eq "min" && $value < $best) || ($mode eq "max" && $value > $best)} {
            set best  $value
            set where $index
        }
        incr index
    }
    return [list $best $where]
}

# Number of times the count of segment pins above vdd/2 falls, and the count
# at the last sample.
proc measure::count_steps {times segments vdd} {
    set half [expr {[Positive count_steps vdd $vdd] / 2.0}]
    Numbers count_steps "the time list" $times
    if {[catch {llength $segments} pins] || $pins != 8} {
        return -code error "count_steps: 8 segment waveforms are needed"
    }
    set length [llength $times]
    if {$length == 0} {
        return -code error "count_steps: no samples"
    }
    set pin 0
    foreach waveform $segments {
        Numbers count_steps "the waveform of seg$pin" $waveform
        if {[llength $waveform] != $length} {
            return -code error "count_steps: seg$pin has [llength $waveform]\
                samples, the time list $length"
        }
        incr pin
    }

    set steps 0
    set previous -1
    for {set index 0} {$index < $length} {incr index} {
        set count 0
        foreach waveform $segments {
            if {[lindex $waveform $index] > $half} {
                incr count
            }
        }
        if {$previous >= 0 && $count < $previous} {
            incr steps
        }
        set previous $count
    }
    return [list $steps $count]
}

# Share of the clock edges inside [start, stop] at which a logic waveform is
# above vdd/2. The edges fall at edge, edge + period, and so on.
proc measure::high_fraction {times values start stop period edge vdd} {
    Times high_fraction $times $values
    set period [Positive high_fraction period $period]
    set edge   [Number high_fraction "the first edge" $edge]
    set half   [expr {[Positive high_fraction vdd $vdd] / 2.0}]
    Window high_fraction $times $values $start $stop
    set first [expr {int(ceil(($start - $edge) / $period - 1e-9))}]
    set samples 0
    set high 0
    for {set k $first} {$edge + $k * $period <= $stop} {incr k} {
        incr samples
        if {[ValueAt $times $values [expr {$edge + $k * $period}]] > $half} {
            incr high
        }
    }
    if {$samples == 0} {
        return -code error "high_fraction: no clock edge between $start and $stop"
    }
    return [expr {double($high) / $samples}]
}
