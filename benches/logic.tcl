#------------------------------------------------------------------------------
# logic.tcl   testbench and reset test of the back-off logic
#------------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] lib logic_summary.tcl]

set root [file normalize [file join [file dirname [info script]] ..]]

proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Failure lines of a testbench, repeated on stderr for the signoff log
proc show_failures {text} {
    foreach line [split $text \n] {
        if {[string match "*: FAIL *" $line] || [string match "*unknown output at*" $line]} {
            puts stderr $line
        }
    }
}

if {[catch {
    foreach tool {vvp ngspice} {
        if {[auto_execok $tool] eq ""} {
            error "$tool is not on the PATH"
        }
    }
    if {![info exists env(SIGNOFF_DIR)] || $env(SIGNOFF_DIR) eq ""} {
        error "SIGNOFF_DIR is not set; run this bench through signoff"
    }
    set dir [file normalize $env(SIGNOFF_DIR)]
    file mkdir $dir

    set inputs [dict create \
        reset_tb [file join $root build rtl backoff_reset_tb.vvp] \
        check_tb [file join $root build rtl backoff_check.vvp] \
        osdi     [file join $root build model saw_envelope.osdi] \
        deck     [file join $root benches logic.sp] \
        card     [file join $root tests cases envelope_tt.spice]]
    foreach path [dict values $inputs] {
        if {![file isfile $path]} {
            error "no $path; build it first with make rtl model"
        }
    }

    #---- reset test in Icarus ----------------------------------------------------
    set log [file join $dir reset_test.log]
    if {[catch {exec vvp -n [dict get $inputs reset_tb] > $log 2>@1} message]} {
        error "vvp failed on the reset test: [lindex [split $message \n] 0] (see $log)"
    }
    set text [read_text $log]
    show_failures $text
    set reset [logic_summary::reset_test $text]

    #---- testbench around the envelope model -------------------------------------
    # The compiled testbench is copied under a plain lower-case name, because
    # ngspice can lower the case of sim_args, and Icarus then hangs on a file
    # that it cannot find.
    file copy -force [dict get $inputs deck] [file join $dir logic.sp]
    file copy -force [dict get $inputs card] [file join $dir envelope_tt.spice]
    file copy -force [dict get $inputs check_tb] [file join $dir backoff_check.vvp]
    set channel [open [file join $dir .spiceinit] w]
    puts $channel "set num_threads=1\nset ng_nomodcheck\nset norefvalue"
    puts $channel "osdi [dict get $inputs osdi]"
    close $channel

    # ngspice reads .spiceinit from its working folder only
    cd $dir
    set log [file join $dir logic.log]
    if {[catch {exec ngspice -b logic.sp > $log 2>@1} message]} {
        error "ngspice failed on logic.sp: [lindex [split $message \n] 0] (see $log)"
    }
    set text [read_text $log]
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*error|fatal|singular matrix|timestep too small} $line]} {
            error "ngspice reported a failure in logic.sp: $line (see $log)"
        }
    }
    show_failures $text
    set bench [logic_summary::check_bench $text]

    puts "x_after_reset = [dict get $reset unknown]"
    puts "failures = [dict get $bench failures]"
    puts "checks = [dict get $bench checks]"
} message]} {
    puts stderr "logic: $message"
    exit 1
}
