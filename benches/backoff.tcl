#------------------------------------------------------------------------------
# backoff.tcl   back-off walk and the negative resistance where it stops
#------------------------------------------------------------------------------
source [file join [file dirname [info script]] lib oscbench.tcl]

set code 4

# The count reached cold is held until reset, so the cold corners also judge
# it at the hot end of the range.
set hot 85

if {[catch {
    oscbench::setup
    set floor [dict get [oscbench::logic FLOOR] FLOOR]

    # walk down while the comparator sees amplitude
    set count 8
    set amp {}
    while 1 {
        set point [oscbench::settle_bracketed df_$count $count $code $amp]
        set amp [dict get $point amp]
        set verdict [oscbench::decision dec_$count $count $code $amp length 0.8e-6]
        oscbench::figure amp_ma_$count [expr {$amp * 1e3}]
        oscbench::figure theta_pi_$count [dict get $point theta]
        oscbench::figure x_ohm_$count [dict get $point x]
        oscbench::figure tau_us_$count [expr {[dict get $point tau] * 1e6}]
        oscbench::figure amp_hi_$count [dict get $verdict fraction]
        if {![dict get $verdict high] || $count == $floor} {
            break
        }
        incr count -1
    }
    oscbench::figure stop_count $count
    oscbench::figure steps [expr {8 - $count}]
    oscbench::figure core_ma [expr {[dict get $verdict idd] * 1e3}]

    # small signal at the stop count, one below it and the floor
    set next [expr {max($count - 1, $floor)}]
    foreach {figure at} [list neg_re_ohm $count neg_re_next_ohm $next neg_re_floor_ohm $floor] {
        set zc [oscbench::small_signal ac_$at $at $code]
        oscbench::figure $figure [expr {-[lindex $zc 0]}]
    }

    # warm after a cold back-off
    if {[oscbench::cfg TEMP] < 0} {
        set zc [oscbench::small_signal ac_warm_$count $count $code temp $hot]
        oscbench::figure warm_neg_re_ohm [expr {-[lindex $zc 0]}]
    }
} message]} {
    puts stderr "backoff: $message"
    exit 1
}
