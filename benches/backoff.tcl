#------------------------------------------------------------------------------
# backoff.tcl   back-off walk and the negative resistance where it stops
#------------------------------------------------------------------------------
source [file join [file dirname [info script]] lib oscbench.tcl]

set code  4
set floor 4

if {[catch {
    oscbench::setup
    set count 8
    set amp {}
    while 1 {
        set point [oscbench::settle_bracketed df_$count $count $code $amp]
        set amp [dict get $point amp]
        set verdict [oscbench::decision dec_$count $count $code $amp length 0.8e-6]
        oscbench::figure amp_ma_$count [expr {$amp * 1e3}]
        oscbench::figure theta_pi_$count [dict get $point theta]
        oscbench::figure x_ohm_$count [dict get $point x]
        oscbench::figure amp_hi_$count [dict get $verdict fraction]
        if {![dict get $verdict high] || $count == $floor} {
            break
        }
        incr count -1
    }
    set zc [oscbench::small_signal ac_$count $count $code]
    oscbench::figure stop_count $count
    oscbench::figure steps [expr {8 - $count}]
    oscbench::figure neg_re_ohm [expr {-[lindex $zc 0]}]
    oscbench::figure core_ma [expr {[dict get $verdict idd] * 1e3}]
} message]} {
    puts stderr "backoff: $message"
    exit 1
}
