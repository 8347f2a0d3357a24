#------------------------------------------------------------------------------
# backoff.tcl   back-off walk and the negative resistance where it stops
#------------------------------------------------------------------------------
source [file join [file dirname [info script]] lib oscbench.tcl]

set code 4

# The count is held until reset, so the count reached at each corner is also
# judged at the hot end of the range.
set hot 85

if {[catch {
    oscbench::setup

    # walk down while the comparator sees amplitude
    set walk [oscbench::walk $code]
    set count [dict get $walk count]
    set floor [dict get $walk floor]
    dict for {visited point} [dict get $walk points] {
        oscbench::figure amp_ma_$visited [expr {[dict get $point amp] * 1e3}]
        oscbench::figure theta_pi_$visited [dict get $point theta]
        oscbench::figure x_ohm_$visited [dict get $point x]
        oscbench::figure tau_us_$visited [expr {[dict get $point tau] * 1e6}]
        if {[dict exists $point verdict]} {
            oscbench::figure amp_hi_$visited [dict get $point verdict fraction]
        }
    }
    oscbench::figure stop_count $count
    oscbench::figure steps [expr {8 - $count}]
    set stop [dict get $walk points $count]
    if {[dict exists $stop verdict]} {
        oscbench::figure core_ma [expr {[dict get $stop verdict idd] * 1e3}]
    } else {
        oscbench::figure core_ma [expr {[dict get $stop idd] * 1e3}]
    }

    # small signal at the stop count, one below it and the floor
    set next [expr {max($count - 1, $floor)}]
    foreach {figure at} [list neg_re_ohm $count neg_re_next_ohm $next neg_re_floor_ohm $floor] {
        set zc [oscbench::small_signal ac_$at $at $code]
        oscbench::figure $figure [expr {-[lindex $zc 0]}]
    }

    # held count at the hot end
    set zc [oscbench::small_signal ac_hot_$count $count $code temp $hot]
    oscbench::figure hot_neg_re_ohm [expr {-[lindex $zc 0]}]
} message]} {
    puts stderr "backoff: $message"
    exit 1
}
