package require Tcl 8.6

namespace eval wave {}

proc wave::diff {a b} {
    lmap x $a y $b {expr {$x - $y}}
}

proc wave::scale {values factor} {
    lmap x $values {expr {$x * $factor}}
}

proc wave::span {t t0 t1} {
    set first [lsearch -sorted -real -bisect $t $t0]
    if {$first < 0 || [lindex $t $first] < $t0} {
        incr first
    }
    list $first [lsearch -sorted -real -bisect $t $t1]
}

proc wave::slice {t v t0 t1} {
    lassign [wave::span $t $t0 $t1] first last
    list [lrange $t $first $last] [lrange $v $first $last]
}

proc wave::at {t v x} {
    set last [expr {[llength $t] - 1}]
    set i [lsearch -sorted -real -bisect $t $x]
    if {$i < 0 || $x > [lindex $t end]} {
        error "time $x s is outside the record"
    }
    if {$i == $last} {
        return [lindex $v $last]
    }
    set ta [lindex $t $i]
    set tb [lindex $t $i+1]
    set va [lindex $v $i]
    set vb [lindex $v $i+1]
    expr {$va + ($vb - $va) * ($x - $ta) / ($tb - $ta)}
}

proc wave::integral {t v t0 t1} {
    if {$t1 <= $t0} {
        error "empty interval from $t0 to $t1 s"
    }
    lassign [wave::span $t $t0 $t1] first last
    set tp $t0
    set vp [wave::at $t $v $t0]
    set sum 0.0
    foreach tk [lrange $t $first $last] vk [lrange $v $first $last] {
        set sum [expr {$sum + 0.5 * ($vk + $vp) * ($tk - $tp)}]
        set tp $tk
        set vp $vk
    }
    set vk [wave::at $t $v $t1]
    expr {$sum + 0.5 * ($vk + $vp) * ($t1 - $tp)}
}

proc wave::mean {t v {t0 {}} {t1 {}}} {
    if {$t0 eq {}} {
        set t0 [lindex $t 0]
    }
    if {$t1 eq {}} {
        set t1 [lindex $t end]
    }
    expr {[wave::integral $t $v $t0 $t1] / ($t1 - $t0)}
}

proc wave::amplitude {t v t0 t1} {
    lassign [wave::slice $t $v $t0 $t1] ts vs
    if {[llength $vs] < 2} {
        error "no samples from $t0 to $t1 s"
    }
    expr {0.5 * ([tcl::mathfunc::max {*}$vs] - [tcl::mathfunc::min {*}$vs])}
}

proc wave::rise {t v level} {
    set tp [lindex $t 0]
    set vp [lindex $v 0]
    foreach tk [lrange $t 1 end] vk [lrange $v 1 end] {
        if {$vp < $level && $vk >= $level} {
            return [expr {$tp + ($level - $vp) * ($tk - $tp) / ($vk - $vp)}]
        }
        set tp $tk
        set vp $vk
    }
    error "never rises through $level"
}

# a crossing counts only after the signal has been below level - hysteresis,
# so that noise riding on a slow edge does not add false periods
proc wave::crossings {t v {level {}} {hysteresis {}}} {
    if {$level eq {}} {
        set level [wave::mean $t $v]
    }
    if {$hysteresis eq {}} {
        set hysteresis [expr {0.05 * ([tcl::mathfunc::max {*}$v] - [tcl::mathfunc::min {*}$v])}]
    }
    set low [expr {$level - $hysteresis}]
    set armed 0
    set result {}
    set tp [lindex $t 0]
    set vp [lindex $v 0]
    foreach tk [lrange $t 1 end] vk [lrange $v 1 end] {
        if {$vp < $low} {
            set armed 1
        }
        if {$armed && $vp < $level && $vk >= $level} {
            lappend result [expr {$tp + ($level - $vp) * ($tk - $tp) / ($vk - $vp)}]
            set armed 0
        }
        set tp $tk
        set vp $vk
    }
    return $result
}

proc wave::period {crossings} {
    set count [llength $crossings]
    if {$count < 3} {
        error "fewer than two whole periods"
    }
    set mean [expr {($count - 1) / 2.0}]
    set first [lindex $crossings 0]
    set num 0.0
    set den 0.0
    set k 0
    foreach c $crossings {
        set num [expr {$num + ($k - $mean) * ($c - $first)}]
        set den [expr {$den + ($k - $mean) ** 2}]
        incr k
    }
    expr {$num / $den}
}

proc wave::frequency {t v t0 t1} {
    lassign [wave::slice $t $v $t0 $t1] ts vs
    expr {1.0 / [wave::period [wave::crossings $ts $vs]]}
}

proc wave::cycles {t v crossings} {
    set result {}
    foreach start [lrange $crossings 0 end-1] end [lrange $crossings 1 end] {
        lassign [wave::span $t $start $end] first last
        if {$last < $first} {
            continue
        }
        set part [lrange $v $first $last]
        lappend result [list $start $end [tcl::mathfunc::min {*}$part] [tcl::mathfunc::max {*}$part]]
    }
    return $result
}

# per-cycle half peak-to-peak as {mid-time amplitude} pairs
proc wave::envelope {t v t0 t1 {level {}} {hysteresis {}}} {
    lassign [wave::slice $t $v $t0 $t1] ts vs
    set result {}
    foreach cycle [wave::cycles $ts $vs [wave::crossings $ts $vs $level $hysteresis]] {
        lassign $cycle start end low high
        lappend result [list [expr {0.5 * ($start + $end)}] [expr {0.5 * ($high - $low)}]]
    }
    return $result
}

proc wave::reach {envelope target} {
    if {[llength $envelope] == 0} {
        error "no cycles"
    }
    set below -1
    set k 0
    foreach point $envelope {
        if {[lindex $point 1] < $target} {
            set below $k
        }
        incr k
    }
    if {$below < 0} {
        return [lindex $envelope 0 0]
    }
    if {$below == [llength $envelope] - 1} {
        error "amplitude is below target at the end of the record"
    }
    lassign [lindex $envelope $below] ta aa
    lassign [lindex $envelope $below+1] tb ab
    expr {$ta + ($target - $aa) * ($tb - $ta) / ($ab - $aa)}
}

proc wave::whole {t v t0 t1} {
    lassign [wave::slice $t $v $t0 $t1] ts vs
    set crossings [wave::crossings $ts $vs]
    if {[llength $crossings] < 3} {
        error "fewer than two whole periods"
    }
    list [lindex $crossings 0] [lindex $crossings end] [expr {[llength $crossings] - 1}]
}

proc wave::resample {t v ta tb count} {
    set step [expr {double($tb - $ta) / $count}]
    set i [lsearch -sorted -real -bisect $t $ta]
    if {$i < 0 || $tb > [lindex $t end]} {
        error "resampling outside the record"
    }
    set last [expr {[llength $t] - 1}]
    set result {}
    for {set j 0} {$j < $count} {incr j} {
        set x [expr {$ta + $j * $step}]
        while {$i < $last - 1 && [lindex $t $i+1] <= $x} {
            incr i
        }
        set t0 [lindex $t $i]
        set t1 [lindex $t $i+1]
        set v0 [lindex $v $i]
        set v1 [lindex $v $i+1]
        lappend result [expr {$v0 + ($v1 - $v0) * ($x - $t0) / ($t1 - $t0)}]
    }
    return $result
}

proc wave::dft {samples bin} {
    set w [expr {2.0 * acos(-1) * $bin / [llength $samples]}]
    set re 0.0
    set im 0.0
    set j 0
    foreach x $samples {
        set re [expr {$re + $x * cos($w * $j)}]
        set im [expr {$im - $x * sin($w * $j)}]
        incr j
    }
    list $re $im
}

proc wave::harmonics {t v t0 t1 orders {perPeriod 128}} {
    lassign [wave::whole $t $v $t0 $t1] ta tb periods
    set samples [wave::resample $t $v $ta $tb [expr {$periods * $perPeriod}]]
    lassign [wave::dft $samples $periods] re im
    set fundamental [expr {hypot($re, $im)}]
    set result {}
    foreach order $orders {
        lassign [wave::dft $samples [expr {$order * $periods}]] re im
        set level [expr {hypot($re, $im)}]
        if {$level == 0 || $fundamental == 0} {
            error "no energy at harmonic $order"
        }
        lappend result [expr {20.0 * log10($level / $fundamental)}]
    }
    return $result
}

# phase of p against n at the fundamental, 0 to 360 degrees
proc wave::phase {t p n t0 t1 {perPeriod 64}} {
    lassign [wave::whole $t $p $t0 $t1] ta tb periods
    set count [expr {$periods * $perPeriod}]
    lassign [wave::dft [wave::resample $t $p $ta $tb $count] $periods] a b
    lassign [wave::dft [wave::resample $t $n $ta $tb $count] $periods] c d
    set degrees [expr {atan2($b * $c - $a * $d, $a * $c + $b * $d) * 180.0 / acos(-1)}]
    expr {$degrees < 0 ? $degrees + 360.0 : $degrees}
}

proc wave::settled {t p n {window 10e-9} {end {}}} {
    if {$end eq {}} {
        set end [lindex $t end]
    }
    set middle [expr {$end - $window}]
    set start [expr {$end - 2 * $window}]
    if {$start < [lindex $t 0]} {
        error [format "not settled: record shorter than two windows of %g ns" [expr {$window * 1e9}]]
    }

    foreach name {p n} {
        foreach {label t0 t1} [list first $start $middle last $middle $end] {
            set amplitude [wave::amplitude $t [set $name] $t0 $t1]
            if {$amplitude <= 0.1} {
                error [format "not settled: %s amplitude %.4g V in the %s window, not above 0.1 V" \
                    $name $amplitude $label]
            }
            set amplitudes($name,$label) $amplitude
        }
    }

    if {[catch {wave::phase $t $p $n $middle $end} phase]} {
        error "not settled: no phase in the last window ($phase)"
    }
    if {abs($phase - 180.0) > 15.0} {
        error [format "not settled: phase %.1f deg, not 180 +- 15" $phase]
    }

    # per-cycle means, because a single peak lets band-limited noise pass for steady
    set d [wave::diff $p $n]
    foreach {label t0 t1} [list first $start $middle last $middle $end] {
        set cycles [wave::envelope $t $d $t0 $t1]
        if {[llength $cycles] == 0} {
            error "not settled: no differential cycles in the $label window"
        }
        set $label [expr {[tcl::mathop::+ {*}[lmap cycle $cycles {lindex $cycle 1}]] / [llength $cycles]}]
    }
    set spread [expr {100.0 * abs($last - $first) / $last}]
    if {$spread > 2.0} {
        error [format "not settled: windows differ by %.1f%% (%.4g V then %.4g V)" $spread $first $last]
    }

    dict create start $start middle $middle end $end phase $phase \
        amplitude_p $amplitudes(p,last) amplitude_n $amplitudes(n,last) \
        differential $last
}

# gate ramp: the first time after start that v reaches fraction of its mean over the window
proc wave::ramp {t v start t0 t1 {fraction 0.9}} {
    set level [expr {$fraction * [wave::mean $t $v $t0 $t1]}]
    lassign [wave::slice $t $v $start [lindex $t end]] ts vs
    if {[llength $ts] < 2} {
        error "no samples after [format %g $start] s"
    }
    if {[catch {wave::rise $ts $vs $level} crossing]} {
        error [format "gate never reaches %.4g V after %g s" $level $start]
    }
    return $crossing
}

# largest a - b from t0 to the end of the record
proc wave::largest {t a b t0} {
    lassign [wave::span $t $t0 [lindex $t end]] first last
    if {$last < $first} {
        error "no samples after [format %g $t0] s"
    }
    set best {}
    foreach x [lrange $a $first $last] y [lrange $b $first $last] {
        set value [expr {$x - $y}]
        if {$best eq {} || $value > $best} {
            set best $value
        }
    }
    return $best
}

# complex helpers on {re im} pairs

proc wave::cdiv {a b} {
    lassign $a ar ai
    lassign $b br bi
    set den [expr {$br * $br + $bi * $bi}]
    if {$den == 0} {
        error "division by zero"
    }
    list [expr {($ar * $br + $ai * $bi) / $den}] [expr {($ai * $br - $ar * $bi) / $den}]
}
