namespace eval gen {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable count 0
    variable pi [expr {acos(-1)}]
}

proc gen::tempdir {} {
    variable count
    set dir [file join /tmp tetlo-meas-[pid]-[incr count]]
    file delete -force $dir
    file mkdir $dir
    return $dir
}

# times from t0 to t1, each step drawn between 0.5 and 1.5 times step
# frequencies from fmin to fmax, 20 a decade
proc gen::sweep {fmin fmax} {
    set freqs {}
    for {set k 0} {1} {incr k} {
        set f [expr {$fmin * 10 ** ($k / 20.0)}]
        if {$f > $fmax * 1.0001} {
            break
        }
        lappend freqs $f
    }
    return $freqs
}

proc gen::grid {t0 t1 step {seed 11}} {
    expr {srand($seed)}
    set result [list $t0]
    set t $t0
    while {$t < $t1} {
        set t [expr {min($t1, $t + $step * (0.5 + rand()))}]
        lappend result $t
    }
    return $result
}

proc gen::Type {name} {
    if {$name in {time frequency}} {
        return $name
    }
    if {[string match i(*) $name] || [string match *#branch $name]} {
        return current
    }
    return voltage
}

# vectors are value lists, or {re-list im-list} pairs when complex is set
proc gen::raw {path plot names vectors {format binary} {complex 0}} {
    set points [llength [expr {$complex ? [lindex $vectors 0 0] : [lindex $vectors 0]}]]
    set text "Title: generated\nDate: none\nPlotname: $plot\n"
    append text "Flags: [expr {$complex ? "complex" : "real"}]\n"
    append text "No. Variables: [llength $names]\nNo. Points: $points\nVariables:\n"
    set i 0
    foreach name $names {
        append text "\t$i\t$name\t[gen::Type $name]\n"
        incr i
    }

    set columns {}
    foreach vector $vectors {
        if {$complex} {
            lappend columns [lindex $vector 0] [lindex $vector 1]
        } else {
            lappend columns $vector
        }
    }
    set width [expr {$complex ? 2 : 1}]

    set channel [open $path wb]
    if {$format eq "binary"} {
        puts -nonewline $channel "${text}Binary:\n"
        for {set k 0} {$k < $points} {incr k} {
            set row [lmap column $columns {lindex $column $k}]
            puts -nonewline $channel [binary format q* $row]
        }
    } else {
        puts -nonewline $channel "${text}Values:\n"
        for {set k 0} {$k < $points} {incr k} {
            set row [lmap column $columns {format %.15e [lindex $column $k]}]
            set entries {}
            for {set j 0} {$j < [llength $row]} {incr j $width} {
                lappend entries [join [lrange $row $j [expr {$j + $width - 1}]] ,]
            }
            puts -nonewline $channel " $k\t[join $entries \n\t]\n\n"
        }
    }
    close $channel
    return $path
}

proc gen::bytes {path} {
    set channel [open $path rb]
    set data [read $channel]
    close $channel
    return $data
}

proc gen::store {path data} {
    set channel [open $path wb]
    puts -nonewline $channel $data
    close $channel
    return $path
}

# waveform pieces

proc gen::wave {t f amplitude {phase 0.0} {harmonics {}}} {
    variable pi
    lmap x $t {
        set w [expr {2.0 * $pi * $f * $x}]
        set value [expr {sin($w + $phase)}]
        foreach {order level angle} $harmonics {
            set value [expr {$value + $level * sin($order * $w + $angle)}]
        }
        expr {$amplitude * $value}
    }
}

proc gen::logistic {t middle width} {
    lmap x $t {expr {1.0 / (1.0 + exp(-($x - $middle) / $width))}}
}

proc gen::product {a b} {
    lmap x $a y $b {expr {$x * $y}}
}

proc gen::offset {values level {sign 1.0}} {
    lmap x $values {expr {$level + $sign * $x}}
}

# a tone sum with random phases, spread evenly over the band
proc gen::noise {t low high tones amplitude {seed 5}} {
    variable pi
    expr {srand($seed)}
    set parts {}
    for {set k 0} {$k < $tones} {incr k} {
        lappend parts [expr {$low + ($high - $low) * $k / ($tones - 1.0)}] [expr {2.0 * $pi * rand()}]
    }
    set scale [expr {$amplitude / sqrt($tones / 2.0)}]
    lmap x $t {
        set sum 0.0
        foreach {f phase} $parts {
            set sum [expr {$sum + sin(2.0 * $pi * $f * $x + $phase)}]
        }
        expr {$scale * $sum}
    }
}

# bench inputs

proc gen::tank {path f {amplitude 0.5} {length 30e-9} {step 4e-12} {seed 3}} {
    set t [gen::grid 0.0 $length $step $seed]
    set swing [gen::wave $t $f $amplitude]
    gen::raw $path {Transient Analysis} {time v(tank_p) v(tank_n)} \
        [list $t [gen::offset $swing 1.8] [gen::offset $swing 1.8 -1.0]]
}

proc gen::osc {path args} {
    variable pi
    set options [dict merge {vdd 1.8 f 2.437e9 tank 0.6 lo 0.4 middle 40e-9 width 5e-9
        length 100e-9 enable 5e-9 decay 0 format binary gate 1.0 source 0.5 divider 0.4
        share_p 0.45 share_n 0.45 tau_p 4e-9 tau_n 4e-9 drop {}} $args]
    dict with options {}
    set harmonics [list 2 0.0316228 0.7 3 0.0562341 1.9]

    set t [gen::grid 0.0 $length 2e-12 7]
    if {$decay} {
        set envelope [lmap x $t {expr {exp(-$x / 50e-9)}}]
    } else {
        set envelope [gen::logistic $t $middle $width]
    }
    set swing [gen::product $envelope [gen::wave $t $f $tank]]
    set out [gen::product $envelope [gen::wave $t $f $lo 0.0 $harmonics]]
    set en [lmap x $t {expr {$x < $enable ? 0.0 : ($x < $enable + 100e-12 ? $vdd * ($x - $enable) / 100e-12 : $vdd)}}]
    set ibias [lmap x $en {expr {$x < 0.5 * $vdd ? 0.62 : 1.1}}]
    set supply [lmap x $t e $envelope {
        expr {$x < $enable + 100e-12 ? -200.35e-6
            : -(200.35e-6 + 8e-3 * $e + 2e-3 * $e * sin(4.0 * $pi * $f * $x + 0.3))}
    }]
    set iref [lrepeat [llength $t] 200e-6]

    # each gate rises exponentially from en and carries its share of the opposite tank swing
    foreach side {p n} sign {1.0 -1.0} {
        set tau [set tau_$side]
        set share [set share_$side]
        set ramp [lmap x $t {expr {$x < $enable ? 0.0 : 1.0 - exp(-($x - $enable) / $tau)}}]
        set node(g_$side) [lmap r $ramp w $swing {expr {$gate * $r - $sign * $share * $w}}]
        set node(s_$side) [lmap r $ramp w $swing {expr {$source * $r + $sign * $divider * $w}}]
    }

    set names {time v(en) v(tank_p) v(tank_n) v(lo_p) v(lo_n) v(ibias) vdd#branch i(vref)}
    set vectors [list $t $en [gen::offset $swing $vdd] [gen::offset $swing $vdd -1.0] \
        [gen::offset $out 0.9 0.5] [gen::offset $out 0.9 -0.5] $ibias $supply $iref]
    foreach name {g_p g_n s_p s_n} {
        if {$name ni $drop} {
            lappend names v(xdut.xcore.$name)
            lappend vectors $node($name)
        }
    }
    gen::raw $path {Transient Analysis} $names $vectors $format
}

# segments are {level-ua frequency} pairs, each 30 ns with a 0.5 ns ramp into it
# shifts gives the probe levels' change per unit of injection, in V:
# amplitude (differential tank), s, t and g (both halves alike)
proc gen::staircase {path segments {seed 9} {shifts {amplitude 0 s 0 t 0 g 0}}} {
    variable pi
    set length 30e-9
    set ramp 0.5e-9
    set t [gen::grid 0.0 [expr {$length * [llength $segments]}] 3e-12 $seed]
    set inj {}
    set p {}
    set n {}
    foreach node {s t g} {
        set probe($node) {}
    }
    set phase 0.0
    set index 0
    set start 0.0
    set previous [lindex $segments 0 0]
    lassign [lindex $segments 0] level f
    set tp 0.0
    foreach x $t {
        while {$x > $start + $length && $index < [llength $segments] - 1} {
            set phase [expr {$phase + 2.0 * $pi * $f * ($start + $length - $tp)}]
            set tp [expr {$start + $length}]
            set start $tp
            set previous $level
            incr index
            lassign [lindex $segments $index] level f
        }
        set phase [expr {$phase + 2.0 * $pi * $f * ($x - $tp)}]
        set tp $x
        set into [expr {$x - $start}]
        set now [expr {$into < $ramp ? $previous + ($level - $previous) * $into / $ramp : $level}]
        lappend inj $now
        set swing [expr {(0.5 + 0.5 * [dict get $shifts amplitude] * $now) * sin($phase)}]
        lappend p [expr {1.8 + $swing}]
        lappend n [expr {1.8 - $swing}]
        foreach node {s t g} base {0.6 0.02 1.0} {
            lappend probe($node) [expr {$base + [dict get $shifts $node] * $now}]
        }
    }
    set names {time v(tank_p) v(tank_n) v(inj)}
    set vectors [list $t $p $n $inj]
    foreach node {s t g} {
        foreach half {p n} {
            lappend names v(xdut.xcore.${node}_$half)
            lappend vectors $probe($node)
        }
    }
    gen::raw $path {Transient Analysis} $names $vectors
}

proc gen::steps {f0 slope {drift {0 60e3 -40e3 20e3 0}}} {
    set result {}
    set k 0
    foreach level {0 10 0 -10 0 10 0 -10 0} {
        if {$level == 0} {
            set f [expr {$f0 + [lindex $drift $k]}]
            incr k
        } else {
            set f [expr {$f0 + $slope * $level}]
        }
        lappend result [list $level $f]
    }
    return $result
}

# loop gain t0 / ((1 + jf/p1)(1 + jf/p2)) with the held response g = 0.5 / (1 + jf/1 GHz)
proc gen::Cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}

proc gen::Cdiv {a b} {
    lassign $a ar ai
    lassign $b br bi
    set den [expr {$br * $br + $bi * $bi}]
    list [expr {($ar * $br + $ai * $bi) / $den}] [expr {($ai * $br - $ar * $bi) / $den}]
}

# parallel g + jwc admittances, the core adding -gn and cn on top of the passive part
proc gen::negres {path gn {gp 0.5e-3} {cp 0.9e-12} {cn 0.15e-12} {gcm 1.2e-3} {ccm 2.1e-12}
        {fmin 1.5e9} {fmax 4e9} {format binary}} {
    variable pi
    set freqs {}
    for {set k 0} {$k <= 500} {incr k} {
        lappend freqs [expr {$fmin + ($fmax - $fmin) * $k / 500.0}]
    }
    set zero [lrepeat [llength $freqs] 0.0]
    set w [lmap f $freqs {expr {2.0 * $pi * $f}}]
    set pass [list [lrepeat [llength $freqs] $gp] [lmap x $w {expr {$x * $cp}}]]
    set ip [list [lrepeat [llength $freqs] [expr {$gp - $gn}]] [lmap x $w {expr {$x * ($cp + $cn)}}]]
    set cm [list [lrepeat [llength $freqs] $gcm] [lmap x $w {expr {$x * $ccm}}]]
    gen::raw $path {AC Analysis} {frequency ydiff_ip ydiff_pass ycm_ip ycm_pass} \
        [list [list $freqs $zero] $ip $pass $cm $cm] $format 1
}

# running bench scripts

proc gen::bench {name dir {vdd 1.8}} {
    variable root
    set ::env(SIGNOFF_DIR) $dir
    set ::env(SIGNOFF_VDD) $vdd
    set ::env(SIGNOFF_TEMP) 27
    set ::env(SIGNOFF_CORNER) tt
    set errors [file join $dir $name.stderr]
    set status 0
    if {[catch {exec tclsh [file join $root meas $name.tcl] 2> $errors} out options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            set status [lindex $code 2]
            regsub {\n?child process exited abnormally$} $out {} out
        } else {
            set status -1
        }
    }
    set channel [open $errors r]
    set err [string trimright [read $channel]]
    close $channel
    dict create out $out err $err status $status figures [gen::figures $out]
}

proc gen::figures {text} {
    set result [dict create]
    foreach line [split $text \n] {
        if {[regexp {^(\S+) = (\S+)$} $line -> name value]} {
            dict set result $name $value
        }
    }
    return $result
}

# checks return ok, or a line saying what was found

proc gen::near {value expected tolerance} {
    if {![string is double -strict $value]} {
        return "got \"$value\", expected $expected +- $tolerance"
    }
    if {abs($value - $expected) <= $tolerance} {
        return ok
    }
    return "got $value, expected $expected +- $tolerance"
}

proc gen::figure {run name expected tolerance} {
    if {![dict exists $run figures $name]} {
        return "no $name in output: [dict get $run out] [dict get $run err]"
    }
    gen::near [dict get $run figures $name] $expected $tolerance
}

proc gen::all {args} {
    set misses [lsearch -all -inline -not -exact $args ok]
    expr {[llength $misses] ? [join $misses "; "] : "ok"}
}
