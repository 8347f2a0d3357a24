#------------------------------------------------------------------------------
# startup_post.tcl   bias errors 20 us after the supply ramp
#------------------------------------------------------------------------------
source [file join [file dirname [info script]] lib loop.tcl]

# self-biased nodes, in the order of worst_node
set nodes {
    v(xin)
    v(probe_n1)
    v(probe_n2)
    v(xout)
    v(probe_g1p)
    v(probe_g2p)
    v(probe_g3p)
    v(probe_g3n)
    v(xdut.xbuf.gate)
    v(xdut.xbuf.stage1)
    v(xdut.xdet.hold_signal)
    v(xdut.xdet.hold_replica)
    v(xdut.xdet.gate_signal)
    v(xdut.xdet.gate_replica)
    v(xdut.xdet.bias_signal)
    v(xdut.xdet.bias_replica)
    v(xdut.xdet.level)
    v(xdut.xdet.pmirror)
    v(xdut.pbias)
    v(xdut.vgate)
    v(xdut.nbias)
}

set end    21e-6
set period 50e-9

proc report {name value} {
    puts [format "%s = %.6g" $name $value]
}

proc single {data name} {
    set values [measure::column $data $name]
    if {[llength $values] != 1} {
        error "the operating point holds [llength $values] values of $name"
    }
    return [lindex $values 0]
}

if {[catch {
    set dir $::env(SIGNOFF_DIR)
    loop::check_log [file join $dir run.log]
    set op  [measure::read_wrdata [file join $dir startup_op.txt]]
    set run [measure::read_wrdata [file join $dir startup_end.txt]]
    set times [measure::column $run time]
    if {abs([lindex $times end] - $end) > 1e-12} {
        error "the run ends at [lindex $times end] s, not at $end s"
    }

    # The StrongARM kicks the hold nodes on every clock edge, so each node is
    # averaged over the last two clock periods.
    set start [expr {$end - 2 * $period}]
    set reference {}
    set settled {}
    foreach node $nodes {
        lappend reference [single $op $node]
        lappend settled [loop::window_mean $times [measure::column $run $node] $start $end]
    }
    lassign [loop::bias_error $reference $settled] worst index

    report bias_err_mv $worst
    report worst_node $index
    report amp_hi_v [lindex [measure::column $run v(amp_hi)] end]
    foreach name {ck_out varactor_gate} node {v(ck_out) v(probe_gate)} {
        set settledValue [loop::window_mean $times [measure::column $run $node] $start $end]
        report ${name}_err_mv [expr {1e3 * abs($settledValue - [single $op $node])}]
    }
} message]} {
    puts stderr "startup: $message"
    exit 1
}
