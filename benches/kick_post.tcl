#------------------------------------------------------------------------------
# kick_post.tcl   worst late-to-early swing ratio of the kick runs
#------------------------------------------------------------------------------
source [file join [file dirname [info script]] lib measure.tcl]

if {[catch {
    set dir $::env(SIGNOFF_DIR)
    set ratios {}
    foreach count {8 4} {
        foreach code {0 1 2 3 4 5 6 7} {
            set file [file join $dir kick_n${count}_c${code}.txt]
            set data [measure::read_wrdata $file]
            lappend ratios [measure::kick_ratio [dict get $data time] \
                [dict get $data v(xout)] 20e-9]
        }
    }
    lassign [measure::worst $ratios max] worst index
    puts [format "late_ratio = %.6g" $worst]
    puts [format "worst_case = %d" $index]
} message]} {
    puts stderr "kick: $message"
    exit 1
}
