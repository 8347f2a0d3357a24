#------------------------------------------------------------------------------
# records.tcl   figures and point lists from the logs of signoff sim
#------------------------------------------------------------------------------
namespace eval records {}

proc records::Number {caller what value} {
    if {![string is double -strict $value] || $value != $value
            || abs($value) == Inf} {
        return -code error "$caller: $what is not a finite number: \"$value\""
    }
    return $value
}

# Figures of the summary line that signoff sim prints for one run,
# "BENCH RUN: name=value, name=value", as a dict. RUN is the corner, and its
# conditions where --at set any (tt vtune=0.9).
proc records::summary {text bench run} {
    set found {}
    foreach line [split $text \n] {
        if {[string first "$bench $run: " $line] == 0} {
            lappend found [string range $line [string length "$bench $run: "] end]
        }
    }
    if {[llength $found] != 1} {
        return -code error "summary: [llength $found] summary lines of $bench at $run, not 1"
    }
    set figures [dict create]
    foreach pair [split [lindex $found 0] ,] {
        if {![regexp {^\s*([a-z][a-z0-9_]*)=(\S+)\s*$} $pair -> name value]} {
            return -code error "summary: \"[string trim $pair]\" is not name=value"
        }
        dict set figures $name [Number summary $name $value]
    }
    return $figures
}

# Every line "TAG n1 n2 ..." of a log, as a list of number lists of equal
# length.
proc records::points {text tag} {
    set points [list]
    foreach line [split $text \n] {
        if {[lindex [split [string trim $line]] 0] ne $tag} {
            continue
        }
        set values [lrange [regexp -all -inline {\S+} $line] 1 end]
        foreach value $values {
            Number points "a value of $tag" $value
        }
        if {[llength $points] > 0 && [llength $values] != [llength [lindex $points 0]]} {
            return -code error "points: a $tag line has [llength $values] values,\
                the first [llength [lindex $points 0]]"
        }
        lappend points $values
    }
    if {[llength $points] == 0} {
        return -code error "points: no $tag line"
    }
    return $points
}
