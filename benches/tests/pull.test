# ============================================================================
# pull.test    Known-answer and bad-input tests of pull.tcl
# ============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. lib pull.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# 1 ppm of 622.31 MHz is 0.276115 ohm with Ls = 35.308 uH.
set f0 622.31e6
set ls 35.308e-6
set ohmPerPpm 0.276115

# ============================================================================
# figure
# ============================================================================

test figure-1.1 {name and value as signoff reads them} -body {
    pull::figure ppm_per_v 17.2144
} -output "ppm_per_v = 17.2144\n"

test figure-1.2 {six significant digits} -body {
    pull::figure x_ohm_1p62 -0.954153271
} -output "x_ohm_1p62 = -0.954153\n"

test figure-2.1 {nan is refused} -body {
    pull::figure pn_100k_dbc nan
} -returnCodes error -match glob -result {figure: pn_100k_dbc is not a finite number*}

test figure-2.2 {garbled value} -body {
    pull::figure total_ma 12mA
} -returnCodes error -match glob -result {figure: total_ma is not a finite number*}

test figure-2.3 {a name signoff cannot read} -body {
    pull::figure "ppm per V" 1.0
} -returnCodes error -result {figure: "ppm per V" is not a figure name}

# ============================================================================
# pushing
# ============================================================================

# 10 ppm over 0.36 V is 27.78 ppm/V
test pushing-1.1 {reactance falling with supply} -body {
    near [pull::pushing 0.0 [expr {-10 * $ohmPerPpm}] 1.62 1.98 $ls $f0] 27.778 0.01
} -result 1

test pushing-1.2 {the magnitude does not depend on the sign} -body {
    near [pull::pushing 1.0 [expr {1.0 + 10 * $ohmPerPpm}] 1.62 1.98 $ls $f0] 27.778 0.01
} -result 1

test pushing-1.3 {a supply span of 0.18 V doubles the figure} -body {
    near [pull::pushing 0.0 [expr {-10 * $ohmPerPpm}] 1.80 1.98 $ls $f0] 55.556 0.01
} -result 1

test pushing-2.1 {supplies in the wrong order} -body {
    pull::pushing 0.0 -1.0 1.98 1.62 $ls $f0
} -returnCodes error -result {pushing: the high supply 1.62 is not above 1.98}

test pushing-2.2 {garbled reactance} -body {
    pull::pushing 0.0 abc 1.62 1.98 $ls $f0
} -returnCodes error -match glob -result {ppm_from_reactance: x2 is not a finite number*}

# ============================================================================
# each_side
# ============================================================================

test each_side-1.1 {frequency falling with vtune, the high side smaller} -body {
    pull::each_side 31.9 -7.8
} -result 7.8

test each_side-1.2 {frequency falling with vtune, the low side smaller} -body {
    pull::each_side 7.8 -31.9
} -result 7.8

test each_side-1.3 {frequency rising with vtune} -body {
    list [pull::each_side -12.5 20.0] [pull::each_side -20.0 12.5]
} -result {12.5 12.5}

test each_side-1.4 {a folded curve comes out negative} -body {
    list [pull::each_side 15.0 3.0] [pull::each_side -3.0 -15.0]
} -result {-3.0 -3.0}

test each_side-2.1 {missing pull} -body {
    pull::each_side 12.0 ""
} -returnCodes error -match glob -result {each_side: the pull to the high end is not a finite number*}

# ============================================================================
# reactance_slope and loaded_q
# ============================================================================

# X = 4 ohm + 2 pi f 1e-8 ohm s, unevenly spaced
test reactance_slope-1.1 {straight line} -body {
    set frequencies {612e6 615e6 622e6 630e6 632e6}
    set reactances {}
    foreach f $frequencies {
        lappend reactances [expr {4.0 + 2 * 3.14159265358979 * $f * 1e-8}]
    }
    near [pull::reactance_slope $frequencies $reactances] 1e-8 1e-12
} -result 1

test reactance_slope-1.2 {a falling reactance gives a negative slope} -body {
    near [pull::reactance_slope {1e6 2e6} [list 0.0 [expr {-2 * 3.14159265358979}]]] -1e-6 1e-12
} -result 1

test reactance_slope-2.1 {frequencies out of order} -body {
    pull::reactance_slope {2e6 1e6} {0.0 1.0}
} -returnCodes error -match glob -result {reactance_slope: the frequencies do not ascend*}

test reactance_slope-2.2 {unequal lists} -body {
    pull::reactance_slope {1e6 2e6 3e6} {0.0 1.0}
} -returnCodes error -result {reactance_slope: 3 frequencies but 2 reactances}

test reactance_slope-2.3 {garbled reactance} -body {
    pull::reactance_slope {1e6 2e6} {0.0 x}
} -returnCodes error -match glob -result {reactance_slope: the reactance list holds*}

# w0 Ls / Rs = 3910.06e6 * 35.308e-6 / 12.89 = 10710.4
test loaded_q-1.1 {a flat circuit leaves the unloaded Q} -body {
    near [pull::loaded_q 0.0 $ls 12.89 $f0] 10710.4 0.5
} -result 1

test loaded_q-1.2 {a circuit slope of 2 Ls doubles it} -body {
    near [pull::loaded_q [expr {2 * $ls}] $ls 12.89 $f0] 21420.8 1.0
} -result 1

test loaded_q-1.3 {twice Rs halves it} -body {
    near [pull::loaded_q 0.0 $ls 25.78 $f0] 5355.2 0.5
} -result 1

test loaded_q-2.1 {a loop reactance that falls with frequency} -body {
    pull::loaded_q [expr {-3 * $ls}] $ls 12.89 $f0
} -returnCodes error -match glob -result {loaded_q: the loop reactance falls*}

test loaded_q-2.2 {zero Rs} -body {
    pull::loaded_q 0.0 $ls 0 $f0
} -returnCodes error -match glob -result {loaded_q: Rs must be above zero*}

# ============================================================================
# bracket
# ============================================================================

test bracket-1.1 {Rs inside the curve} -body {
    pull::bracket {20.0 12.9 9.15 7.0} 12.89
} -result in

test bracket-1.2 {every point above Rs} -body {
    list [pull::bracket {41.8 25.9 18.3 14.0} 12.89] [pull::bracket {14.0 41.8} 12.89]
} -result {higher higher}

test bracket-1.3 {every point below Rs} -body {
    list [pull::bracket {12.0 9.0} 12.89] [pull::bracket {9.0 12.0} 12.89]
} -result {lower lower}

test bracket-2.1 {one point} -body {
    pull::bracket {13.0} 12.89
} -returnCodes error -result {bracket: fewer than 2 points}

test bracket-2.2 {garbled value} -body {
    pull::bracket {13.0 nan} 12.89
} -returnCodes error -match glob -result {bracket: the -Re(Zc) list holds*}

# ============================================================================
# settle, with a stand-in for the describing-function run
# ============================================================================

# -Re(Zc) = Rs * settled / a, reactance 1000 ohm/A * a. The stand-in records
# the run names and amplitudes it was given.
proc fake_df {settled} {
    set ::fakeSettled $settled
    set ::fakeRuns {}
    proc ::oscbench::df {name count code args} {
        set amps [dict get $args amps]
        lappend ::fakeRuns $name [lmap a $amps {format %.4g [expr {$a * 1e3}]}]
        set result [dict create amps $amps negre {} x {} theta {} idd {}]
        foreach a $amps {
            dict lappend result negre [expr {$::oscbench::rs * $::fakeSettled / $a}]
            dict lappend result x [expr {1000.0 * $a}]
            dict lappend result theta 0.35
            dict lappend result idd 4e-3
        }
        return $result
    }
}
rename ::oscbench::df ::oscbench::df_real

# Linear interpolation of 1/a: between 4.5 and 5.5 mA it crosses Rs at
# 5.05 mA, between 7.5 and 8.5 mA at 8.03125 mA, and between 1.13636 and
# 1.59091 mA at 1.52204 mA.
test settle-1.1 {settled inside the first list} -setup {
    fake_df 5e-3
} -body {
    set point [pull::settle df 7 4]
    list [near [dict get $point amp] 5.0500e-3 1e-6] [near [dict get $point x] 5.05 1e-3] \
        [dict get $point tries] $::fakeRuns
} -result {1 1 1 {df {2.5 3.5 4.5 5.5}}}

test settle-1.2 {settled above the first list} -setup {
    fake_df 8e-3
} -body {
    set point [pull::settle df 7 4]
    list [near [dict get $point amp] 8.03125e-3 1e-8] [dict get $point tries] $::fakeRuns
} -result {1 2 {df {2.5 3.5 4.5 5.5} df_2 {5.5 6.5 7.5 8.5}}}

test settle-1.3 {settled below the first list} -setup {
    fake_df 1.5e-3
} -body {
    set point [pull::settle df 7 4]
    list [near [dict get $point amp] 1.52204e-3 1e-8] [dict get $point tries] $::fakeRuns
} -result {1 2 {df {2.5 3.5 4.5 5.5} df_2 {1.136 1.591 2.045 2.5}}}

test settle-1.4 {options pass through to the run} -setup {
    fake_df 3e-3
    proc ::oscbench::df {name count code args} {
        set ::fakeArgs [dict remove $args amps]
        return [dict create amps {1e-3 5e-3} negre {20.0 10.0} x {1.0 2.0} \
            theta {0.3 0.4} idd {1e-3 2e-3}]
    }
} -body {
    set point [pull::settle df 7 4 vtune 0.0 supply 1.62]
    list $::fakeArgs [near [dict get $point amp] 3.844e-3 1e-6]
} -result {{vtune 0.0 supply 1.62} 1}

test settle-2.1 {no settled point in three runs} -setup {
    fake_df 20e-3
} -body {
    pull::settle df 7 4
} -returnCodes error -result {settle: count 7 does not settle inside 8.5 to 11.5 mA after 3 runs (-Re(Zc) is higher than Rs throughout)}

test settle-2.2 {amplitudes out of order} -setup {
    fake_df 5e-3
} -body {
    pull::settle df 7 4 amps {3e-3 2e-3}
} -returnCodes error -result {settle: the amplitudes must be positive and ascend: 3e-3 2e-3}

test settle-2.3 {garbled tries} -setup {
    fake_df 5e-3
} -body {
    pull::settle df 7 4 tries many
} -returnCodes error -result {settle: tries must be a whole number above zero, not "many"}

rename ::oscbench::df {}
rename ::oscbench::df_real ::oscbench::df

# ============================================================================
# contribution
# ============================================================================

set noiseData [dict create frequency 622.31e6 \
    onoise_r.xdut.xr1.rbody 3e-9 onoise_r.xdut.xr1.rbody_thermal 3e-9 \
    onoise_r.xdut.xr1.rbody_1overf 0.0 onoise_r.xdut.xr1.rhead 4e-9 \
    onoise_r.xpin_a.rbond 1e-9 onoise_m.xdut.xm1 1e-8 onoise_spectrum 1.1e-8]

test contribution-1.1 {poly bodies and heads add in power} -body {
    near [pull::contribution $noiseData {*.rbody *.rhead}] 2.5e-17 1e-22
} -result 1

test contribution-1.2 {one pattern} -body {
    near [pull::contribution $noiseData {*.rhead}] 1.6e-17 1e-22
} -result 1

test contribution-2.1 {nothing matches} -body {
    pull::contribution $noiseData {*.xhigh}
} -returnCodes error -result {contribution: no device matches *.xhigh}

test contribution-2.2 {more than one frequency} -body {
    pull::contribution [dict create onoise_r.x1.rbody {1e-9 2e-9}] {*.rbody}
} -returnCodes error -result {contribution: r.x1.rbody has 2 values, the data must hold one frequency}

test contribution-2.3 {garbled density} -body {
    pull::contribution [dict create onoise_r.x1.rbody nan] {*.rbody}
} -returnCodes error -match glob -result {contribution: the noise of r.x1.rbody holds*}

test contribution-2.4 {data that are not a dictionary} -body {
    pull::contribution {a b c} {*.rbody}
} -returnCodes error -result {contribution: the noise data are not a dictionary}

cleanupTests
