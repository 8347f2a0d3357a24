#------------------------------------------------------------------------------
# tuning.tcl   varactor pull each side of mid-range
#------------------------------------------------------------------------------
source [file join [file dirname [info script]] lib pull.tcl]

set code 4

# The bank is smallest at vtune = 0 V, where -Re(Zc) is largest and the
# amplitude settles higher, so each end starts on its own list, in parts of
# the settled amplitude at mid-range.
set ratios [dict create \
    low  {0.8 1.0 1.25 1.55} \
    high {0.6 0.8 1.0 1.25}]

if {[catch {
    oscbench::setup

    # this corner's own stop count, settled at mid-range
    set walk [oscbench::walk $code]
    set count [dict get $walk count]
    set mid [dict get $walk points $count]
    pull::figure count $count
    pull::figure code $code
    pull::figure amp_ma_mid [expr {[dict get $mid amp] * 1e3}]
    pull::figure x_ohm_mid [dict get $mid x]

    # settled point at both ends
    set ends [dict create low 0.0 high [oscbench::cfg VDD]]
    set x [dict create mid [dict get $mid x]]
    dict for {end vtune} $ends {
        set amps {}
        foreach ratio [dict get $ratios $end] {
            lappend amps [expr {$ratio * [dict get $mid amp]}]
        }
        set point [pull::settle df_$end $count $code vtune $vtune amps $amps]
        dict set x $end [dict get $point x]
        pull::figure amp_ma_$end [expr {[dict get $point amp] * 1e3}]
        pull::figure x_ohm_$end [dict get $point x]
    }

    # pulls from mid-range
    set ppm [dict create]
    foreach end {low high} {
        dict set ppm $end [measure::ppm_from_reactance [dict get $x mid] \
            [dict get $x $end] $oscbench::ls $oscbench::f0]
    }
    pull::figure ppm_to_0v [dict get $ppm low]
    pull::figure ppm_to_vdd [dict get $ppm high]
    pull::figure ppm_each_side [pull::each_side [dict get $ppm low] [dict get $ppm high]]
} message]} {
    puts stderr "tuning: $message"
    exit 1
}
