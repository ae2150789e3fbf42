source [file join [file dirname [info script]] wave.tcl]
source [file join [file dirname [info script]] raw.tcl]
source [file join [file dirname [info script]] pick.tcl]
source [file join [file dirname [info script]] noise_analysis.tcl]
source [file join [file dirname [info script]] .. scripts check_netlist.tcl]

namespace eval closein {
    variable halves {p n}
}

# netlist

proc closein::Element {line} {
    set words [regexp -all -inline {\S+} [regsub -all {\s*=\s*} $line =]]
    set name [lindex $words 0]
    set type [string index $name 0]
    switch -- $type {
        x {
            set first [lsearch -glob $words *=*]
            set last [expr {$first < 0 ? [llength $words] - 1 : $first - 1}]
            if {$last < 2} {
                error "unparsable instance \"$line\""
            }
            set nodes [lrange $words 1 $last-1]
            set model [lindex $words $last]
            set rest [lrange $words $last+1 end]
        }
        m {
            if {[llength $words] < 6} {
                error "unparsable mosfet \"$line\""
            }
            set nodes [lrange $words 1 4]
            set model [lindex $words 5]
            set rest [lrange $words 6 end]
        }
        r - c - l - v - i {
            if {[llength $words] < 4} {
                error "unparsable element \"$line\""
            }
            set nodes [lrange $words 1 2]
            set model {}
            set rest [lrange $words 3 end]
        }
        default {
            error "element \"$name\" of a type that the bench does not read"
        }
    }
    if {$type eq "m" || ($type eq "x" && [regexp {^sky130_fd_pr__[np]fet} $model])} {
        set kind mos
    } elseif {$type eq "r" || ($type eq "x" && [string match sky130_fd_pr__res_* $model])} {
        set kind res
    } else {
        set kind other
    }
    dict create name $name type $type nodes $nodes model $model rest $rest kind $kind
}

proc closein::Line {element} {
    dict with element {}
    string trim [join [list $name {*}$nodes $model {*}$rest]]
}

# subcircuits by name, each with its ports and element lines
proc closein::parse {text} {
    set subckts [dict create]
    set current {}
    foreach line [netcheck::lines [string tolower $text]] {
        set words [regexp -all -inline {\S+} $line]
        switch -glob -- [lindex $words 0] {
            .subckt {
                if {$current ne ""} {
                    error "subcircuit [lindex $words 1] opens inside $current"
                }
                set current [lindex $words 1]
                set ports [lsearch -all -inline -not -glob [lrange $words 2 end] *=*]
                dict set subckts $current [dict create ports $ports \
                    params [expr {[llength $ports] < [llength $words] - 2}] lines {}]
            }
            .ends {
                if {$current eq ""} {
                    error ".ends outside a subcircuit"
                }
                set current {}
            }
            default {
                if {$current ne ""} {
                    dict with subckts $current {
                        lappend lines $line
                    }
                }
            }
        }
    }
    if {$current ne ""} {
        error "subcircuit $current has no .ends"
    }
    return $subckts
}

# every element of top with the subcircuits of the netlist expanded, nets named in top's
# scope (x1/n becomes x1_n) and elements after their instance (x1/xm1 becomes xm1_x1)
proc closein::flatten {subckts top {prefix {}} {map {}}} {
    if {![dict exists $subckts $top]} {
        error "no subcircuit $top in the netlist"
    }
    set result {}
    foreach line [dict get $subckts $top lines] {
        if {[string index $line 0] eq "."} {
            error "$top holds \"$line\", which the bench cannot copy"
        }
        set element [closein::Element $line]
        set nodes {}
        foreach node [dict get $element nodes] {
            if {[dict exists $map $node]} {
                lappend nodes [dict get $map $node]
            } elseif {$prefix eq "" || $node in {0 gnd}} {
                lappend nodes $node
            } else {
                lappend nodes ${prefix}_$node
            }
        }
        dict set element nodes $nodes
        if {$prefix ne ""} {
            dict set element name [dict get $element name]_$prefix
        }
        set model [dict get $element model]
        if {[dict get $element type] eq "x" && [dict exists $subckts $model]} {
            set ports [dict get $subckts $model ports]
            if {[dict get $subckts $model params] || [llength [dict get $element rest]]} {
                error "$model is instantiated with parameters, which the bench cannot flatten"
            }
            if {[llength $ports] != [llength $nodes]} {
                error "[dict get $element name] gives [llength $nodes] nets to the [llength $ports] ports of $model"
            }
            set inner [dict create]
            foreach port $ports node $nodes {
                dict set inner $port $node
            }
            lappend result {*}[closein::flatten $subckts $model [dict get $element name] $inner]
        } else {
            lappend result $element
        }
    }
    return $result
}

# resistor chains from a net through series nets (two resistor ends and capacitors only),
# each as {end resistors}
proc closein::Chains {elements from named} {
    set touches [dict create]
    foreach element $elements {
        set kind [dict get $element kind]
        set nodes [dict get $element nodes]
        if {$kind eq "res"} {
            set nodes [lrange $nodes 0 1]
        }
        foreach node $nodes {
            dict lappend touches $node [list $kind [dict get $element name] $nodes [dict get $element type]]
        }
    }
    set result {}
    foreach touch [expr {[dict exists $touches $from] ? [dict get $touches $from] : {}}] {
        lassign $touch kind name nodes
        if {$kind ne "res"} {
            continue
        }
        set chain [list $name]
        set here [lindex $nodes [expr {[lindex $nodes 0] eq $from ? 1 : 0}]]
        while {$here ni $named && $here ne $from} {
            set resistors [lsearch -all -inline -index 0 [dict get $touches $here] res]
            set others [lsearch -all -inline -index 0 -not [dict get $touches $here] res]
            if {[llength $resistors] != 2 || [llength [lsearch -all -inline -index 3 -not $others c]]} {
                break
            }
            set next [lsearch -inline -not -index 1 $resistors [lindex $chain end]]
            if {[lindex $next 1] in $chain} {
                break
            }
            lappend chain [lindex $next 1]
            set nodes [lindex $next 2]
            set here [lindex $nodes [expr {[lindex $nodes 0] eq $here ? 1 : 0}]]
        }
        lappend result [list $here $chain]
    }
    return $result
}

proc closein::Between {elements a b named} {
    set result {}
    foreach chain [closein::Chains $elements $a $named] {
        if {[lindex $chain 0] eq $b} {
            lappend result [list $a $b [lindex $chain 1]]
        }
    }
    return $result
}

# The sources of each half, found by their nets. M1 has its gate on g and its channel between
# the tank node and s, and M3 has its gate on s and its channel between t and the gate-load
# node. Each resistor source is a list of networks {a b resistors} from the net a that it loads.
proc closein::find {elements ports} {
    variable halves
    set result [dict create]
    foreach half $halves {
        set nets [dict create tank tank_$half g g_$half s s_$half t t_$half \
            var var_$half plate plate_$half]
        dict with nets {}
        set named [concat $ports [dict values $nets]]
        set m1 {}
        set m3 {}
        set loads {}
        foreach element $elements {
            if {[dict get $element kind] ne "mos"} {
                continue
            }
            lassign [dict get $element nodes] drain gate source
            set channel [lsort [list $drain $source]]
            if {$gate eq $g && $channel eq [lsort [list $tank $s]]} {
                lappend m1 [dict get $element name]
            } elseif {$gate eq $s && $t in $channel} {
                lappend m3 [dict get $element name]
                lappend loads [lsearch -inline -not -exact $channel $t]
            }
        }
        foreach {name devices} [list M1 $m1 M3 $m3] {
            if {[llength $devices] == 0} {
                error "no $name found on the $half half"
            }
        }
        set loads [lsort -unique $loads]
        if {[llength $loads] != 1} {
            error "the M3 devices of the $half half drain into [llength $loads] nets ([join $loads {, }])"
        }
        set load [lindex $loads 0]
        lappend named $load

        set networks [dict create \
            gate_load [closein::Between $elements $load vdd_en $named] \
            rr [closein::Between $elements $s $t $named] \
            rt [closein::Between $elements $t vss $named]]
        if {$load ne $g} {
            dict set networks rd [closein::Between $elements $load $g $named]
        }
        foreach {name net} [list var_bias $var plate_bias $plate] {
            dict set networks $name [lmap chain [closein::Chains $elements $net $named] {
                list $net [lindex $chain 0] [lindex $chain 1]
            }]
        }
        dict for {name found} $networks {
            if {[llength $found] == 0} {
                error "no resistor found for $name on the $half half"
            }
        }
        dict set result $half [dict create m1 $m1 m3 $m3 load $load gate $g source $s tank $tank \
            networks $networks]
    }
    return $result
}

# bench copy

# The flat tetlo_core with the sources in place. A threshold step moves the gates of its
# devices onto a node of their own, behind a voltage source from the gate net; a current step
# is a current source between two nets. steps lists {name threshold pwl {half {net devices}}}
# and {name current pwl {half {into from}}}. The copy is read back, and a device that kept its
# gate or a source that is missing fails.
proc closein::core {ports elements steps} {
    set moved [dict create]
    set added {}
    foreach step $steps {
        lassign $step name kind pwl halves
        dict for {half nets} $halves {
            if {$kind eq "threshold"} {
                lassign $nets gate devices
                set node closein_${name}_$half
                foreach device $devices {
                    dict set moved $device [list $gate $node]
                }
                lappend added [list vclosein_${name}_$half $gate $node $pwl]
            } else {
                lassign $nets into from
                lappend added [list iclosein_${name}_$half $from $into $pwl]
            }
        }
    }
    set lines [list ".subckt tetlo_core [join $ports]"]
    foreach element $elements {
        set name [dict get $element name]
        if {[dict exists $moved $name]} {
            lassign [dict get $moved $name] gate node
            if {[lindex [dict get $element nodes] 1] ne $gate} {
                error "$name has its gate on [lindex [dict get $element nodes] 1], not $gate"
            }
            dict set element nodes [lreplace [dict get $element nodes] 1 1 $node]
        }
        lappend lines [closein::Line $element]
    }
    foreach source $added {
        lappend lines [join $source]
    }
    lappend lines ".ends tetlo_core"
    set text [join $lines \n]

    set copy [dict create]
    foreach element [closein::flatten [closein::parse $text] tetlo_core] {
        dict set copy [dict get $element name] [dict get $element nodes]
    }
    dict for {device change} $moved {
        if {![dict exists $copy $device] || [lindex [dict get $copy $device] 1] ne [lindex $change 1]} {
            error "$device was not moved onto its threshold step"
        }
    }
    foreach source $added {
        if {![dict exists $copy [lindex $source 0]] || [dict get $copy [lindex $source 0]] ne [lrange $source 1 2]} {
            error "[lindex $source 0] is missing from the copy"
        }
    }
    return $text
}

# staircase

# segments {start end source level}: the settling segment at zero, then each source's own
# step followed by a return to zero; sources is a list of {name level length}
proc closein::schedule {sources settle} {
    set segments [list [list 0.0 $settle zero 0.0]]
    set time $settle
    foreach source $sources {
        lassign $source name level length
        lappend segments [list $time [expr {$time + $length}] $name $level] \
            [list [expr {$time + $length}] [expr {$time + 2 * $length}] zero 0.0]
        set time [expr {$time + 2 * $length}]
    }
    return $segments
}

# staircase of one source, value while its own segment lasts and 0 elsewhere
proc closein::pwl {segments name value {ramp 5e-9}} {
    set points [list 0 0]
    set previous 0
    foreach segment $segments {
        lassign $segment start end source
        set level [expr {$source eq $name ? $value : 0}]
        if {$level ne $previous} {
            lappend points [format %.6g $start] $previous [format %.6g [expr {$start + $ramp}]] $level
            set previous $level
        }
    }
    return "pwl([join $points])"
}

# frequency over the last window of every segment, and its change from the window before
proc closein::levels {t p n segments {window 10e-9}} {
    lassign [lindex $segments 0] start end
    wave::settled $t $p $n $window $end
    set d [wave::diff $p $n]
    set result {}
    foreach segment $segments {
        lassign $segment start end source level
        if {$end - $start < 3 * $window} {
            error [format "segment of %s shorter than three windows" $source]
        }
        if {[catch {
            set last [wave::frequency $t $d [expr {$end - $window}] $end]
            set before [wave::frequency $t $d [expr {$end - 2 * $window}] [expr {$end - $window}]]
        } message]} {
            error [format "segment of %s at %.1f ns: %s" $source [expr {$start * 1e9}] $message]
        }
        lappend result [list $source $level $last [expr {$last - $before}]]
    }
    return $result
}

# a staircase in the record must match its schedule in the middle of every segment
proc closein::applied {t values segments name} {
    foreach segment $segments {
        lassign $segment start end source level
        set expected [expr {$source eq $name ? $level : 0.0}]
        set value [wave::at $t $values [expr {0.5 * ($start + $end)}]]
        if {abs($value - $expected) > 1e-3 * abs($expected) + 1e-9} {
            error [format "the staircase of %s reads %.4g at %.1f ns, not %.4g" \
                $name $value [expr {0.5e9 * ($start + $end)}] $expected]
        }
    }
}

# Shift per unit of each source against the mean of the zero levels on either side. The
# resolution is the spread of all zero levels over the step; a shift below it is floored at it
# and marked bound. A step still moving by more than the resolution or 5% of its shift fails,
# and so does a zero level moving by more than the resolution or 5% of the larger shift beside
# it, since a step's tail runs on into the zero after it.
proc closein::shifts {levels names} {
    set zeros {}
    foreach level $levels {
        if {[lindex $level 0] eq "zero"} {
            lappend zeros [lindex $level 2]
        }
    }
    if {[llength $zeros] < 3} {
        error "fewer than three zero levels"
    }
    set spread [expr {[pick::max $zeros] - [pick::min $zeros]}]

    set shifts [lrepeat [llength $levels] 0.0]
    set index 0
    foreach level $levels {
        lassign $level source
        if {$source ne "zero"} {
            if {$index == 0 || $index == [llength $levels] - 1
                    || [lindex $levels $index-1 0] ne "zero" || [lindex $levels $index+1 0] ne "zero"} {
                error "the step of $source is not between two zero levels"
            }
            lset shifts $index [expr {[lindex $level 2]
                - 0.5 * ([lindex $levels $index-1 2] + [lindex $levels $index+1 2])}]
        }
        incr index
    }
    set index 0
    foreach level $levels {
        lassign $level source
        if {$source eq "zero"} {
            set beside [lmap k [list [expr {$index - 1}] [expr {$index + 1}]] {
                expr {$k >= 0 && $k < [llength $levels] ? abs([lindex $shifts $k]) : 0.0}
            }]
            set allowed [expr {max($spread, 0.05 * [pick::max $beside])}]
            set segment [expr {$index == 0 ? "the first zero level"
                : "the zero after [lindex $levels $index-1 0]"}]
        } else {
            set allowed [expr {max($spread, 0.05 * abs([lindex $shifts $index]))}]
            set segment $source
        }
        if {abs([lindex $level 3]) > $allowed} {
            error [format "%s has not settled: %.4g Hz between the last two windows against %.4g Hz allowed" \
                $segment [lindex $level 3] $allowed]
        }
        incr index
    }

    set result [dict create]
    foreach name $names {
        set index [lsearch -index 0 -exact $levels $name]
        if {$index < 0} {
            error "no step of $name in the record"
        }
        set level [lindex $levels $index 1]
        if {$level == 0} {
            error "the step of $name is zero"
        }
        set k [expr {[lindex $shifts $index] / $level}]
        set resolution [expr {$spread / abs($level)}]
        set bound [expr {abs($k) < $resolution}]
        dict set result $name [dict create k $k resolution $resolution bound $bound \
            floored [expr {$bound ? $resolution : abs($k)}]]
    }
    dict create shifts $result spread $spread
}

# phase noise

# L(df) = sum of count k^2 s(df) / (2 df^2), with each term's share; terms maps a name to
# {k count density}
proc closein::sum {terms offset} {
    set total 0.0
    set parts [dict create]
    dict for {name term} $terms {
        lassign $term k count density
        if {![string is double -strict $k] || ![string is double -strict $density] || $density < 0} {
            error "$name has no sensitivity or density"
        }
        set part [expr {$count * $k * $k * $density / (2.0 * $offset * $offset)}]
        dict set parts $name $part
        set total [expr {$total + $part}]
    }
    if {$total <= 0} {
        error "the phase noise sum is zero"
    }
    dict create total $total dbchz [expr {10.0 * log10($total)}] \
        shares [dict map {name part} $parts {expr {$part / $total}}]
}

# The carrier's own white noise as a 1/f^2 part in dBc/Hz at each offset, by leeson with the
# coil's loss and q at f0 and the power of the differential amplitude across that loss. The
# noise factor is the thermal one alone. The white-floor factor and the flicker corner stay
# out, because the sensitivity sum already holds the low-frequency sources, their white parts
# included.
proc closein::carrier {freqs onoise f0 amplitude temperature offsets} {
    set tank [noise::tank $f0]
    set gll [dict get $tank gll]
    set power [expr {$amplitude ** 2 * $gll / 2.0}]
    if {!($power > 0)} {
        error "no carrier power at [format %.4g $amplitude] V"
    }
    set factor [dict get [noise::band $freqs $onoise $f0 $gll $temperature] thermal]
    set result [dict create factor $factor]
    foreach offset $offsets {
        dict set result $offset [noise::leeson $offset $f0 [dict get $tank ql] $power $factor 0.0 $temperature]
    }
    return $result
}

# parts of the phase noise in dBc/Hz added in power
proc closein::total {args} {
    if {[llength $args] == 0} {
        error "no phase noise part to add"
    }
    set total 0.0
    foreach part $args {
        if {![string is double -strict $part] || $part != $part || abs($part) == Inf} {
            error "phase noise part \"$part\" is not a finite number"
        }
        set total [expr {$total + 10.0 ** ($part / 10.0)}]
    }
    expr {10.0 * log10($total)}
}

# how far one source's share lies below a group's, in dB
proc closein::below {shares group name} {
    if {![dict exists $shares $name]} {
        error "no share of $name"
    }
    set total 0.0
    foreach member $group {
        if {![dict exists $shares $member]} {
            error "no share of $member"
        }
        set total [expr {$total + [dict get $shares $member]}]
    }
    set share [dict get $shares $name]
    if {$total <= 0 || $share <= 0} {
        error "a zero share: $name [format %g $share] against [format %g $total]"
    }
    expr {10.0 * log10($total / $share)}
}

# records

# squared density of a .noise record at 10 and 100 kHz: inoise_spectrum of a device alone is
# its gate-referred s_id / gm^2
proc closein::density {path name} {
    set data [raw::load $path]
    set freqs [raw::vector $data frequency]
    set values [raw::vector $data $name]
    if {[llength $freqs] != [llength $values]} {
        error "[file tail $path]: vectors differ in length"
    }
    set density [lmap v $values {expr {$v * $v}}]
    dict create 1e4 [noise::at $freqs $density 1e4] 1e5 [noise::at $freqs $density 1e5]
}

# resistance of a network held at its operating point, from the ac current of a 1 V drive
proc closein::resistance {path source} {
    set data [raw::load $path]
    set current [lindex [raw::vector $data i($source)] 0]
    if {![string is double -strict $current] || $current == 0} {
        error "[file tail $path]: no current through $source"
    }
    expr {1.0 / abs($current)}
}

# operating-point voltages of nets, by their names in the deck
proc closein::voltages {path nets} {
    set data [raw::load $path]
    set result [dict create]
    foreach net $nets {
        dict set result $net [lindex [raw::vector $data v($net)] 0]
    }
    return $result
}
