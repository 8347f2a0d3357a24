# ============================================================================
# system.tcl    Whole-circuit run with the back-off logic
# ============================================================================

package require Tcl 8.6
package provide system 1.0

source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval system {
    namespace export logic_deck rtl_parameters decision_times crossings amplitude \
        count_at step_times
}

# ============================================================================
# Logic subcircuit
# ============================================================================

# Text of the logic subcircuit for a deck that gets the kit cells elsewhere.
# The include of the kit's cells is dropped, so that they are not defined
# twice, and the compiled logic is named by a plain lower-case file name,
# because ngspice lowers the case of sim_args inside a subcircuit and Icarus
# then hangs on a file it cannot find.
proc system::logic_deck {text vvp} {
    if {$vvp ne [string tolower $vvp] || ![regexp {^[a-z0-9_.]+$} $vvp]} {
        return -code error "logic_deck: \"$vvp\" is not a plain lower-case file name"
    }
    set lines   [list]
    set dropped 0
    set named   0
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.include\s+\S*sky130_fd_sc_hd\.spice\s*$} $line]} {
            incr dropped
            continue
        }
        if {[regexp -nocase {sim_args\s*=\s*\[\s*"[^"]*"\s*\]} $line]} {
            regsub -nocase {sim_args\s*=\s*\[\s*"[^"]*"\s*\]} $line \
                "sim_args=\[\"$vvp\"\]" line
            incr named
        }
        lappend lines $line
    }
    if {$dropped != 1} {
        return -code error "logic_deck: $dropped includes of the kit cells, not 1"
    }
    if {$named != 1} {
        return -code error "logic_deck: $named d_cosim sim_args, not 1"
    }
    set subcircuits [regexp -all -nocase -line {^\s*\.subckt\s+logic_cosim\s} $text]
    if {$subcircuits != 1} {
        return -code error "logic_deck: $subcircuits subcircuits logic_cosim, not 1"
    }
    return [join $lines \n]
}

# ============================================================================
# Logic timing
# ============================================================================

# Integer parameters and localparams of a SystemVerilog module, by name.
proc system::rtl_parameters {text names} {
    set found [dict create]
    foreach name $names {
        set pattern "(?:parameter|localparam)\\s+(?:int\\s+)?$name\\s*=\\s*(\\d+)\\s*\[,);\]"
        set values [regexp -all -inline $pattern $text]
        if {[llength $values] != 2} {
            return -code error "rtl_parameters: [expr {[llength $values] / 2}]\
                integer parameters $name, not 1"
        }
        dict set found $name [lindex $values 1]
    }
    return $found
}

# Earliest first step and the second decision of the logic. It samples on
# the falling clock edges at half a period past each multiple of the period,
# ignores the first settling edges after reset, steps on the last of the
# start samples and decides again one step wait later.
proc system::decision_times {reset clock ignore starts wait} {
    set reset [measure::Number decision_times "the reset time" $reset]
    set clock [measure::Positive decision_times "the clock period" $clock]
    foreach what {ignore starts wait} {
        set value [set $what]
        if {![string is entier -strict $value] || $value < 1} {
            return -code error "decision_times: $what must be a whole number\
                of clocks above zero, not \"$value\""
        }
    }
    set edge [expr {ceil(($reset - $clock / 2.0) / $clock) * $clock + $clock / 2.0}]
    set first [expr {$edge + ($ignore + $starts - 1) * $clock}]
    return [list $first [expr {$first + $wait * $clock}]]
}

# ============================================================================
# Envelope
# ============================================================================

# Times inside [start, stop] where the values rise through level, each
# interpolated between its two samples.
proc system::crossings {times values level start stop} {
    measure::Times crossings $times $values
    set level [measure::Number crossings level $level]
    set start [measure::Number crossings "the window start" $start]
    set stop  [measure::Number crossings "the window stop" $stop]
    if {$stop <= $start} {
        return -code error "crossings: the window \[$start, $stop\] is empty"
    }
    set found [list]
    set lastTime  [lindex $times 0]
    set lastValue [lindex $values 0]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        if {$lastValue < $level && $value >= $level && $time > $lastTime} {
            set cross [expr {$lastTime + ($level - $lastValue)
                / ($value - $lastValue) * ($time - $lastTime)}]
            if {$cross >= $start && $cross <= $stop} {
                lappend found $cross
            }
        }
        set lastTime  $time
        set lastValue $value
    }
    return $found
}

# Peak amplitude of the fundamental over the whole cycles between the first
# and the last rising zero crossing inside [start, stop]. The frequency is
# taken from the same crossings, so the window holds whole cycles even when
# the oscillator is pulled off its nominal frequency.
proc system::amplitude {times values start stop} {
    set rising [crossings $times $values 0.0 $start $stop]
    set cycles [expr {[llength $rising] - 1}]
    if {$cycles < 2} {
        return -code error "amplitude: [expr {max($cycles, 0)}] whole cycles in\
            \[$start, $stop\], at least 2 are needed"
    }
    set first [lindex $rising 0]
    set last  [lindex $rising end]
    set frequency [expr {$cycles / ($last - $first)}]
    return [measure::cabs [measure::fundamental $times $values $frequency $first $last]]
}

# ============================================================================
# Back-off steps
# ============================================================================

# Count of segment pins above vdd/2 at the first sample at or after time.
proc system::count_at {times segments vdd time} {
    set half [expr {[measure::Positive count_at vdd $vdd] / 2.0}]
    set time [measure::Number count_at "the time" $time]
    if {[catch {llength $segments} pins] || $pins != 8} {
        return -code error "count_at: 8 segment waveforms are needed"
    }
    foreach waveform $segments {
        measure::Times count_at $times $waveform
    }
    if {$time < [lindex $times 0] || $time > [lindex $times end]} {
        return -code error "count_at: $time lies outside the data\
            \[[lindex $times 0], [lindex $times end]\]"
    }
    set index [measure::IndexAfter $times $time]
    set count 0
    foreach waveform $segments {
        if {[lindex $waveform $index] > $half} {
            incr count
        }
    }
    return $count
}

# Times at which the count of segment pins above vdd/2 falls, each taken
# where the first pin to fall crosses vdd/2.
proc system::step_times {times segments vdd} {
    set half [expr {[measure::Positive step_times vdd $vdd] / 2.0}]
    if {[catch {llength $segments} pins] || $pins != 8} {
        return -code error "step_times: 8 segment waveforms are needed"
    }
    foreach waveform $segments {
        measure::Times step_times $times $waveform
    }

    set found [list]
    set previous [list]
    for {set index 0} {$index < [llength $times]} {incr index} {
        set high [list]
        foreach waveform $segments {
            lappend high [expr {[lindex $waveform $index] > $half}]
        }
        if {$index > 0 && [tcl::mathop::+ {*}$high] < [tcl::mathop::+ {*}$previous]} {
            set pin 0
            foreach was $previous now $high {
                if {$was && !$now} { break }
                incr pin
            }
            set waveform [lindex $segments $pin]
            set leftTime  [lindex $times [expr {$index - 1}]]
            set rightTime [lindex $times $index]
            set leftValue  [lindex $waveform [expr {$index - 1}]]
            set rightValue [lindex $waveform $index]
            lappend found [expr {$leftTime + ($leftValue - $half)
                / ($leftValue - $rightValue) * ($rightTime - $leftTime)}]
        }
        set previous $high
    }
    return $found
}
