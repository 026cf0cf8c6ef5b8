# ----------------------------------------------------------------------------
# logic.tcl  Tally of the controller's logic testbench
# ----------------------------------------------------------------------------

namespace eval logic {
    # lines that the testbench must print, once each
    variable figures {failures checks unknowns}
}

# Figures of a testbench printout: a dict of failures, checks and unknowns.
# Each must stand once on a line of its own as "name = count", and checks
# must be positive.
proc logic::tally {text} {
    variable figures
    set tally [dict create]
    foreach line [split $text \n] {
        set line [string trim $line]
        foreach name $figures {
            if {![regexp "^$name\\s*=" $line]} continue
            if {![regexp "^$name\\s*=\\s*(\\d+)\$" $line -> value]} {
                error "garbled $name line: '$line'"
            }
            if {[dict exists $tally $name]} { error "$name is printed twice" }
            dict set tally $name [scan $value %d]
        }
    }
    set result [dict create]
    foreach name $figures {
        if {![dict exists $tally $name]} { error "no $name line in the printout" }
        dict set result $name [dict get $tally $name]
    }
    if {[dict get $result checks] == 0} { error "the testbench made no checks" }
    return $result
}

# FAIL and UNKNOWN lines of a printout, at most limit of them.
proc logic::complaints {text limit} {
    set lines {}
    foreach line [split $text \n] {
        if {[regexp {^(FAIL|UNKNOWN) } $line] && [llength $lines] < $limit} {
            lappend lines $line
        }
    }
    return $lines
}
