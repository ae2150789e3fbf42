source [file join [file dirname [info script]] wave.tcl]
source [file join [file dirname [info script]] pick.tcl]

namespace eval ccnf {}

# ccnf staircase

proc ccnf::segments {t inj {shortest 10e-9}} {
    set peak [pick::max [lmap x $inj {expr {abs($x)}}]]
    if {$peak == 0} {
        error "injection is zero throughout"
    }
    set tolerance [expr {1e-4 * $peak}]
    set result {}
    set start [lindex $t 0]
    set level [lindex $inj 0]
    set tp $start
    foreach tk $t x $inj {
        if {abs($x - $level) > $tolerance} {
            if {$tp - $start > $shortest} {
                lappend result [list $start $tp $level]
            }
            set start $tk
            set level $x
        }
        set tp $tk
    }
    if {$tp - $start > $shortest} {
        lappend result [list $start $tp $level]
    }
    list $result $tolerance
}

proc ccnf::slope {levels values} {
    set count [llength $levels]
    set xm [expr {[tcl::mathop::+ {*}$levels] / $count}]
    set ym [expr {[tcl::mathop::+ {*}$values] / $count}]
    set num 0.0
    set den 0.0
    foreach x $levels y $values {
        set num [expr {$num + ($x - $xm) * ($y - $ym)}]
        set den [expr {$den + ($x - $xm) ** 2}]
    }
    if {$den == 0} {
        error "all segments at one injection level"
    }
    expr {$num / $den}
}

# probes maps a name to a waveform; each gets the slope of its mean level per unit
# of injection, and "amplitude" the slope of the differential tank amplitude
proc ccnf::analyse {t p n inj {probes {}}} {
    lassign [ccnf::segments $t $inj] segments tolerance
    set d [wave::diff $p $n]
    set levels {}
    set freqs {}
    set zeros {}
    set gated 0
    set means [dict create]

    # every segment is read over the same window at its end, half the shortest segment;
    # the first segment holds the start-up, which is still settling at its middle at ss_cold
    set window [pick::min [lmap segment $segments {expr {0.5 * ([lindex $segment 1] - [lindex $segment 0])}}]]
    foreach segment $segments {
        lassign $segment start end level
        set middle [expr {$end - $window}]
        if {abs($level) <= $tolerance} {
            set level 0.0
            if {!$gated} {
                wave::settled $t $p $n [expr {min(10e-9, 0.5 * ($end - $start))}] $end
                set gated 1
            }
        }
        if {[catch {wave::frequency $t $d $middle $end} frequency]} {
            error [format "segment at %.1f ns: %s" [expr {$start * 1e9}] $frequency]
        }
        lappend levels $level
        lappend freqs $frequency
        if {$level == 0} {
            lappend zeros $frequency
        }
        if {[dict size $probes]} {
            set cycles [wave::envelope $t $d $middle $end]
            if {[llength $cycles] == 0} {
                error [format "segment at %.1f ns: no differential cycles" [expr {$start * 1e9}]]
            }
            dict lappend means amplitude \
                [expr {[tcl::mathop::+ {*}[lmap cycle $cycles {lindex $cycle 1}]] / [llength $cycles]}]
            dict for {name values} $probes {
                dict lappend means $name [wave::mean $t $values $middle $end]
            }
        }
    }
    set steps {}
    foreach level $levels {
        if {$level != 0} {
            lappend steps [expr {abs($level)}]
        }
    }
    if {[llength $zeros] < 2} {
        error "fewer than two zero-level segments"
    }
    if {[llength $steps] == 0} {
        error "no non-zero injection segment"
    }
    set step [pick::min $steps]

    set shifts [dict create]
    dict for {name values} $means {
        dict set shifts $name [ccnf::slope $levels $values]
    }
    dict create slope [ccnf::slope $levels $freqs] \
        resolution [expr {([pick::max $zeros] - [pick::min $zeros]) / $step}] \
        step $step levels $levels freqs $freqs shifts $shifts
}

# The free shift is floored at the larger of the two runs' resolutions. A held shift under
# 8 x its resolution has no figure of its own, but where the free shift is resolved beyond that
# limit the suppression is certainly below 20 log(8 x resolution / free shift), printed as an
# upper bound; a case that neither rule decides fails.
proc ccnf::site {held free} {
    set shift [dict get $held slope]
    set limit [dict get $held resolution]
    set resolution [expr {max($limit, [dict get $free resolution])}]
    set residual [dict get $free slope]
    if {$shift == 0 || abs($shift) < 8.0 * $limit} {
        if {$resolution > 0 && abs($residual) > 8.0 * $resolution} {
            return [dict create held $shift ccnf $residual resolution $resolution bound 0 upper 1 \
                suppression [expr {20.0 * log10(8.0 * $resolution / abs($residual))}]]
        }
        error [format "held shift below 8 x resolution (%.4g against %.4g Hz/uA), ccnf shift %.4g Hz/uA not above it" \
            $shift $limit $residual]
    }
    set bound [expr {abs($residual) < $resolution}]
    set floor [expr {max(abs($residual), $resolution)}]
    if {$floor == 0} {
        error "ccnf shift and resolution are both zero"
    }
    dict create held $shift ccnf $residual resolution $resolution bound $bound upper 0 \
        suppression [expr {20.0 * log10(abs($shift) / $floor)}]
}
