#------------------------------------------------------------------------------
# envelope.tcl   results of the envelope model run
#------------------------------------------------------------------------------
namespace eval envelope {}

# Values of the line "model_result NAME v1 v2 ..." that the model deck
# echoes. A missing line gives an empty list, since a measure that the deck
# skipped prints none. A line with the wrong count or a value that is not a
# number is an error.
proc envelope::result {text name {fields 1}} {
    set found [regexp -all -inline -line "^model_result $name\\M(.*)\$" $text]
    if {[llength $found] == 0} {
        return {}
    }
    if {[llength $found] != 2} {
        return -code error "result: [expr {[llength $found] / 2}] lines of $name"
    }
    set values [regexp -all -inline {\S+} [lindex $found 1]]
    if {[llength $values] != $fields} {
        return -code error "result: $name has [llength $values] values, not $fields"
    }
    foreach value $values {
        if {![string is double -strict $value]} {
            return -code error "result: $name has \"$value\", not a number"
        }
    }
    return $values
}

# -Re(Zc) that the model grows with, from ln A at two times:
# d(ln A)/dt = (-Re Zc - Rs) / (2 Ls).
proc envelope::growth_negre {early late span ls rs} {
    if {![string is double -strict $span] || $span <= 0} {
        return -code error "growth_negre: the span must be a positive time, not \"$span\""
    }
    return [expr {2.0 * $ls * ($late - $early) / $span + $rs}]
}
