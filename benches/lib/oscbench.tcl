#------------------------------------------------------------------------------
# oscbench.tcl   deck writing and runs for the oscillator command benches
#------------------------------------------------------------------------------
namespace eval oscbench {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
    variable f0   622.31e6
    variable rs   12.89
    variable ls   35.308e-6
    variable env
    variable runs 0
}
source [file join $oscbench::root benches lib measure.tcl]
source [file join $oscbench::root benches lib system.tcl]

#---- printing -------------------------------------------------------------------
# One figure a line, NAME = VALUE, as signoff reads it. A name that signoff
# could not read, or a value that is not a finite number, is an error.
proc oscbench::figure {name value} {
    if {![regexp {^[a-z][a-z0-9_]*$} $name]} {
        return -code error "figure: \"$name\" is not a figure name"
    }
    set value [measure::Number figure $name $value]
    puts [format "%s = %.6g" $name $value]
}

#---- environment --------------------------------------------------------------
proc oscbench::setup {} {
    variable env
    foreach key {DIR HEADER NETLIST CORNER VDD TEMP} {
        if {![info exists ::env(SIGNOFF_$key)] || $::env(SIGNOFF_$key) eq ""} {
            error "SIGNOFF_$key is not set; run this bench through signoff"
        }
        dict set env $key $::env(SIGNOFF_$key)
    }
    dict set env DIR [file normalize [dict get $env DIR]]
    set spiceinit [file join [dict get $env DIR] .spiceinit]
    set fh [open $spiceinit w]
    puts $fh "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset ngbehavior=hsa"
    close $fh

    # ngspice reads .spiceinit from its working folder only. Run from the
    # project's root, it took the default thread count and loaded the
    # machine several times over.
    cd [dict get $env DIR]
    return $env
}

proc oscbench::cfg {key} {
    variable env
    return [dict get $env $key]
}

# Inner net of the oscillator as the netlist names it: xdut.xcore.xgain.g3n
# in the schematic, xdut.xcore.xgain_g3n once the core is extracted flat.
proc oscbench::net {path} {
    set fh [open [cfg NETLIST]]
    set text [read $fh]
    close $fh
    lassign [split $path .] instance name
    if {[regexp "(?i)\\m${instance}_${name}\\M" $text]} {
        return xdut.xcore.${instance}_$name
    }
    return xdut.xcore.$path
}

#---- logic parameters -----------------------------------------------------------
proc oscbench::logic {names} {
    variable root
    set fh [open [file join $root rtl backoff.sv]]
    set text [read $fh]
    close $fh
    return [system::rtl_parameters $text $names]
}

#---- deck text ----------------------------------------------------------------
# The deck holds the corner header, the listed cells (the core among them, as
# signoff gives it), the top cell and the fixture, then one instance of the
# oscillator with its pins brought out.
proc oscbench::deck_head {title} {
    variable root
    set lines [list "* $title"]
    lappend lines ".include [cfg HEADER]"
    lappend lines ".include [cfg NETLIST]"
    foreach file {netlist/saw_oscillator.spice benches/lib/fixture.spice} {
        lappend lines ".include [file join $root $file]"
    }
    return [join $lines \n]
}

# Pins of saw_oscillator, with static segment and trim levels.
proc oscbench::dut {count code {vtune 0.9} {supply {vdd}}} {
    set segs {}
    for {set k 7} {$k >= 0} {incr k -1} { lappend segs seg$k }
    set lines [list \
        "vdd vdd 0 $supply" \
        "vddck vddck 0 $supply" \
        "xdut vdd vddck 0 xin xout vtune trim2 trim1 trim0 iref [join $segs] clk amp_hi ck_out saw_oscillator" \
        "xiref vdd iref iref_source" \
        "vtune vtune_src 0 $vtune" \
        "rtune vtune_src vtune 1k" \
        "xpin_a xin bxin 0 pin_package" \
        "xpin_b xout bxout 0 pin_package" \
        "xckload ck_out 0 0 vddck vddck ckl sky130_fd_sc_hd__inv_4" \
        "cckwire ck_out 0 50f"]
    for {set k 0} {$k < 8} {incr k} {
        set level [expr {$k < $count ? "{$supply}" : 0}]
        lappend lines "xseg$k seg$k 0 logic_level level=$level"
    }
    for {set k 0} {$k < 3} {incr k} {
        set level [expr {($code >> $k) & 1 ? "{$supply}" : 0}]
        lappend lines "xtrim$k trim$k 0 logic_level level=$level"
    }
    return [join $lines \n]
}

#---- running ngspice --------------------------------------------------------------
proc oscbench::run {name text} {
    variable runs
    set dir [cfg DIR]
    set deck [file join $dir $name.sp]
    set fh [open $deck w]
    puts $fh $text
    close $fh
    set log [file join $dir $name.log]
    if {[catch {exec ngspice -b $deck > $log 2>@1} msg]} {
        error "ngspice failed on $name: [lindex [split $msg \n] 0] (see $log)"
    }
    set fh [open $log]
    set out [read $fh]
    close $fh
    foreach line [split $out \n] {
        if {[regexp -nocase {^\s*error|fatal|singular matrix|timestep too small} $line]} {
            error "ngspice reported a failure in $name: $line (see $log)"
        }
    }
    incr runs
    return $out
}

#---- describing-function run ----------------------------------------------------
# The motional arm is replaced by a 622.31 MHz current across the resonator
# terminals, stepped through amps (A peak), dwell seconds each (one value, or
# one for each amplitude). Zc is the fundamental of the terminal voltage over
# the last cycles of each step, and held the mean of the detector's hold
# node over its replica there, which sets amp_hi once it is positive.
# KLU is about 8% faster than Sparse here and agrees within 0.2%.
proc oscbench::df {name count code args} {
    variable f0
    set opt [dict merge {vtune 0.9 supply {vdd} dwell 0.25e-6 cycles 16 step 40e-12
        amps {1.5e-3 2.5e-3 3.5e-3 4.5e-3 6e-3 8e-3 10.5e-3}} $args]
    set amps   [dict get $opt amps]
    set dwells [dict get $opt dwell]
    if {[llength $dwells] == 1} {
        set dwells [lrepeat [llength $amps] $dwells]
    } elseif {[llength $dwells] != [llength $amps]} {
        error "df: [llength $dwells] dwell times for [llength $amps] amplitudes"
    }
    set pwl {0 0}
    set t 0.0
    set ends {}
    foreach a $amps dwell $dwells {
        lappend pwl [format %.6e [expr {$t + 1e-9}]] $a
        # rounded as ngspice is given it, so the last window ends inside the data
        set t [format %.6e [expr {$t + $dwell}]]
        lappend pwl $t $a
        lappend ends $t
    }
    set out [file join [cfg DIR] $name.txt]
    set g3n v([net xgain.g3n])
    set text [join [list \
        [deck_head "describing function, count $count, code $code"] \
        [dut $count $code [dict get $opt vtune] [dict get $opt supply]] \
        "xres bxin bxout saw_static" \
        "vclk clk 0 0" \
        "vamp amp 0 pwl([join $pwl])" \
        "bdrive bxout bxin i=v(amp)*sin([expr {2*acos(-1)*$f0}]*time)" \
        ".option klu" \
        ".control" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "save v(bxin) v(bxout) v(xin) $g3n i(vdd) v(amp)\
            v(xdut.xdet.hold_signal) v(xdut.xdet.hold_replica)" \
        "tran [format %.6e [dict get $opt step]] [format %.6e $t] 0\
            [format %.6e [dict get $opt step]]" \
        "let ivdd = -i(vdd)" \
        "let held = v(xdut.xdet.hold_signal) - v(xdut.xdet.hold_replica)" \
        "wrdata $out v(bxin) v(bxout) v(xin) $g3n ivdd held" \
        ".endc" ".end"] \n]
    run $name $text
    set data [measure::read_wrdata $out]
    set time [dict get $data time]
    set vin  [dict get $data v(bxin)]
    set vout [dict get $data v(bxout)]
    set vterm {}
    foreach a $vin b $vout { lappend vterm [expr {$a - $b}] }
    set result [dict create amps $amps negre {} x {} theta {} idd {} held {}]
    foreach a $amps t1 $ends {
        set t0 [expr {$t1 - [dict get $opt cycles] / $f0}]
        set v [measure::fundamental $time $vterm $f0 $t0 $t1]
        # i = a sin(wt) is the phasor -j a
        set z [measure::cdiv $v [list 0.0 [expr {-$a}]]]
        set g [measure::cdiv \
            [measure::fundamental $time [dict get $data $g3n] $f0 $t0 $t1] \
            [measure::fundamental $time [dict get $data v(xin)] $f0 $t0 $t1]]
        dict lappend result negre [expr {-[lindex $z 0]}]
        dict lappend result x [lindex $z 1]
        dict lappend result theta [expr {-[measure::carg $g] / acos(-1)}]
        dict lappend result idd [mean_between $time [dict get $data ivdd] $t0 $t1]
        dict lappend result held [mean_between $time [dict get $data held] $t0 $t1]
    }
    return $result
}

# Linear interpolation of ys at x over ascending xs.
proc oscbench::interp {xs ys x} {
    if {[llength $xs] != [llength $ys] || [llength $xs] < 2} {
        error "interp needs two equal lists of at least two points"
    }
    for {set k 1} {$k < [llength $xs]} {incr k} {
        set xa [lindex $xs [expr {$k - 1}]]
        set xb [lindex $xs $k]
        if {$x >= $xa && $x <= $xb} {
            set ya [lindex $ys [expr {$k - 1}]]
            set yb [lindex $ys $k]
            return [expr {$ya + ($yb - $ya) * ($x - $xa) / ($xb - $xa)}]
        }
    }
    error "interp: $x lies outside $xa..$xb"
}

proc oscbench::mean_between {time values t0 t1} {
    set sum 0.0
    set n 0
    foreach t $time v $values {
        if {$t >= $t0 && $t <= $t1} {
            set sum [expr {$sum + $v}]
            incr n
        }
    }
    if {$n == 0} { error "no samples between $t0 and $t1" }
    return [expr {$sum / $n}]
}

# Settled point of one count: amplitude, reactance, theta, supply current.
proc oscbench::settle {name count code args} {
    variable rs
    set df [df $name $count $code {*}$args]
    set amps [dict get $df amps]
    set a [measure::settled_amplitude $amps [dict get $df negre] $rs]
    variable ls
    return [dict create amp $a \
        tau [measure::envelope_tau $amps [dict get $df negre] $rs $ls] \
        x [interp $amps [dict get $df x] $a] \
        theta [interp $amps [dict get $df theta] $a] \
        idd [interp $amps [dict get $df idd] $a] df $df]
}

# Settled point from a short amplitude set, widened once when the crossing
# lies outside it. Without a hint the set spans every corner's all-on point;
# with one (the settled amplitude of the count above) it closes in below it.
proc oscbench::settle_bracketed {name count code {hint {}} args} {
    if {$hint eq ""} {
        set amps {2.5e-3 4e-3 5.5e-3 7.5e-3 10e-3}
    } else {
        set amps {}
        foreach ratio {0.6 0.73 0.86 1.0} {
            lappend amps [expr {$ratio * $hint}]
        }
    }
    if {[catch {settle $name $count $code amps $amps {*}$args} point]} {
        set low  [lindex $amps 0]
        set high [lindex $amps end]
        if {[string match "*beyond the last one*" $point]} {
            set amps [list $high [expr {1.3 * $high}] [expr {1.6 * $high}] [expr {2.0 * $high}]]
        } elseif {[string match "*no start-up margin*" $point]} {
            set amps [list [expr {0.3 * $low}] [expr {0.55 * $low}] [expr {0.8 * $low}] $low]
        } else {
            error $point
        }
        set point [settle ${name}_wide $count $code amps $amps {*}$args]
    }
    return $point
}

#---- comparator decisions on held amplitudes ---------------------------------------
# The detector runs on a 20 MHz clock with 1 ns edges through 100 ohm while
# the motional current is held on each level of amps in turn, length
# seconds a level. amp_hi is read at each falling clock edge over the last
# 0.3 us of a level, where the logic would sample it. A level is high when
# most of its edges are.
proc oscbench::decisions {name count code amps args} {
    variable f0
    set opt [dict merge {vtune 0.9 supply {vdd} length 0.6e-6} $args]
    set length [dict get $opt length]
    set pwl {0 0}
    set ends {}
    set t 0.0
    foreach a $amps {
        lappend pwl [format %.6e [expr {$t + 1e-9}]] $a
        set t [expr {$t + $length}]
        lappend pwl [format %.6e $t] $a
        lappend ends $t
    }
    set out [file join [cfg DIR] $name.txt]
    set text [join [list \
        [deck_head "comparator decisions, count $count, code $code"] \
        [dut $count $code [dict get $opt vtune] [dict get $opt supply]] \
        "xres bxin bxout saw_static" \
        "vamp amp 0 pwl([join $pwl])" \
        "bdrive bxout bxin i=v(amp)*sin([expr {2*acos(-1)*$f0}]*time)" \
        "vclk clk_src 0 pulse(0 {vdd} 0 1n 1n 24n 50n)" \
        "rclk clk_src clk 100" \
        ".option klu" \
        ".control" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "save v(amp_hi) v(clk) i(vdd)" \
        "tran 40p [format %.6e $t] 0 40p" \
        "let ivdd = -i(vdd)" \
        "wrdata $out v(amp_hi) ivdd" \
        ".endc" ".end"] \n]
    run $name $text
    set data [measure::read_wrdata $out]
    set time [dict get $data time]
    set levels {}
    foreach t1 $ends {
        set fraction [measure::high_fraction $time [dict get $data v(amp_hi)] \
            [expr {$t1 - 0.3e-6}] $t1 50e-9 25.5e-9 [cfg VDD]]
        lappend levels [dict create high [expr {$fraction > 0.5}] fraction $fraction \
            idd [mean_between $time [dict get $data ivdd] [expr {$t1 - 0.1e-6}] $t1]]
    }
    return $levels
}

#---- back-off walk ----------------------------------------------------------------
# Back-off as the logic takes it: from all segments on, the settled point of
# each count and the comparator's decisions, down to the first count whose
# decisions all find the amplitude low, or to the floor, where the logic
# takes no decision. The detector can trip below the settled amplitude and
# fall back under its trip there, so each count is also read on four levels
# that the start-up passes on its way up (rise, the largest share of high
# edges among them). A high level counts as a step. The detector settled
# within 0.25 us of the drive at tt and ff_cold, so 0.6 us levels read their
# last 0.3 us settled.
proc oscbench::walk {code} {
    set floor [dict get [logic FLOOR] FLOOR]
    set points [dict create]
    set amp {}
    for {set count 8} {$count >= $floor} {incr count -1} {
        set point [settle_bracketed df_$count $count $code $amp]
        set amp [dict get $point amp]
        if {$count > $floor} {
            set levels {}
            foreach ratio {0.4 0.55 0.7 0.85 1.0} {
                lappend levels [expr {$ratio * $amp}]
            }
            set read [decisions dec_$count $count $code $levels]
            set verdict [lindex $read end]
            set rise 0.0
            foreach level [lrange $read 0 end-1] {
                set rise [expr {max($rise, [dict get $level fraction])}]
                if {[dict get $level high]} {
                    dict set verdict high 1
                }
            }
            dict set verdict rise $rise
            dict set point verdict $verdict
        }
        dict set points $count $point
        if {$count == $floor || ![dict get $point verdict high]} {
            break
        }
    }
    return [dict create count $count floor $floor points $points]
}

#---- small-signal Zc --------------------------------------------------------------
# A 1 A AC current across the resonator terminals, motional arm removed.
proc oscbench::small_signal {name count code args} {
    variable f0
    set opt [dict merge {vtune 0.9 supply {vdd} temp {}} $args]
    set temperature {}
    if {[dict get $opt temp] ne ""} {
        set temperature "option temp=[measure::Number small_signal temperature [dict get $opt temp]]"
    }
    set text [join [list \
        [deck_head "small-signal Zc, count $count, code $code"] \
        [dut $count $code [dict get $opt vtune] [dict get $opt supply]] \
        "xres bxin bxout saw_static" \
        "vclk clk 0 0" \
        "iac bxout bxin dc 0 ac 1" \
        ".control" \
        $temperature \
        "ac lin 1 $f0 $f0" \
        "let zc = v(bxin) - v(bxout)" \
        "let zre = real(zc)" \
        "let zim = imag(zc)" \
        "echo \"zc_result \$&zre \$&zim\"" \
        ".endc" ".end"] \n]
    set out [run $name $text]
    if {![regexp {zc_result\s+(\S+)\s+(\S+)} $out -> re im] \
            || ![string is double -strict $re] || ![string is double -strict $im]} {
        error "small-signal run $name printed no Zc"
    }
    return [list $re $im]
}
