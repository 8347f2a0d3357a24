#------------------------------------------------------------------------------
# noise.tcl   phase noise at 100 kHz, Leeson estimate
#------------------------------------------------------------------------------
# ngspice has no periodic noise analysis. This is a Leeson estimate from
# .noise at the DC operating point, which sees the small-signal gain of the
# chain rather than the compressed gain of the settled oscillation, and it
# leaves out flicker noise converted up by the swing.
source [file join [file dirname [info script]] lib pull.tcl]

set code   4
set offset 100e3
set span   10e6

if {[catch {
    oscbench::setup

    # this corner's own stop count and its settled motional current
    set walk [oscbench::walk $code]
    set count [dict get $walk count]
    set ipk [dict get $walk points $count amp]
    pull::figure count $count
    pull::figure code $code
    pull::figure amp_ma [expr {$ipk * 1e3}]
    set f0      $oscbench::f0
    set kelvin  [expr {[oscbench::cfg TEMP] + 273.15}]
    set dir     [oscbench::cfg DIR]

    # AC and noise at the operating point
    # KLU gives wrong .noise results, so the Sparse solver is selected here.
    # The save list of the AC run is cleared, because a noise run under it
    # saves nothing.
    set acFile    [file join $dir zc.txt]
    set noiseFile [file join $dir noise.txt]
    set text [join [list \
        [oscbench::deck_head "noise of the sustaining amplifier, count $count, code $code"] \
        [oscbench::dut $count $code] \
        "xres bxin bxout saw_static" \
        "vclk clk 0 0" \
        "iac bxout bxin dc 0 ac 1" \
        ".options sparse" \
        ".control" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "save v(bxin) v(bxout)" \
        "ac lin 5 [expr {$f0 - $span}] [expr {$f0 + $span}]" \
        "let zc = v(bxin) - v(bxout)" \
        "wrdata $acFile zc" \
        "delete all" \
        "noise v(bxin,bxout) iac lin 1 $f0 $f0 1" \
        "wrdata $noiseFile all" \
        ".endc" ".end"] \n]
    set log [oscbench::run noise $text]
    if {[regexp -line {^Using KLU} $log]} {
        error "the noise run used KLU"
    }

    # loaded Q from the reactance slope
    set zc [measure::read_wrdata $acFile]
    set slope [pull::reactance_slope [measure::column $zc frequency] \
        [measure::column $zc imag(zc)]]
    set loadedQ [pull::loaded_q $slope $oscbench::ls $oscbench::rs $f0]
    pull::figure ql $loadedQ

    # small-signal gain that the noise run sees, against Rs when settled
    set middle [lsearch -exact -real [measure::column $zc frequency] $f0]
    if {$middle < 0} {
        error "the AC run has no point at $f0 Hz"
    }
    pull::figure neg_re_ss_ohm [expr {-[lindex [measure::column $zc real(zc)] $middle]}]

    # noise voltage and the poly resistor share of it
    set noise [measure::read_wrdata $noiseFile]
    set en [measure::column $noise onoise_spectrum]
    if {[llength $en] != 1} {
        error "the noise run gave [llength $en] points, not 1"
    }
    set en2 [expr {[lindex $en 0] ** 2}]
    set poly [pull::contribution $noise {*.rbody *.rhead}]
    if {$poly <= 0} {
        error "the poly resistors make no noise"
    }
    pull::figure en_nv [expr {sqrt($en2) * 1e9}]
    pull::figure poly_pct [expr {100.0 * $poly / $en2}]
    pull::figure f_db [measure::noise_factor_db $en2 $oscbench::rs $kelvin]

    # Leeson
    pull::figure pn_100k_dbc [measure::leeson $en2 $oscbench::rs $ipk $loadedQ \
        $f0 $offset $kelvin]
} message]} {
    puts stderr "noise: $message"
    exit 1
}
