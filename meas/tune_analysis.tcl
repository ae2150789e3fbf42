source [file join [file dirname [info script]] pick.tcl]
source [file join [file dirname [info script]] raw.tcl]

namespace eval band {}
namespace eval tune {}

proc band::bottom {first second} {
    pick::min [concat $first $second]
}

proc band::top {first second} {
    pick::max [concat $first $second]
}

proc band::overlap {first second} {
    expr {[pick::min [list [pick::max $first] [pick::max $second]]]
        - [pick::max [list [pick::min $first] [pick::min $second]]]}
}

# varactor oxide and bank plates

# largest of |gate - channel| and |gate - body| over the record
proc tune::oxide {gate channel body} {
    set count [llength $gate]
    if {$count == 0} {
        error "no samples"
    }
    if {[llength $channel] != $count || [llength $body] != $count} {
        error "gate, channel and body differ in length"
    }
    set worst 0.0
    foreach g $gate c $channel b $body {
        set worst [expr {max($worst, abs($g - $c), abs($g - $b))}]
    }
    return $worst
}

# over the whole record, so that start-up and the state before en count too
proc tune::stress {data} {
    set channel [raw::vector $data v(vtune)]
    set body [raw::vector $data v(vss)]
    set oxide {}
    set plate {}
    foreach side {p n} {
        lappend oxide [tune::oxide [raw::vector $data v(xdut.xcore.var_$side)] $channel $body]
        lappend plate [pick::min [raw::vector $data v(xdut.xcore.plate_$side)]]
    }
    dict create oxide [pick::max $oxide] plate [pick::min $plate]
}
