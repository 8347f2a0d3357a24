#------------------------------------------------------------------------------
# merge.tcl   parallel fingers of the extracted core merged
#------------------------------------------------------------------------------
lassign $argv source target

set channel [open $source]
set text [string map {"\n+" " "} [read $channel]]
close $channel

set lines {}
set count [dict create]
set first [dict create]
foreach line [split $text \n] {
    set words [regexp -all -inline {\S+} $line]
    set model [lsearch -inline -glob $words sky130_fd_pr__*]
    if {![string match {[Xx]*} [lindex $words 0]] || $model eq ""
            || [string match *cap_mim* $model] || [lsearch -glob $words m=*] >= 0} {
        lappend lines $line
        continue
    }
    set key [lrange $words 1 end]
    if {![dict exists $count $key]} {
        dict set first $key [llength $lines]
        lappend lines $key
    }
    dict incr count $key
}

# Fingers with the same model, nodes and sizes become one instance. mult,
# as in the schematic's varactor bank, gives the copies the mismatch of
# their whole area, where m alone would give them one finger's.
set merged 0
set channel [open $target w]
set index 0
foreach line $lines {
    if {[dict exists $first $line] && [dict get $first $line] == $index} {
        set copies [dict get $count $line]
        set name [format "Xmerged%d" $index]
        if {$copies > 1} {
            puts $channel "$name $line mult=$copies m=$copies"
            incr merged [expr {$copies - 1}]
        } else {
            puts $channel "$name $line"
        }
    } else {
        puts $channel $line
    }
    incr index
}
close $channel
puts "merge.tcl: $merged parallel fingers merged into their first copies"
