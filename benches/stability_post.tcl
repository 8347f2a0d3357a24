#------------------------------------------------------------------------------
# stability_post.tcl   gain margins of the sustaining loop and pbias
#------------------------------------------------------------------------------
source [file join [file dirname [info script]] lib loop.tcl]
source [file join [file dirname [info script]] lib system.tcl]

proc report {name value} {
    puts [format "%s = %.6g" $name $value]
}

# largest |gain| in dB
proc peak_db {gains} {
    set peak {}
    foreach gain $gains {
        set db [expr {20.0 * log10([measure::cabs $gain])}]
        if {$peak eq {} || $db > $peak} {
            set peak $db
        }
    }
    return $peak
}

if {[catch {
    set dir $::env(SIGNOFF_DIR)
    loop::check_log [file join $dir run.log]

    # sustaining loop at vtune 0 V, 0.9 V and vdd (ends 0, 1, 2), all
    # segments on and then the floor count
    # A case whose phase never returns to zero has no defined margin. It
    # carries the margin at the point nearest zero phase and is counted in
    # uncrossed_cases.
    set margins {}
    set frequencies {}
    set uncrossed 0
    set floor [dict get [system::rtl_parameters [read [set fh [open rtl/backoff.sv]]] FLOOR] FLOOR]
    close $fh
    set cases {}
    foreach end {0 1 2} {
        foreach count [list 8 $floor] {
            foreach code {0 1 2 3 4 5 6 7} {
                set tag t${end}_n${count}_c${code}
                set data [loop::read_loop_gain \
                    [file join $dir loop_v_$tag.txt] [file join $dir loop_i_$tag.txt] \
                    {v(bres) v(bxin)} {i(vreturn) i(vinject)}]
                set margin [loop::gain_margin [dict get $data frequency] [dict get $data gain]]
                lappend margins [dict get $margin margin]
                lappend frequencies [dict get $margin frequency]
                lappend cases [list $end $count $code]
                if {![dict get $margin crossed]} {
                    incr uncrossed
                }
            }
        }
    }
    lassign [loop::worst_margin $margins] worst index
    lassign [lindex $cases $index] worstEnd worstCount worstCode

    # pbias loop
    # The break joins two one-ports, the bias output and the stage bias
    # resistors, so Tv Ti = 1 and the double-injection T vanishes. The loop
    # gain there is Tv = -Zbias/Zstages, the ratio of the two impedances.
    set data [loop::read_loop_gain [file join $dir pbias_v.txt] \
        [file join $dir pbias_i.txt] {v(pbias) v(pcore)} {i(vpreturn) i(vpinject)}]
    set pbias [loop::gain_margin [dict get $data frequency] [dict get $data tv]]
    set peak    [peak_db [dict get $data tv]]
    set through [peak_db [dict get $data gain]]

    report gain_margin_db $worst
    report worst_vtune_end $worstEnd
    report worst_count $worstCount
    report worst_code $worstCode
    report crossing_mhz [expr {[lindex $frequencies $index] / 1e6}]
    report uncrossed_cases $uncrossed
    report pbias_margin_db [dict get $pbias margin]
    report pbias_crossed [dict get $pbias crossed]
    report pbias_peak_db $peak
    report pbias_through_db $through
} message]} {
    puts stderr "stability: $message"
    exit 1
}
