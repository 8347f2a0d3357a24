#------------------------------------------------------------------------------
# pushing.tcl   frequency pushing over the supply range
#------------------------------------------------------------------------------
source [file join [file dirname [info script]] lib pull.tcl]

set code     4
set supplies {1.62 1.98}
set ratios   {0.7 0.85 1.0 1.2}

# The reactance curves across the coarse grid, so it is read again on four
# levels 6% apart around each settled amplitude. The first level is held
# 1 us and the others 0.5 us, because at 0.25 us the slow bias nodes had
# not settled and pushing read about 0.3 ppm/V low at ss_hot.
set fine   {0.91 0.97 1.03 1.09}
set dwells {1e-6 0.5e-6 0.5e-6 0.5e-6}

if {[catch {
    oscbench::setup

    # this corner's own stop count
    set walk [oscbench::walk $code]
    set count [dict get $walk count]
    set own [dict get $walk points $count]
    pull::figure count $count
    pull::figure code $code

    # settled point at each supply
    # The walk's point stands where the corner's supply is one of the two.
    set points {}
    foreach supply $supplies {
        set tag [string map {. p} $supply]
        if {abs($supply - [oscbench::cfg VDD]) < 1e-6} {
            set coarse $own
        } else {
            set amps {}
            foreach ratio $ratios {
                lappend amps [expr {$ratio * [dict get $own amp]}]
            }
            set coarse [pull::settle df_$tag $count $code \
                supply $supply vtune 0.9 amps $amps]
        }

        # fine read around the settled amplitude
        set amps {}
        foreach ratio $fine {
            lappend amps [expr {$ratio * [dict get $coarse amp]}]
        }
        set point [pull::settle fine_$tag $count $code \
            supply $supply vtune 0.9 amps $amps dwell $dwells]
        lappend points $point
        pull::figure amp_ma_$tag [expr {[dict get $point amp] * 1e3}]
        pull::figure x_ohm_$tag [dict get $point x]
        pull::figure theta_pi_$tag [dict get $point theta]
        pull::figure theta_deg_$tag [expr {[dict get $point theta] * 180.0}]
    }

    lassign $points low high
    pull::figure theta_shift_deg \
        [expr {([dict get $high theta] - [dict get $low theta]) * 180.0}]
    pull::figure ppm_per_v [pull::pushing [dict get $low x] [dict get $high x] \
        {*}$supplies $oscbench::ls $oscbench::f0]
} message]} {
    puts stderr "pushing: $message"
    exit 1
}
