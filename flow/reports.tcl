package require Tcl 8.6

namespace eval flow {
    variable number {-?(?:[0-9]+\.?[0-9]*|\.[0-9]+)}
}

proc flow::read_report {path} {
    if {![file isfile $path]} {
        error "missing report $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# the lines between "==== NAME" and the next marker of the sta log
proc flow::section {text name} {
    set lines {}
    set inside 0
    foreach line [split $text \n] {
        if {[regexp {^==== (\S+)$} $line -> marker]} {
            if {$inside} {
                return [join $lines \n]
            }
            if {$marker eq $name} {
                set inside 1
            }
            continue
        }
        if {$inside} {
            lappend lines $line
        }
    }
    if {$inside} {
        error "section $name is not closed"
    }
    error "no section $name"
}

# the last count that a log gives for a message; every line that carries the message must parse
proc flow::last_count {text key pattern} {
    set count {}
    foreach line [split $text \n] {
        if {[string first $key $line] < 0} continue
        if {![regexp $pattern $line -> count]} {
            error "unparsed line: $line"
        }
    }
    if {$count eq {}} {
        error "no line with \"$key\""
    }
    return $count
}

proc flow::route_violations {log} {
    last_count $log {Number of violations} {^\[INFO DRT-0199\]\s+Number of violations = ([0-9]+)\.$}
}

proc flow::antenna_violations {log} {
    last_count $log {net violations} {^\[INFO ANT-0002\] Found ([0-9]+) net violations\.$}
}

# markers in the detailed router's report, each with its type, sources and box
proc flow::drc_markers {text} {
    variable number
    set types 0
    set boxes 0
    set box "^\\s+bbox = \\(\\s*$number,\\s*$number\\) - \\(\\s*$number,\\s*$number\\) on Layer \\S+$"
    foreach line [split $text \n] {
        if {[string trim $line] eq {}} continue
        if {[regexp {^violation type: \S} $line]} {
            incr types
        } elseif {$types && [regexp {^\s+srcs:} $line]} {
        } elseif {$types && [regexp $box $line]} {
            incr boxes
        } else {
            error "unparsed line in the drc report: $line"
        }
    }
    if {$boxes != $types} {
        error "drc report has $types markers and $boxes boxes"
    }
    return $types
}

# worst slack in report_checks -format end; side is max (setup) or min (hold)
proc flow::worst_slack {text side} {
    variable number
    set kind [dict get {max max_delay/setup min min_delay/hold} $side]
    set row "^(\\S+)(?: \\(\\S+\\))?\\s+($number)\\s+($number)\\s+($number) \\((MET|VIOLATED)\\)$"
    set worst {}
    set group {}
    foreach line [split $text \n] {
        if {[string trim $line] eq {}} continue
        if {[regexp {^(\S+) group (\S.*)$} $line -> found name]} {
            if {$found ne $kind} {
                error "$found group $name in a $side report"
            }
            set group $name
        } elseif {[regexp {^\s+Required\s+Actual$} $line]
                  || [regexp {^Endpoint\s+Delay\s+Delay\s+Slack$} $line]
                  || [regexp {^-+$} $line]} {
        } elseif {$group ne {} && [regexp $row $line -> endpoint required actual slack state]} {
            if {($slack < 0) != ($state eq "VIOLATED")} {
                error "slack $slack marked $state at $endpoint"
            }
            if {$worst eq {} || $slack < $worst} {
                set worst $slack
            }
        } else {
            error "unparsed line in the $side report: $line"
        }
    }
    if {$worst eq {}} {
        error "no $side paths"
    }
    return $worst
}

proc flow::unconstrained {text} {
    set count 0
    set names 0
    foreach line [split $text \n] {
        if {[string trim $line] eq {}} continue
        if {[regexp {^Warning: There (?:are|is) ([0-9]+) unconstrained endpoints?\.$} $line -> count]} {
        } elseif {$count && [regexp {^\s+\S+$} $line]} {
            incr names
        } else {
            error "unparsed line in the unconstrained endpoints: $line"
        }
    }
    if {$names && $names != $count} {
        error "$count unconstrained endpoints counted, $names listed"
    }
    return $count
}

# report_cell_usage, without fill and tap cells
proc flow::cells {text} {
    set rows {}
    set header 0
    foreach line [split $text \n] {
        if {[string trim $line] eq {}} continue
        if {[regexp {^Cell type report:\s+Count\s+Area$} $line]} {
            set header 1
        } elseif {$header && [regexp {^\s+(\S.*\S)\s+([0-9]+)\s+[0-9.]+$} $line -> type count]} {
            dict set rows $type $count
        } else {
            error "unparsed line in the cell report: $line"
        }
    }
    if {![dict exists $rows Total]} {
        error "cell report has no total"
    }
    set total [dict get $rows Total]
    set sum 0
    set physical 0
    dict for {type count} $rows {
        if {$type eq "Total"} continue
        incr sum $count
        if {$type in {{Fill cell} {Tap cell} {Endcap cell}}} {
            incr physical $count
        }
    }
    if {$sum != $total} {
        error "cell report rows add up to $sum, its total is $total"
    }
    return [expr {$total - $physical}]
}

proc flow::core_area {text} {
    variable number
    set area {}
    foreach line [split $text \n] {
        if {[string trim $line] eq {}} continue
        if {$area ne {} || ![regexp "^core area ($number) um\\^2$" $line -> area]} {
            error "unparsed line in the area section: $line"
        }
    }
    if {$area eq {}} {
        error "no core area"
    }
    return $area
}

# figures of a routed run: the route log, the router's drc report and one sta log per corner
proc flow::figures {route_log drc_report sta_logs} {
    set log [read_report $route_log]
    set markers [drc_markers [read_report $drc_report]]
    set routed [route_violations $log]
    if {$markers != $routed} {
        error "drc report has $markers markers, the route log $routed violations"
    }
    dict set figures violations [expr {$markers + [antenna_violations $log]}]

    set unconstrained 0
    dict for {corner path} $sta_logs {
        set text [read_report $path]
        if {"==== end" ni [split $text \n]} {
            error "$path stops before its end"
        }
        dict set figures setup_slack_${corner}_ns [worst_slack [section $text setup] max]
        dict set figures hold_slack_${corner}_ns [worst_slack [section $text hold] min]
        set unconstrained [expr {max($unconstrained, [unconstrained [section $text unconstrained]])}]
        if {![dict exists $figures cells]} {
            dict set figures cells [cells [section $text cells]]
            dict set figures area_um2 [core_area [section $text area]]
        }
    }
    dict set figures unconstrained_endpoints $unconstrained
    return $figures
}
