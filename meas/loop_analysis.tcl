source [file join [file dirname [info script]] wave.tcl]

namespace eval loop {}

# loop gain T = H_held / H_free - 1

proc loop::analyse {freqs free held} {
    lassign $free free_re free_im
    lassign $held held_re held_im
    set pi [expr {acos(-1)}]
    set mags {}
    set phases {}
    set previous {}
    foreach a $held_re b $held_im c $free_re d $free_im {
        lassign [wave::cdiv [list $a $b] [list $c $d]] re im
        set re [expr {$re - 1.0}]
        lappend mags [expr {hypot($re, $im)}]
        set angle [expr {atan2($im, $re) * 180.0 / $pi}]
        if {$previous ne {}} {
            set angle [expr {$angle - 360.0 * round(($angle - $previous) / 360.0)}]
        } elseif {$angle > 0} {
            # a negative real T can land on +180 or -180; start below zero so that a lag past
            # the start reads as a lost margin and never as a margin of more than 180 deg
            set angle [expr {$angle - 360.0}]
        }
        lappend phases $angle
        set previous $angle
    }

    if {[lindex $mags 0] < 1.0} {
        error [format "|T| is %.3g at the lowest frequency, below 1" [lindex $mags 0]]
    }
    set last [expr {[llength $mags] - 2}]
    for {set k 0} {$k <= $last} {incr k} {
        if {[lindex $mags $k] >= 1.0 && [lindex $mags $k+1] < 1.0} {
            break
        }
    }
    if {$k > $last} {
        error "|T| never falls through 1 inside the sweep"
    }
    set da [expr {20.0 * log10([lindex $mags $k])}]
    set db [expr {20.0 * log10([lindex $mags $k+1])}]
    set fraction [expr {$da / ($da - $db)}]
    set fa [lindex $freqs $k]
    set fb [lindex $freqs $k+1]
    set crossover [expr {exp(log($fa) + $fraction * (log($fb) - log($fa)))}]
    set phase [expr {[lindex $phases $k] + $fraction * ([lindex $phases $k+1] - [lindex $phases $k])}]
    dict create dc [expr {20.0 * log10([lindex $mags 0])}] crossover $crossover margin [expr {180.0 + $phase}]
}

# held loop gain through the bench hold over the free loop gain, in percent, at every sweep
# point; ideal is the response with the gate tied
proc loop::hold_ratios {freqs free ideal hold} {
    set count [llength $freqs]
    foreach name {free ideal hold} {
        if {[llength [set $name]] != 2} {
            error "$name response is not a real and an imaginary part"
        }
        foreach part [set $name] {
            if {[llength $part] != $count} {
                error "$name response has [llength $part] points for $count frequencies"
            }
        }
    }
    foreach value [concat $freqs {*}$free {*}$ideal {*}$hold] {
        if {![string is double -strict $value] || $value != $value} {
            error "\"$value\" in the loop responses is not a number"
        }
    }

    set ratios {}
    for {set k 0} {$k < $count} {incr k} {
        set reference [list [lindex $ideal 0 $k] [lindex $ideal 1 $k]]
        foreach name {free hold} {
            lassign [wave::cdiv $reference [list [lindex [set $name] 0 $k] [lindex [set $name] 1 $k]]] re im
            set gain($name) [expr {hypot($re - 1.0, $im)}]
        }
        if {$gain(free) == 0} {
            error [format "free loop gain is zero at %g Hz" [lindex $freqs $k]]
        }
        lappend ratios [expr {100.0 * $gain(hold) / $gain(free)}]
    }
    return $ratios
}

# the ratio at the sweep point nearest to f, which must lie within 2% of it
proc loop::hold_gain {freqs free ideal hold {f 1e4}} {
    set ratios [loop::hold_ratios $freqs $free $ideal $hold]
    set best {}
    set k 0
    foreach point $freqs {
        if {$point > 0} {
            set distance [expr {abs(log($point / $f))}]
            if {$best eq {} || $distance < [lindex $best 1]} {
                set best [list $k $distance]
            }
        }
        incr k
    }
    if {$best eq {} || [lindex $best 1] > log(1.02)} {
        error [format "no sweep point within 2%% of %g Hz" $f]
    }
    lindex $ratios [lindex $best 0]
}

# the largest ratio from fmin to fmax; the sweep must reach both ends within 2%
proc loop::hold_gain_max {freqs free ideal hold {fmin 1e3} {fmax 1e6}} {
    set ratios [loop::hold_ratios $freqs $free $ideal $hold]
    set low [tcl::mathfunc::min {*}$freqs]
    set high [tcl::mathfunc::max {*}$freqs]
    if {$low > 1.02 * $fmin || $high < $fmax / 1.02} {
        error [format "the sweep from %g to %g Hz does not reach %g to %g Hz" $low $high $fmin $fmax]
    }
    set worst {}
    foreach point $freqs ratio $ratios {
        if {$point >= $fmin / 1.02 && $point <= 1.02 * $fmax} {
            if {$worst eq {} || $ratio > $worst} {
                set worst $ratio
            }
        }
    }
    return $worst
}
