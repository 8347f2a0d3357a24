#------------------------------------------------------------------------------
# system.tcl   whole circuit with the back-off logic in Icarus
#------------------------------------------------------------------------------
source [file join [file dirname [info script]] lib oscbench.tcl]
source [file join [file dirname [info script]] lib system.tcl]

set code     4
set reset_at 100e-9
set clock    50e-9
set window   0.2e-6
set settling 3.5

# A first step that comes late, because amp_hi flickers near the threshold,
# would make the run too short to settle. 0.5 us of slack spares a second
# run for a step up to 10 clocks late.
set slack    0.5e-6

# Trapezoidal steps lower the envelope by about h squared. Against a 10 ps
# reference, 40 ps loses 2.5% of amplitude in 4.4 us and 25 ps 0.9%; 40 ps
# is kept for the run time (failure note on the system run time).
set max_step 40e-12

#---- whole-circuit deck -------------------------------------------------------
proc whole_circuit {name istart stop cosim} {
    global code reset_at max_step
    set dir [oscbench::cfg DIR]
    set segs {}
    set wires {}
    for {set k 7} {$k >= 0} {incr k -1} {
        lappend segs seg$k
        lappend wires "cseg$k seg$k 0 20f"
    }
    set trims {}
    for {set k 0} {$k < 3} {incr k} {
        set level [expr {($code >> $k) & 1 ? "{vdd}" : 0}]
        lappend trims "xtrim$k trim$k 0 logic_level level=$level"
    }
    set release [format %.6e $reset_at]
    set rise    [format %.6e [expr {$reset_at + 1e-9}]]
    return [join [list \
        [oscbench::deck_head "whole circuit with the back-off logic, code $code"] \
        $cosim \
        "" \
        "* supplies and pins" \
        "vdd vdd 0 {vdd}" \
        "vddck vddck 0 {vdd}" \
        "xdut vdd vddck 0 xin xout vtune trim2 trim1 trim0 iref [join $segs]\
            clk amp_hi ck_out saw_oscillator" \
        "xiref vdd iref iref_source" \
        "vtune vtune_src 0 0.9" \
        "rtune vtune_src vtune 1k" \
        {*}$trims \
        "" \
        "* PLL input on the clock" \
        "xckload ck_out 0 0 vddck vddck ckl sky130_fd_sc_hd__inv_4" \
        "cckwire ck_out 0 50f" \
        "" \
        "* package and resonator" \
        "xpin_a xin bxin 0 pin_package" \
        "xpin_b xout bxout 0 pin_package" \
        "xres bxin bxout saw_resonator istart=[format %.6e $istart]" \
        "" \
        "* 20 MHz clock and reset" \
        "vclk clk_src 0 pulse(0 {vdd} 0 1n 1n 24n 50n)" \
        "rclk clk_src clk 100" \
        "vrst rst_src 0 pwl(0 0 $release 0 $rise {vdd})" \
        "rrst rst_src rst_n 100" \
        "" \
        "* back-off logic and its wires" \
        "xlogic clk rst_n amp_hi [join [lreverse $segs]] vdd 0 logic_cosim" \
        "camp_hi amp_hi 0 20f" \
        "crst rst_n 0 20f" \
        {*}$wires \
        "" \
        "* KLU is about 8% faster here and agrees with Sparse within 0.2%." \
        ".option klu" \
        ".control" \
        "* Any XSPICE device cuts trtol to 1 unless xtrtol is set." \
        "set xtrtol=7" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "save i(v.xres.vstart) v(xdut.vgate) [join $segs]" \
        "tran 1n [format %.6e $stop] 0 [format %.6e $max_step]" \
        "let imot = i(v.xres.vstart)" \
        "let vgate = v(xdut.vgate)" \
        "wrdata [file join $dir $name.motional.txt] imot vgate" \
        "linearize [join $segs]" \
        "wrdata [file join $dir $name.segments.txt] [join [lreverse $segs]]" \
        "rusage time tranpoints" \
        ".endc" \
        ".end"] \n]
}

if {[catch {
    oscbench::setup
    set dir [oscbench::cfg DIR]
    set vdd [oscbench::cfg VDD]

    # compiled logic
    set source [file join $oscbench::root rtl backoff.sv]
    set vvp [file join $oscbench::root build rtl backoff.vvp]
    if {![file isfile $vvp]} {
        error "no $vvp; compile it first with\
            iverilog -g2012 -o build/rtl/backoff.vvp rtl/backoff.sv"
    }
    if {[file mtime $vvp] < [file mtime $source]} {
        error "$vvp is older than $source; compile it again"
    }
    file copy -force $vvp [file join $dir backoff.vvp]
    set logic [oscbench::logic {IGNORE START_COUNT STEP_WAIT SYNC_STAGES FLOOR}]
    dict with logic {}
    set fh [open [file join $oscbench::root benches logic_cosim.inc]]
    set cosim [system::logic_deck [read $fh] backoff.vvp]
    close $fh

    # Icarus takes the vvp name relative to the working folder.
    cd $dir

    # settled amplitude with every segment on, and the envelope time
    # constant there and one count down
    set point [oscbench::settle_bracketed settle_8 8 $code]
    set istart [dict get $point amp]
    set below [oscbench::settle_bracketed settle_7 7 $code $istart]
    set tau [expr {max([dict get $point tau], [dict get $below tau])}]
    oscbench::figure settle_ma [expr {$istart * 1e3}]
    oscbench::figure tau_us [expr {$tau * 1e6}]

    # whole-circuit run
    # It lasts until the logic has held and 3.5 envelope time constants have
    # passed since its last step. A part that steps later than the run
    # allows is run again for longer.
    lassign [system::decision_times $reset_at $clock [expr {$IGNORE + $SYNC_STAGES}] \
        $START_COUNT $STEP_WAIT] earliest second
    set wait [expr {$STEP_WAIT * $clock}]
    set stop [expr {max($second + 2 * $clock, $earliest + $settling * $tau) + $slack}]
    set long_enough 0
    for {set attempt 0} {$attempt <= 8 - $FLOOR} {incr attempt} {
        oscbench::run system [whole_circuit system $istart $stop $cosim]
        set data [measure::read_wrdata [file join $dir system.segments.txt]]
        set time [measure::column $data time]
        set segments {}
        for {set k 0} {$k < 8} {incr k} {
            lappend segments [measure::column $data seg$k]
        }
        set times [system::step_times $time $segments $vdd]
        set steps [llength $times]
        set needed $stop
        if {$steps > 0} {
            set needed [expr {[lindex $times end]
                + max($wait + 2 * $clock, $settling * $tau)}]
        }
        if {$needed <= $stop} {
            set long_enough 1
            break
        }
        set stop [expr {$needed + $slack}]
    }
    if {!$long_enough} {
        error "the logic still stepped after $attempt longer runs"
    }
    oscbench::figure run_us [expr {$stop * 1e6}]

    # back-off steps
    # The segment pins sit low at the operating point, because the bridges
    # start low before Icarus runs, and come on within 1 ns. That rise is not
    # a step.
    # Icarus that cannot load its file leaves every pin low and ngspice runs on.
    if {[system::count_at $time $segments $vdd $reset_at] != 8} {
        error "the logic did not enable every segment by the end of reset"
    }
    lassign [measure::count_steps $time $segments $vdd] counted count
    if {$counted != $steps} {
        error "$counted steps counted but $steps step times found"
    }
    if {$steps > 0 && [lindex $times 0] < $earliest} {
        error "a step at [lindex $times 0] s, before the logic can take one"
    }

    # motional current at both ends of the run, and the varactor gate bias
    # idle (operating point) and under the settled swing
    # The pins kick vgate for about 1 us when the run starts at full swing,
    # so its start is taken at the operating point.
    set data [measure::read_wrdata [file join $dir system.motional.txt]]
    set time [measure::column $data time]
    set imot [measure::column $data imot]
    set start [system::amplitude $time $imot 0 $window]
    set end [system::amplitude $time $imot [expr {$stop - $window}] $stop]
    set vgate [measure::column $data vgate]
    set vgateStart [lindex $vgate 0]
    set vgateEnd [oscbench::mean_between $time $vgate [expr {$stop - $window}] $stop]

    oscbench::figure backoff_steps $steps
    oscbench::figure stop_count $count
    if {$steps > 0} {
        oscbench::figure first_step_us [expr {[lindex $times 0] * 1e6}]
    }
    oscbench::figure amp_start_ma [expr {$start * 1e3}]
    oscbench::figure amp_end_ma [expr {$end * 1e3}]
    oscbench::figure amp_hold [expr {$end / $start}]
    oscbench::figure vgate_start_v $vgateStart
    oscbench::figure vgate_end_v $vgateEnd
    oscbench::figure vgate_shift_mv [expr {($vgateEnd - $vgateStart) * 1e3}]
} message]} {
    puts stderr "system: $message"
    exit 1
}
