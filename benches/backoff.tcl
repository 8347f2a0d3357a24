#------------------------------------------------------------------------------
# backoff.tcl   back-off walk and the negative resistance where it stops
#------------------------------------------------------------------------------
source [file join [file dirname [info script]] lib oscbench.tcl]

set code 4

# The count is held until reset, so the count reached at each corner is also
# judged at both ends of the temperature range.
set ends {cold -30 hot 85}

if {[catch {
    oscbench::setup

    # walk down while the comparator sees amplitude
    # A part with no start-up margin at 8 segments never oscillates, so the
    # comparator stays low and the logic holds all 8. The walk's error is
    # then the part's state, and the small-signal figures below show it.
    if {[catch {oscbench::walk $code} walk]} {
        if {![string match "*no start-up margin*" $walk]} {
            error $walk
        }
        puts stderr "backoff: no settled amplitude at 8 segments, so the logic holds 8"
        set walk [dict create count 8 floor [dict get [oscbench::logic FLOOR] FLOOR] \
            points [dict create]]
    }
    set count [dict get $walk count]
    set floor [dict get $walk floor]
    dict for {visited point} [dict get $walk points] {
        oscbench::figure amp_ma_$visited [expr {[dict get $point amp] * 1e3}]
        oscbench::figure theta_pi_$visited [dict get $point theta]
        oscbench::figure x_ohm_$visited [dict get $point x]
        oscbench::figure tau_us_$visited [expr {[dict get $point tau] * 1e6}]
        if {[dict exists $point verdict]} {
            oscbench::figure amp_hi_$visited [dict get $point verdict fraction]
            oscbench::figure amp_hi_rise_$visited [dict get $point verdict rise]
        }
    }
    oscbench::figure stop_count $count
    oscbench::figure steps [expr {8 - $count}]
    if {[dict exists $walk points $count verdict]} {
        oscbench::figure core_ma [expr {[dict get $walk points $count verdict idd] * 1e3}]
    } elseif {[dict exists $walk points $count]} {
        oscbench::figure core_ma [expr {[dict get $walk points $count idd] * 1e3}]
    }

    # small signal at the stop count, one below it and the floor
    set next [expr {max($count - 1, $floor)}]
    foreach {figure at} [list neg_re_ohm $count neg_re_next_ohm $next neg_re_floor_ohm $floor] {
        set zc [oscbench::small_signal ac_$at $at $code]
        oscbench::figure $figure [expr {-[lindex $zc 0]}]
    }

    # held count at each end of the temperature range
    dict for {end temp} $ends {
        set zc [oscbench::small_signal ac_${end}_$count $count $code temp $temp]
        oscbench::figure ${end}_neg_re_ohm [expr {-[lindex $zc 0]}]
    }
} message]} {
    puts stderr "backoff: $message"
    exit 1
}
