#------------------------------------------------------------------------------
# tuning.tcl   varactor pull each side of mid-range
#------------------------------------------------------------------------------
source [file join [file dirname [info script]] lib pull.tcl]

set count 7
set code  4

# The bank is smallest at vtune = 0 V, where -Re(Zc) is largest and the
# amplitude settles about 2 mA higher, so that end starts on its own list.
set amps [dict create \
    low  {4e-3 5e-3 6e-3 7e-3 8e-3} \
    mid  {2.5e-3 3.5e-3 4.5e-3 5.5e-3} \
    high {2.5e-3 3.5e-3 4.5e-3 5.5e-3}]

if {[catch {
    oscbench::setup
    pull::figure count $count
    pull::figure code $code

    # settled point at mid-range and both ends
    set ends [dict create low 0.0 mid 0.9 high [oscbench::cfg VDD]]
    set x [dict create]
    dict for {end vtune} $ends {
        set point [pull::settle df_$end $count $code vtune $vtune \
            amps [dict get $amps $end]]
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
