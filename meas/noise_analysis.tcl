source [file join [file dirname [info script]] wave.tcl]

namespace eval noise {
    variable boltzmann 1.380649e-23
}

# leeson estimate in dBc/Hz

proc noise::leeson {offset f0 ql power factor corner temperature} {
    expr {10.0 * log10(2.0 * $factor * $noise::boltzmann * $temperature / $power
        * (1.0 + ($f0 / (2.0 * $ql * $offset)) ** 2)
        * (1.0 + $corner / $offset))}
}

# coil loss line to line (4 nH, 6.132 ohm in series) and its q at f0
proc noise::tank {f0} {
    set x [expr {2.0 * acos(-1) * $f0 * 4e-9}]
    set conductance [expr {6.132 / (6.132 ** 2 + $x ** 2)}]
    dict create gll $conductance ql [expr {1.0 / ($x * $conductance)}]
}

# log-log interpolation of a spectrum at f
proc noise::at {freqs values f} {
    if {[llength $freqs] < 2 || $f < [lindex $freqs 0] || $f > [lindex $freqs end]} {
        error [format "%g Hz is outside the noise sweep" $f]
    }
    foreach value $values {
        if {$value <= 0} {
            error "noise density $value is not positive"
        }
    }
    expr {exp([wave::at [lmap x $freqs {expr {log($x)}}] [lmap x $values {expr {log($x)}}] [expr {log($f)}]])}
}

# weighted least squares of s = amplitude f^-exponent + floor at one exponent, in relative error;
# a fit without a positive power law gets an infinite error
proc noise::Floor {freqs density exponent} {
    set uu 0.0
    set uv 0.0
    set vv 0.0
    set u 0.0
    set v 0.0
    foreach f $freqs s $density {
        set x [expr {$f ** -$exponent / $s}]
        set y [expr {1.0 / $s}]
        set uu [expr {$uu + $x * $x}]
        set uv [expr {$uv + $x * $y}]
        set vv [expr {$vv + $y * $y}]
        set u [expr {$u + $x}]
        set v [expr {$v + $y}]
    }
    set det [expr {$uu * $vv - $uv * $uv}]
    set amplitude [expr {$det > 0 ? ($u * $vv - $uv * $v) / $det : 0.0}]
    set floor [expr {$det > 0 ? ($uu * $v - $uv * $u) / $det : 0.0}]
    if {$floor < 0} {
        set floor 0.0
        set amplitude [expr {$u / $uu}]
    }
    set error Inf
    if {$amplitude > 0} {
        set error 0.0
        foreach f $freqs s $density {
            set error [expr {$error + (log(($amplitude * $f ** -$exponent + $floor) / $s)) ** 2}]
        }
    }
    dict create amplitude $amplitude exponent $exponent floor $floor error $error
}

# power law plus white floor over the points up to top, the exponent by a scan and a golden-section step
proc noise::fit {freqs density {top 1e6}} {
    set fs {}
    set ss {}
    foreach f $freqs s $density {
        if {$f <= $top * 1.000001} {
            lappend fs $f
            lappend ss $s
        }
    }
    if {[llength $fs] < 10 || [lindex $fs end] / [lindex $fs 0] < 99.0} {
        error [format "%d noise points over less than two decades below %g Hz, too few to fit" \
            [llength $fs] $top]
    }
    foreach s $ss {
        if {$s <= 0} {
            error "noise density $s is not positive"
        }
    }
    set lowest 0.3
    set highest 3.0
    set step 0.01
    set best {}
    for {set exponent $lowest} {$exponent <= $highest + 1e-9} {set exponent [expr {$exponent + $step}]} {
        set trial [noise::Floor $fs $ss $exponent]
        if {[dict get $trial amplitude] > 0 && ($best eq {} || [dict get $trial error] < [dict get $best error])} {
            set best $trial
        }
    }
    if {$best eq {}} {
        error "no 1/f part below [format %g $top] Hz"
    }
    set a [expr {max($lowest, [dict get $best exponent] - $step)}]
    set b [expr {min($highest, [dict get $best exponent] + $step)}]
    set ratio [expr {(sqrt(5.0) - 1.0) / 2.0}]
    while {$b - $a > 1e-6} {
        set c [expr {$b - $ratio * ($b - $a)}]
        set d [expr {$a + $ratio * ($b - $a)}]
        if {[dict get [noise::Floor $fs $ss $c] error] < [dict get [noise::Floor $fs $ss $d] error]} {
            set b $d
        } else {
            set a $c
        }
    }
    set best [noise::Floor $fs $ss [expr {0.5 * ($a + $b)}]]
    set exponent [dict get $best exponent]
    if {$exponent < $lowest + $step || $exponent > $highest - $step} {
        error [format "fitted noise exponent %.3g is at the edge of %g to %g" $exponent $lowest $highest]
    }

    # the power law must carry the lowest point, or there is no 1/f part to take a corner from
    set first [lindex $fs 0]
    if {[dict get $best amplitude] * $first ** -$exponent < [dict get $best floor]} {
        error [format "no 1/f part below %g Hz: the white floor exceeds the power law at %g Hz" $top $first]
    }
    return $best
}

# Mean line-to-line current density within 10% of f0, from the output noise across the two
# 1 ohm shunts, and the thermal noise factor that it gives against the coil loss gll.
proc noise::band {freqs onoise f0 gll temperature} {
    if {[llength $freqs] != [llength $onoise] || [llength $freqs] == 0} {
        error "noise spectrum is empty or its vectors differ in length"
    }
    set near {}
    foreach f $freqs v $onoise {
        if {$f > 0.9 * $f0 && $f < 1.1 * $f0} {
            lappend near [expr {$v * $v / 4.0}]
        }
    }
    if {[llength $near] == 0} {
        error [format "no noise point within 10%% of %g Hz" $f0]
    }
    set carrier [expr {[tcl::mathop::+ {*}$near] / [llength $near]}]
    if {!($carrier > 0) || $carrier == Inf} {
        error "carrier-band noise density $carrier is not a positive number"
    }
    dict create carrier $carrier \
        thermal [expr {1.0 + $carrier / (4.0 * $noise::boltzmann * $temperature * $gll)}]
}

# Line-to-line current density and its value at 10 kHz. The flicker corner is where the
# fitted power law meets the carrier-band density. The noise factor against the coil loss near
# f0 is multiplied by 1 + white/carrier, because white low-frequency current modulates the
# oscillator at every offset. The white level is the larger of the fitted floor and the mean
# excess over the power law between 1 and 40 MHz on the sweep's log grid, so that a plateau
# there counts in full and a peak by its width. The fit below 1 MHz alone would miss the
# loop's peaking near 10 MHz.
proc noise::spectrum {freqs onoise f0 gll temperature} {
    if {[llength $freqs] != [llength $onoise] || [llength $freqs] < 2} {
        error "noise spectrum is empty or its vectors differ in length"
    }
    set density [lmap v $onoise {expr {$v * $v / 4.0}}]
    set band [noise::band $freqs $onoise $f0 $gll $temperature]
    set carrier [dict get $band carrier]
    set thermal [dict get $band thermal]
    set s_10k [noise::at $freqs $density 1e4]

    set fit [noise::fit $freqs $density]
    set amplitude [dict get $fit amplitude]
    set exponent [dict get $fit exponent]
    set excess {}
    foreach f $freqs s $density {
        if {$f > 1e6 * 1.000001 && $f <= 40e6 * 1.000001} {
            lappend excess [expr {$s - $amplitude * $f ** -$exponent}]
        }
    }
    if {[llength $excess] == 0} {
        error "no noise point between 1 and 40 MHz"
    }
    set white [expr {max([dict get $fit floor], [tcl::mathop::+ {*}$excess] / [llength $excess])}]

    dict create s_10k $s_10k \
        corner [expr {($amplitude / $carrier) ** (1.0 / $exponent)}] exponent $exponent \
        white $white carrier $carrier thermal $thermal \
        factor [expr {$thermal * (1.0 + $white / $carrier)}]
}

# ratio of two noise densities in dB of power, reference over device
proc noise::ratio {reference device} {
    foreach value [list $reference $device] {
        if {![string is double -strict $value] || $value != $value || $value <= 0} {
            error "noise density \"$value\" is not a positive number"
        }
    }
    expr {10.0 * log10(double($reference) / $device)}
}
