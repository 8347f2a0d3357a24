#------------------------------------------------------------------------------
# kick_post.tcl   worst late-to-early swing ratio of the kick runs
#------------------------------------------------------------------------------
source [file join [file dirname [info script]] lib measure.tcl]
source [file join [file dirname [info script]] lib system.tcl]

if {[catch {
    set dir $::env(SIGNOFF_DIR)
    set fh [open rtl/backoff.sv]
    set floor [dict get [system::rtl_parameters [read $fh] FLOOR] FLOOR]
    close $fh

    # vtune at 0 V, 0.9 V and vdd (ends 0, 1, 2), all-on and the floor
    set ratios {}
    set cases {}
    foreach end {0 1 2} {
        foreach count [list 8 $floor] {
            foreach code {0 1 2 3 4 5 6 7} {
                set file [file join $dir kick_t${end}_n${count}_c${code}.txt]
                set data [measure::read_wrdata $file]
                lappend ratios [measure::kick_ratio [dict get $data time] \
                    [dict get $data v(xout)] 5e-9]
                lappend cases [list $end $count $code]
            }
        }
    }
    lassign [measure::worst $ratios max] worst index
    lassign [lindex $cases $index] worstEnd worstCount worstCode
    puts [format "late_ratio = %.6g" $worst]
    puts [format "worst_vtune_end = %d" $worstEnd]
    puts [format "worst_count = %d" $worstCount]
    puts [format "worst_code = %d" $worstCode]
} message]} {
    puts stderr "kick: $message"
    exit 1
}
