package require Tcl 8.6

namespace eval pick {}

proc pick::min {values} {
    if {[llength $values] == 0} {
        error "nothing to pick from"
    }
    tcl::mathfunc::min {*}$values
}

proc pick::max {values} {
    if {[llength $values] == 0} {
        error "nothing to pick from"
    }
    tcl::mathfunc::max {*}$values
}

proc pick::lowest {named} {
    if {[dict size $named] == 0} {
        error "nothing to pick from"
    }
    set best {}
    dict for {name value} $named {
        if {$best eq {} || $value < [lindex $best 1]} {
            set best [list $name $value]
        }
    }
    return $best
}

proc pick::highest {named} {
    if {[dict size $named] == 0} {
        error "nothing to pick from"
    }
    set best {}
    dict for {name value} $named {
        if {$best eq {} || $value > [lindex $best 1]} {
            set best [list $name $value]
        }
    }
    return $best
}
