#------------------------------------------------------------------------------
# backoff.tcl   back-off walk and the negative resistance where it stops
#------------------------------------------------------------------------------
source [file join [file dirname [info script]] lib oscbench.tcl]

set code  4
set floor 4

proc report {name value} {
    puts [format "%s = %.6g" $name $value]
}

if {[catch {
    oscbench::setup
    set count 8
    set amp {}
    while 1 {
        set point [oscbench::settle_bracketed df_$count $count $code $amp]
        set amp [dict get $point amp]
        set verdict [oscbench::decision dec_$count $count $code $amp length 0.8e-6]
        report amp_ma_$count [expr {$amp * 1e3}]
        report theta_pi_$count [dict get $point theta]
        report x_ohm_$count [dict get $point x]
        report amp_hi_$count [dict get $verdict fraction]
        if {![dict get $verdict high] || $count == $floor} {
            break
        }
        incr count -1
    }
    set zc [oscbench::small_signal ac_$count $count $code]
    report stop_count $count
    report steps [expr {8 - $count}]
    report neg_re_ohm [expr {-[lindex $zc 0]}]
    report core_ma [expr {[dict get $verdict idd] * 1e3}]
} message]} {
    puts stderr "backoff: $message"
    exit 1
}
