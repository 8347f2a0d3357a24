#------------------------------------------------------------------------------
# model.tcl   envelope model fitted at the corner, run with the logic
#------------------------------------------------------------------------------
source [file join [file dirname [info script]] lib oscbench.tcl]
source [file join [file dirname [info script]] lib system.tcl]
source [file join [file dirname [info script]] lib envelope.tcl]

set code    4
set enable  1e-6
set run     150e-6

# vtune sits at mid-range unless a record sets it (signoff sim --at vtune=0)
set vtune   0.9
if {[info exists ::env(SIGNOFF_VTUNE)] && $::env(SIGNOFF_VTUNE) ne ""} {
    set vtune $::env(SIGNOFF_VTUNE)
}

# Table grid of the model. The first step is short, because the circuit
# starts there from its operating point and a small drive moves no bias.
set amps    {0.1e-3 1e-3 2.5e-3 4e-3 5.5e-3 8e-3}
set dwells  {0.1e-6 0.15e-6 0.15e-6 0.15e-6 0.15e-6 0.15e-6}
set step    50e-12

# The growth of ln A over 1 us from the thermal level, still far below the
# first table point, gives the model's own small-signal -Re(Zc).
set growth  {2e-6 3e-6}

#---- model card -----------------------------------------------------------------
proc model_card {file tables} {
    set fh [open $file w]
    puts $fh "* envelope model fitted by benches/model.tcl at corner [oscbench::cfg CORNER]"
    puts $fh ".model envelope saw_envelope vhigh=[oscbench::cfg VDD]"
    dict for {name value} $tables {
        puts $fh "+ $name=[format %.6g $value]"
    }
    close $fh
}

#---- model deck ----------------------------------------------------------------
proc model_deck {card cosim started} {
    global enable run growth
    set vdd  [oscbench::cfg VDD]
    set on   [format %.6e $enable]
    set rise [format %.6e [expr {$enable + 1e-9}]]
    set stop [format %.6e [expr {$enable + $run}]]
    set segs {}
    set levels {}
    for {set k 0} {$k < 8} {incr k} {
        lappend segs seg$k
        lappend levels v(seg$k)
    }
    lassign $growth from to
    set lines [list \
        "* envelope model with the back-off logic" \
        ".param vdd=$vdd" \
        $cosim \
        ".include $card" \
        "" \
        "* power-up: enable and reset released together" \
        "venable enable 0 pwl(0 0 $on 0 $rise 1)" \
        "vrst rst_src 0 pwl(0 0 $on 0 $rise {vdd})" \
        "rrst rst_src rst_n 100" \
        "vclk clk_src 0 pulse(0 {vdd} 0 1n 1n 24n 50n)" \
        "rclk clk_src clk 100" \
        "" \
        "nrun enable count amp phase amp_hi envelope" \
        "xlogic clk rst_n amp_hi [join $segs] vdd 0 logic_cosim" \
        "bcount count 0 v=([join $levels +])/{vdd}" \
        "" \
        "* each count held, for the small-signal growth"]
    foreach count {8 7} {
        lappend lines "vcount$count count$count 0 $count" \
            "nfix$count enable count$count amp$count phase$count hi$count envelope"
    }
    lappend lines \
        ".control" \
        "set xtrtol=7" \
        "tran 10n $stop 0 10n" \
        "meas tran final find v(amp) at=$stop" \
        "meas tran before find v(amp) at=[format %.6e [expr {$enable + $run - 10e-6}]]" \
        "meas tran count_end find v(count) at=$stop" \
        "echo \"model_result final \$&final\"" \
        "echo \"model_result before \$&before\"" \
        "echo \"model_result count_end \$&count_end\"" \
        "* An amplitude that never rises has no 90% crossing to find." \
        "if final > [format %.6e $started]" \
        "  let relative = v(amp) / final" \
        "  meas tran t90 when relative=0.9 rise=last" \
        "  echo \"model_result t90 \$&t90\"" \
        "end"
    foreach count {8 7} {
        lappend lines \
            "let log$count = ln(v(amp$count))" \
            "meas tran from$count find log$count at=[format %.6e [expr {$enable + $from}]]" \
            "meas tran to$count find log$count at=[format %.6e [expr {$enable + $to}]]" \
            "echo \"model_result growth$count \$&from$count \$&to$count\""
    }
    lappend lines \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "linearize v(amp) v(count) v(phase)" \
        "wrdata [file join [oscbench::cfg DIR] model_record.txt] v(amp) v(count) v(phase)" \
        ".endc" ".end"
    return [join $lines \n]
}

if {[catch {
    oscbench::setup
    set dir [oscbench::cfg DIR]
    set temp [oscbench::cfg TEMP]

    set osdi [file join $oscbench::root build model saw_envelope.osdi]
    set vvp  [file join $oscbench::root build rtl backoff.vvp]
    foreach built [list $osdi $vvp] {
        if {![file isfile $built]} {
            error "no $built; build it first with make model rtl"
        }
    }
    file copy -force $vvp [file join $dir backoff.vvp]
    set fh [open [file join $oscbench::root benches logic_cosim.inc]]
    set cosim [system::logic_deck [read $fh] backoff.vvp]
    close $fh
    set floor [dict get [oscbench::logic FLOOR] FLOOR]
    if {$floor != 7} {
        error "the model holds tables for counts 8 and 7, and FLOOR is $floor"
    }

    oscbench::figure vtune_v [measure::Number model vtune $vtune]

    # small signal of each count
    # From the thermal level every segment is on, so a part whose
    # small-signal -Re(Zc) at 8 segments lies below Rs decays whatever its
    # large-signal tables, and is not fitted.
    foreach count {8 7} {
        set zc [oscbench::small_signal ac_$count $count $code vtune $vtune]
        dict set ac $count [expr {-[lindex $zc 0]}]
        oscbench::figure zc_ac_ohm_$count [dict get $ac $count]
    }
    if {[dict get $ac 8] <= $oscbench::rs} {
        puts stderr "model: no start-up, since -Re(Zc) at 8 segments is\
            [format %.3g [dict get $ac 8]] ohm against Rs $oscbench::rs ohm;\
            t90_us is printed as the run length"
        oscbench::figure t90_us [expr {$run * 1e6}]
        exit 0
    }

    # describing-function runs of each count
    set tables [dict create]
    set k 0
    foreach a $amps {
        dict set tables a[incr k] $a
    }
    foreach count {8 7} {
        set df [oscbench::df df_$count $count $code amps $amps dwell $dwells \
            vtune $vtune step $step]
        set k 0
        foreach negre [dict get $df negre] x [dict get $df x] held [dict get $df held] {
            incr k
            dict set tables r${count}_$k $negre
            dict set tables x${count}_$k $x
            dict set tables d${count}_$k $held
        }
    }
    set fh [open [file join $dir model_tables.txt] w]
    puts $fh "amp_a neg_re_8 neg_re_7 x_8 x_7 held_8 held_7"
    for {set k 1} {$k <= [llength $amps]} {incr k} {
        puts $fh [join [lmap name [list a$k r8_$k r7_$k x8_$k x7_$k d8_$k d7_$k] \
            {dict get $tables $name}]]
    }
    close $fh

    # the model with the logic, from the thermal level
    set fh [open [file join $dir .spiceinit] a]
    puts $fh "osdi $osdi"
    close $fh
    set card [file join $dir model_card.spice]
    model_card $card $tables
    set thermal [expr {1e3 * sqrt(1.380649e-23 * ($temp + 273.15) / $oscbench::ls)}]
    set started [expr {100 * $thermal}]
    set out [oscbench::run model_run [model_deck $card $cosim $started]]

    lassign [envelope::result $out final] final
    lassign [envelope::result $out before] before
    lassign [envelope::result $out count_end] count_end
    if {$final eq "" || $before eq "" || $count_end eq ""} {
        error "the model run printed no final amplitude or count"
    }
    set t90 [envelope::result $out t90]
    if {$final <= $started} {
        # No start: the amplitude decays from the thermal level, so t90 is
        # only known to exceed the run.
        puts stderr "model: no start-up within [expr {$run * 1e6}] us\
            (final amplitude $final mA); t90_us is printed as the run length"
        set t90 [expr {$enable + $run}]
    } elseif {abs($final / $before - 1) > 0.01} {
        # A part with little margin still grows at the end of the run, so
        # its t90 is not decided and the run length is printed, which fails.
        puts stderr "model: not settled within [expr {$run * 1e6}] us\
            ($before mA then $final mA); t90_us is printed as the run length"
        set t90 [expr {$enable + $run}]
    } elseif {$t90 eq ""} {
        error "the model run gave no 90% crossing"
    }
    oscbench::figure t90_us [expr {($t90 - $enable) * 1e6}]
    oscbench::figure settled_ma $final
    oscbench::figure stop_count [expr {round($count_end)}]
    oscbench::figure steps [expr {8 - round($count_end)}]

    # small-signal agreement at each count
    set errors {}
    lassign $growth from to
    foreach count {8 7} {
        set logs [envelope::result $out growth$count 2]
        if {$logs eq ""} {
            error "the model run printed no growth at count $count"
        }
        lassign $logs low high
        set negre [envelope::growth_negre $low $high [expr {$to - $from}] \
            $oscbench::ls $oscbench::rs]
        set transistor [dict get $ac $count]
        oscbench::figure zc_model_ohm_$count $negre
        lappend errors [expr {100.0 * abs($negre - $transistor) / abs($transistor)}]
    }
    oscbench::figure zc_err_pct [lindex [measure::worst $errors max] 0]
} message]} {
    puts stderr "model: $message"
    exit 1
}
