package require Tcl 8.6

namespace eval raw {}

proc raw::load {path {plot *}} {
    if {![file isfile $path]} {
        error "missing file $path"
    }
    set channel [open $path rb]
    set data [read $channel]
    close $channel

    set size [string length $data]
    set pos 0
    set seen {}
    while {$pos < $size} {
        set header [raw::Header $data pos $path]
        set values [raw::Values $data pos $header $path]
        lappend seen [dict get $header plotname]
        if {[string match -nocase $plot [dict get $header plotname]]} {
            return [raw::Build $path $header $values]
        }
        if {[regexp -start $pos -indices {\S} $data found]} {
            set pos [lindex $found 0]
        } else {
            set pos $size
        }
    }
    if {[llength $seen] == 0} {
        error "$path: empty file"
    }
    error "$path: no plot matching \"$plot\" (has [join $seen {, }])"
}

proc raw::Header {data posVar path} {
    upvar 1 $posVar pos
    set header [dict create]
    set variables {}
    while {1} {
        set end [string first \n $data $pos]
        if {$end < 0} {
            error "$path: header has no Binary or Values section"
        }
        set line [string trimright [string range $data $pos [expr {$end - 1}]]]
        set pos [expr {$end + 1}]
        if {$line eq "Binary:" || $line eq "Values:"} {
            dict set header format [expr {$line eq "Binary:" ? "binary" : "ascii"}]
            break
        }
        if {[regexp {^\s+(\d+)\s+(\S+)\s+\S+} $line -> index name]} {
            lappend variables [list $index [string tolower $name]]
        } elseif {[regexp {^([A-Za-z][^:]*):\s*(.*)$} $line -> key value]} {
            dict set header [string tolower $key] $value
        }
    }

    foreach {key label} {plotname Plotname flags Flags {no. variables} {No. Variables}
            {no. points} {No. Points} variables Variables} {
        if {![dict exists $header $key]} {
            error "$path: header has no $label field"
        }
    }
    set count [dict get $header {no. variables}]
    set points [dict get $header {no. points}]
    if {![string is integer -strict $count] || $count < 1} {
        error "$path: bad No. Variables \"$count\""
    }
    if {![string is integer -strict $points] || $points < 1} {
        error "$path: bad No. Points \"$points\""
    }
    if {[llength $variables] != $count} {
        error "$path: [llength $variables] variables listed, No. Variables says $count"
    }
    set names {}
    foreach variable $variables {
        lassign $variable index name
        if {$index != [llength $names]} {
            error "$path: variable $index listed out of order"
        }
        lappend names $name
    }
    dict set header names $names
    dict set header complex [expr {[string first complex [string tolower [dict get $header flags]]] >= 0}]
    return $header
}

proc raw::Values {data posVar header path} {
    upvar 1 $posVar pos
    set count [llength [dict get $header names]]
    set points [dict get $header {no. points}]
    set complex [dict get $header complex]
    set width [expr {$complex ? 2 : 1}]

    if {[dict get $header format] eq "binary"} {
        set total [expr {$points * $count * $width}]
        set need [expr {8 * $total}]
        set have [expr {[string length $data] - $pos}]
        if {$have < $need} {
            error "$path: truncated, $have of $need data bytes"
        }
        binary scan $data @${pos}q$total values
        set pos [expr {$pos + $need}]
        foreach value $values {
            if {$value != $value || abs($value) > 1.7976931348623157e308} {
                error "$path: data value $value is not a finite number"
            }
        }
        return $values
    }

    # a following plot starts at its Title line
    set end [string first "\nTitle:" $data $pos]
    if {$end < 0} {
        set end [string length $data]
    }
    set section [string range $data $pos [expr {$end - 1}]]
    set pos $end
    # a cut inside the last number still parses, but leaves no line end behind it
    if {![regexp {\n\s*$} $section]} {
        error "$path: truncated, values do not end with a complete line"
    }
    set tokens [regexp -all -inline {\S+} $section]
    set expected [expr {$points * ($count + 1)}]
    if {[llength $tokens] < $expected} {
        error "$path: truncated, [expr {[llength $tokens] / ($count + 1)}] of $points points"
    }
    if {[llength $tokens] > $expected} {
        error "$path: more values than No. Points ($points)"
    }
    set values {}
    set next 0
    set field 0
    foreach token $tokens {
        if {$field == 0} {
            if {$token ne $next} {
                error "$path: point index \"$token\" where $next was expected"
            }
            incr next
        } else {
            set parts [expr {$complex ? [split $token ,] : [list $token]}]
            if {[llength $parts] != $width} {
                error "$path: unparsable value \"$token\" at point [expr {$next - 1}]"
            }
            foreach part $parts {
                if {![string is double -strict $part] || $part != $part
                        || abs($part) > 1.7976931348623157e308} {
                    error "$path: unparsable value \"$token\" at point [expr {$next - 1}]"
                }
                lappend values [expr {double($part)}]
            }
        }
        set field [expr {($field + 1) % ($count + 1)}]
    }
    return $values
}

proc raw::Build {path header values} {
    set names [dict get $header names]
    set complex [dict get $header complex]
    set stride [expr {[llength $names] * ($complex ? 2 : 1)}]

    set total [llength $values]
    for {set i 0} {$i < $stride} {incr i} {
        set list {}
        for {set k $i} {$k < $total} {incr k $stride} {
            lappend list [lindex $values $k]
        }
        set column($i) $list
    }

    set real [dict create]
    set imag [dict create]
    set i 0
    foreach name $names {
        if {$complex} {
            dict set real $name $column([expr {2 * $i}])
            dict set imag $name $column([expr {2 * $i + 1}])
        } else {
            dict set real $name $column($i)
        }
        incr i
    }

    set alias [dict create]
    foreach name $names {
        set other {}
        if {[regexp {^(.+)#branch$} $name -> device]} {
            set other "i($device)"
        } elseif {[regexp {^i\((.+)\)$} $name -> device]} {
            set other "$device#branch"
        } elseif {[regexp {^v\((.+)\)$} $name -> node]} {
            set other $node
        } elseif {[string first ( $name] < 0} {
            set other "v($name)"
        }
        if {$other ne "" && ![dict exists $real $other]} {
            dict set alias $other $name
        }
    }

    dict create path $path plot [dict get $header plotname] complex $complex \
        points [dict get $header {no. points}] names $names \
        real $real imag $imag alias $alias
}

proc raw::Name {data name} {
    set key [string tolower $name]
    if {[dict exists $data real $key]} {
        return $key
    }
    if {[dict exists $data alias $key]} {
        return [dict get $data alias $key]
    }
    error "[dict get $data path]: no vector $name"
}

proc raw::vector {data name} {
    dict get $data real [raw::Name $data $name]
}

proc raw::imag {data name} {
    if {![dict get $data complex]} {
        error "[dict get $data path]: $name is not complex"
    }
    dict get $data imag [raw::Name $data $name]
}
