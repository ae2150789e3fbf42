# kit-device check of the ip netlists
# usage: tclsh scripts/check_netlist.tcl netlist/*.spice

namespace eval netcheck {
    variable kit_devices {
        sky130_fd_pr__nfet_01v8
        sky130_fd_pr__pfet_01v8
        sky130_fd_pr__res_generic_po
        sky130_fd_pr__res_high_po
        sky130_fd_pr__res_high_po_0p35
        sky130_fd_pr__res_high_po_0p69
        sky130_fd_pr__res_high_po_1p41
        sky130_fd_pr__res_high_po_2p85
        sky130_fd_pr__res_high_po_5p73
        sky130_fd_pr__cap_mim_m3_1
    }
    variable mosfets {sky130_fd_pr__nfet_01v8 sky130_fd_pr__pfet_01v8}
}

# logical lines with continuations joined, comments dropped
proc netcheck::lines {text} {
    set result {}
    foreach raw [split $text \n] {
        set line [string trim $raw]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        regsub {(\s\$|;|//).*$} $line {} line
        set line [string trim $line]
        if {[string index $line 0] eq "+"} {
            if {[llength $result] == 0} {
                error "continuation line with nothing to continue: $raw"
            }
            lset result end "[lindex $result end] [string range $line 1 end]"
        } else {
            lappend result $line
        }
    }
    return $result
}

# subcircuit names defined in a set of texts
proc netcheck::defined {texts} {
    set names {}
    foreach text $texts {
        foreach line [lines $text] {
            if {[string tolower [lindex $line 0]] eq ".subckt"} {
                lappend names [string tolower [lindex $line 1]]
            }
        }
    }
    return $names
}

# faults in one netlist text, as a list of messages
proc netcheck::faults {text own} {
    variable kit_devices
    variable mosfets
    set found {}
    set depth 0
    foreach line [lines $text] {
        set first [string tolower [lindex $line 0]]
        if {$first eq ".subckt"} {
            incr depth
            continue
        }
        if {$first eq ".ends"} {
            incr depth -1
            continue
        }
        if {[string index $first 0] eq "."} {
            if {$first ni {.include .lib .param .global}} {
                lappend found "control card in a block netlist: $line"
            }
            continue
        }
        if {$depth != 1} {
            lappend found "element outside a subcircuit: $line"
            continue
        }
        if {[string index $first 0] ne "x"} {
            lappend found "ideal element: $line"
            continue
        }
        set params {}
        set model ""
        foreach token [lrange $line 1 end] {
            if {[string first = $token] >= 0} {
                lassign [split $token =] key value
                dict set params [string tolower $key] $value
            } else {
                set model [string tolower $token]
            }
        }
        if {$model in $kit_devices} {
            if {$model in $mosfets} {
                foreach key {ad as pd ps} {
                    if {![dict exists $params $key] || [dict get $params $key] in {0 0.0}} {
                        lappend found "mosfet without $key: $line"
                    }
                }
            }
        } elseif {$model in $own} {
            if {[dict exists $params m] || [dict exists $params mult]} {
                lappend found "m= on a project subcircuit: $line"
            }
        } else {
            lappend found "not a kit device or project subcircuit ($model): $line"
        }
    }
    return $found
}

# inner core nets that a bench text names as xdut.xcore.NET
proc netcheck::probes {text} {
    set found {}
    foreach {match net} [regexp -all -inline -nocase {xdut\.xcore\.([a-z0-9_]+)} $text] {
        set net [string tolower $net]
        if {$net ni $found} {
            lappend found $net
        }
    }
    return $found
}

# nets of the tetlo_core subcircuit: its ports and the nodes of its instances
proc netcheck::nets {text cell} {
    set nets {}
    set inside 0
    foreach line [lines $text] {
        set first [string tolower [lindex $line 0]]
        if {$first eq ".subckt" && [string tolower [lindex $line 1]] eq $cell} {
            set inside 1
            lappend nets {*}[string tolower [lrange $line 2 end]]
        } elseif {$first eq ".ends"} {
            set inside 0
        } elseif {$inside} {
            foreach token [lrange $line 1 end-1] {
                if {[string first = $token] < 0} {
                    lappend nets [string tolower $token]
                }
            }
        }
    }
    lsort -unique $nets
}

# probes missing from the list, and listed nets that the core does not have
proc netcheck::probe_faults {benches listed core} {
    set found {}
    set nets [nets $core tetlo_core]
    foreach net $listed {
        if {$net ni $nets} {
            lappend found "listed probe $net is no net of tetlo_core"
        }
    }
    dict for {path text} $benches {
        foreach net [probes $text] {
            if {$net ni $listed} {
                lappend found "$path: probe xdut.xcore.$net is not in the list of probed nets"
            }
        }
    }
    return $found
}

proc netcheck::read {path} {
    set channel [open $path r]
    set text [::read $channel]
    close $channel
    return $text
}

proc netcheck::main {paths} {
    if {[llength $paths] == 0} {
        puts stderr "check_netlist: no netlist given"
        return 1
    }
    set texts {}
    foreach path $paths {
        lappend texts [netcheck::read $path]
    }
    set own [defined $texts]
    set count 0
    foreach path $paths text $texts {
        foreach fault [faults $text $own] {
            puts "$path: $fault"
            incr count
        }
    }
    puts "check_netlist: [llength $paths] files, $count faults"
    return [expr {$count > 0}]
}

if {[info exists ::argv0] && [file tail $::argv0] eq "check_netlist.tcl"} {
    exit [netcheck::main $::argv]
}
