#------------------------------------------------------------------------------
# pull.tcl   pushing, tuning and noise measurements
#------------------------------------------------------------------------------
package require Tcl 8.6

namespace eval pull {
    variable pi 3.14159265358979323846
}
source [file join [file dirname [file normalize [info script]]] oscbench.tcl]

#---- printing -------------------------------------------------------------------
# A figure as signoff reads it; the printing is the bench library's.
interp alias {} pull::figure {} oscbench::figure

#---- pushing and tuning -------------------------------------------------------------
# Magnitude of the frequency change per volt between two supplies, from the
# settled reactance at each.
proc pull::pushing {xLow xHigh vLow vHigh ls f0} {
    set vLow  [measure::Number pushing "the low supply" $vLow]
    set vHigh [measure::Number pushing "the high supply" $vHigh]
    if {$vHigh <= $vLow} {
        return -code error "pushing: the high supply $vHigh is not above $vLow"
    }
    set ppm [measure::ppm_from_reactance $xLow $xHigh $ls $f0]
    return [expr {abs($ppm) / ($vHigh - $vLow)}]
}

# Smaller of the two pulls from mid-range, each counted positive when it
# moves away from the other. A side that moves the wrong way comes out
# negative, so a folded tuning curve cannot pass.
proc pull::each_side {pullLow pullHigh} {
    set pullLow  [measure::Number each_side "the pull to the low end" $pullLow]
    set pullHigh [measure::Number each_side "the pull to the high end" $pullHigh]
    set sense [expr {$pullLow >= $pullHigh ? 1.0 : -1.0}]
    return [expr {min($sense * $pullLow, -$sense * $pullHigh)}]
}

#---- loaded Q ---------------------------------------------------------------------
# Slope dX/dw of a reactance sampled at ascending frequencies, by least
# squares over every point.
proc pull::reactance_slope {frequencies reactances} {
    variable pi
    measure::Numbers reactance_slope "the frequency list" $frequencies
    measure::Numbers reactance_slope "the reactance list" $reactances
    set count [llength $frequencies]
    if {$count != [llength $reactances]} {
        return -code error "reactance_slope: $count frequencies but\
            [llength $reactances] reactances"
    }
    if {$count < 2} {
        return -code error "reactance_slope: fewer than 2 points"
    }
    foreach lower [lrange $frequencies 0 end-1] upper [lrange $frequencies 1 end] {
        if {$upper <= $lower} {
            return -code error "reactance_slope: the frequencies do not ascend\
                ($lower then $upper)"
        }
    }
    set meanF [expr {[tcl::mathop::+ {*}$frequencies] / double($count)}]
    set meanX [expr {[tcl::mathop::+ {*}$reactances] / double($count)}]
    set cross 0.0
    set square 0.0
    foreach f $frequencies x $reactances {
        set cross  [expr {$cross + ($f - $meanF) * ($x - $meanX)}]
        set square [expr {$square + ($f - $meanF) * ($f - $meanF)}]
    }
    return [expr {$cross / $square / (2.0 * $pi)}]
}

# Loaded Q of the series loop, resonator plus circuit, in the form that
# measure::leeson takes: w0 dX/dw over 2 Rs. The resonator adds 2 Ls to the
# slope at its series resonance. Circuit losses are not added to Rs, because
# their noise is already in the noise voltage that sets F.
proc pull::loaded_q {circuitSlope ls rs f0} {
    variable pi
    set circuitSlope [measure::Number loaded_q "the circuit slope" $circuitSlope]
    set ls [measure::Positive loaded_q Ls $ls]
    set rs [measure::Positive loaded_q Rs $rs]
    set f0 [measure::Positive loaded_q f0 $f0]
    set slope [expr {2.0 * $ls + $circuitSlope}]
    if {$slope <= 0} {
        return -code error "loaded_q: the loop reactance falls with frequency\
            ($slope ohm s)"
    }
    return [expr {2.0 * $pi * $f0 * $slope / (2.0 * $rs)}]
}

#---- settled point ----------------------------------------------------------------
# Where Rs lies against a -Re(Zc) curve: in, or every point above it (the
# amplitude settles higher) or below it (lower).
proc pull::bracket {negativeRe rs} {
    set rs [measure::Number bracket Rs $rs]
    measure::Numbers bracket "the -Re(Zc) list" $negativeRe
    if {[llength $negativeRe] < 2} {
        return -code error "bracket: fewer than 2 points"
    }
    set above 0
    foreach value $negativeRe {
        if {$value >= $rs} {
            incr above
        }
    }
    if {$above == [llength $negativeRe]} {
        return higher
    } elseif {$above == 0} {
        return lower
    }
    return in
}

# Settled point of one count, as oscbench::settle gives it. When the
# amplitudes miss the settled one, the run is repeated with the list moved
# toward it, at most tries runs in all: up by its span, so that the last
# amplitude becomes the first, or down by the ratio of first to last.
proc pull::settle {name count code args} {
    set args [dict merge {amps {2.5e-3 3.5e-3 4.5e-3 5.5e-3} tries 3} $args]
    set amps  [dict get $args amps]
    set tries [dict get $args tries]
    dict unset args amps
    dict unset args tries
    if {![string is integer -strict $tries] || $tries < 1} {
        return -code error "settle: tries must be a whole number above zero, not \"$tries\""
    }
    measure::Numbers settle "the amplitude list" $amps
    if {[llength $amps] < 2 || [lindex $amps 0] <= 0
            || [lindex $amps end] <= [lindex $amps 0]} {
        return -code error "settle: the amplitudes must be positive and ascend: $amps"
    }
    for {set try 1} {$try <= $tries} {incr try} {
        set run [expr {$try == 1 ? $name : "${name}_$try"}]
        set df [oscbench::df $run $count $code amps $amps {*}$args]
        set amps  [dict get $df amps]
        set negre [dict get $df negre]
        set side [bracket $negre $oscbench::rs]
        if {$side eq "in"} {
            set a [measure::settled_amplitude $amps $negre $oscbench::rs]
            set point [dict create amp $a df $df tries $try]
            foreach key {x theta idd} {
                dict set point $key [oscbench::interp $amps [dict get $df $key] $a]
            }
            return $point
        }
        set first [lindex $amps 0]
        set last  [lindex $amps end]
        set moved {}
        foreach a $amps {
            if {$side eq "higher"} {
                lappend moved [expr {$a + $last - $first}]
            } else {
                lappend moved [expr {$a * $first / $last}]
            }
        }
        set tried $amps
        set amps $moved
    }
    return -code error [format "settle: count %s does not settle inside\
        %.4g to %.4g mA after %d runs (-Re(Zc) is %s than Rs throughout)" \
        $count [expr {[lindex $tried 0] * 1e3}] [expr {[lindex $tried end] * 1e3}] \
        $tries $side]
}

#---- noise contributions ------------------------------------------------------------
# Sum of the squared output noise densities (V^2/Hz) of the devices whose
# ngspice names match any of the patterns. The data are a noise1 plot read by
# measure::read_wrdata at one frequency; a device's total is its
# onoise_NAME vector, without the _thermal and _1overf parts.
proc pull::contribution {noise patterns} {
    if {[catch {dict size $noise}]} {
        return -code error "contribution: the noise data are not a dictionary"
    }
    set sum 0.0
    set matched 0
    dict for {name values} $noise {
        if {![regexp {^onoise_(.+)$} $name -> device]
                || $device eq "spectrum"
                || [regexp {_(thermal|1overf)$} $device]} {
            continue
        }
        set hit 0
        foreach pattern $patterns {
            if {[string match $pattern $device]} {
                set hit 1
            }
        }
        if {!$hit} {
            continue
        }
        measure::Numbers contribution "the noise of $device" $values
        if {[llength $values] != 1} {
            return -code error "contribution: $device has [llength $values]\
                values, the data must hold one frequency"
        }
        set sum [expr {$sum + [lindex $values 0] ** 2}]
        incr matched
    }
    if {$matched == 0} {
        return -code error "contribution: no device matches $patterns"
    }
    return $sum
}
