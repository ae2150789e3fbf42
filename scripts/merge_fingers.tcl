# merges the parallel fingers of an extracted netlist into multi-finger devices
# usage: tclsh scripts/merge_fingers.tcl EXTRACTED MERGED
#
# Magic writes every finger as its own transistor, which makes a transient of the whole
# circuit about ten times slower than the schematic. Fingers with the same model, gate,
# body, length and finger width, and the same pair of diffusion nets in either order, become
# one device with nf set, w summed and the junction areas and perimeters summed, swapped
# where a finger's drain is the merged device's source. Every other line is kept as it is.

namespace eval merge {
    variable scale {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
}

proc merge::number {text} {
    variable scale
    set value [string tolower $text]
    if {[string is double -strict $value]} {
        return [expr {double($value)}]
    }
    if {[regexp {^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpfa])$} $value -> mantissa unit]
            && [string is double -strict $mantissa]} {
        return [expr {$mantissa * [dict get $scale $unit]}]
    }
    error "unreadable number \"$text\""
}

# logical lines, continuations joined
proc merge::lines {text} {
    set result {}
    foreach line [split $text \n] {
        if {[string index $line 0] eq "+"} {
            if {[llength $result] == 0} {
                error "continuation with nothing to continue"
            }
            lset result end "[lindex $result end] [string range $line 1 end]"
        } else {
            lappend result $line
        }
    }
    return $result
}

proc merge::is_mosfet {line} {
    expr {[string match -nocase x* [lindex $line 0]]
        && [regexp -nocase {^sky130_fd_pr__[np]fet_} [lindex $line 5]]}
}

proc merge::fingers {text} {
    set kept {}
    set order {}
    set groups [dict create]
    foreach line [merge::lines $text] {
        set line [string trimright $line]
        if {![merge::is_mosfet $line]} {
            lappend kept $line
            continue
        }
        lassign $line name drain gate source body model
        set params [dict create]
        foreach token [lrange $line 6 end] {
            if {![regexp {^([A-Za-z]+)=(\S+)$} $token -> key value]} {
                error "$name: unreadable parameter \"$token\""
            }
            dict set params [string tolower $key] [merge::number $value]
        }
        foreach key {w l} {
            if {![dict exists $params $key]} {
                error "$name: no $key"
            }
        }
        foreach key {ad as pd ps} {
            if {![dict exists $params $key]} {
                dict set params $key 0.0
            }
        }
        if {[dict exists $params nf] || [dict exists $params m] || [dict exists $params mult]} {
            error "$name: already a multi-finger or multiplied device"
        }

        set pair [lsort [list $drain $source]]
        set key [list $model $gate $body [dict get $params l] [dict get $params w] $pair]
        if {![dict exists $groups $key]} {
            lappend order $key
            dict set groups $key [dict create name $name drain $drain source $source count 0 \
                ad 0.0 as 0.0 pd 0.0 ps 0.0]
        }
        set group [dict get $groups $key]
        set flipped [expr {$drain ne [dict get $group drain]}]
        foreach {own other} {ad as pd ps} {
            set to [expr {$flipped ? $other : $own}]
            set from [expr {$flipped ? $own : $other}]
            dict set group $to [expr {[dict get $group $to] + [dict get $params $own]}]
            dict set group $from [expr {[dict get $group $from] + [dict get $params $other]}]
        }
        dict incr group count
        dict set groups $key $group
    }

    set devices {}
    foreach key $order {
        lassign $key model gate body length width
        set group [dict get $groups $key]
        set count [dict get $group count]
        lappend devices [format "%s %s %s %s %s %s w=%.6g l=%.6g nf=%d ad=%.6g as=%.6g pd=%.6g ps=%.6g" \
            [dict get $group name] [dict get $group drain] $gate [dict get $group source] $body $model \
            [expr {$width * $count}] $length $count \
            [dict get $group ad] [dict get $group as] [dict get $group pd] [dict get $group ps]]
    }

    # devices go where the subcircuit ends
    set result {}
    set placed 0
    foreach line $kept {
        if {!$placed && [string match -nocase .ends* $line]} {
            lappend result {*}$devices
            set placed 1
        }
        lappend result $line
    }
    if {!$placed} {
        error "no .ends line"
    }
    join $result \n
}

proc merge::main {arguments} {
    if {[llength $arguments] != 2} {
        puts stderr "usage: tclsh scripts/merge_fingers.tcl EXTRACTED MERGED"
        return 1
    }
    lassign $arguments from to
    if {[catch {
        set channel [open $from r]
        set text [read $channel]
        close $channel
        merge::fingers $text
    } merged]} {
        puts stderr "merge_fingers: $from: $merged"
        return 1
    }
    set channel [open $to w]
    puts $channel $merged
    close $channel
    return 0
}

if {[info exists ::argv0] && [file tail $::argv0] eq "merge_fingers.tcl"} {
    exit [merge::main $::argv]
}
