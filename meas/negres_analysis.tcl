source [file join [file dirname [info script]] wave.tcl]

namespace eval negres {}

# negative resistance from admittance sweeps

proc negres::coil {f resistance inductance} {
    set x [expr {2.0 * acos(-1) * $f * $inductance}]
    set den [expr {$resistance ** 2 + $x ** 2}]
    list [expr {$resistance / $den}] [expr {-$x / $den}]
}

proc negres::zero {freqs values what} {
    set last [expr {[llength $values] - 2}]
    for {set k 0} {$k <= $last} {incr k} {
        set a [lindex $values $k]
        set b [lindex $values $k+1]
        if {$a < 0 && $b >= 0} {
            set fraction [expr {-$a / ($b - $a)}]
            set fa [lindex $freqs $k]
            set fb [lindex $freqs $k+1]
            return [list [expr {$fa + $fraction * ($fb - $fa)}] $k $fraction]
        }
    }
    error "no $what resonance inside the sweep"
}

proc negres::Between {values k fraction} {
    set a [lindex $values $k]
    expr {$a + $fraction * ([lindex $values $k+1] - $a)}
}

proc negres::analyse {freqs diff_ip diff_pass cm_ip} {
    set half_r 3.066
    set half_l 2e-9

    set susceptance {}
    foreach f $freqs b [lindex $diff_ip 1] {
        lappend susceptance [expr {$b + [lindex [negres::coil $f [expr {2 * $half_r}] [expr {2 * $half_l}]] 1]}]
    }
    lassign [negres::zero $freqs $susceptance differential] fd k fraction
    set ip [negres::Between [lindex $diff_ip 0] $k $fraction]
    set pass [negres::Between [lindex $diff_pass 0] $k $fraction]
    set coil [lindex [negres::coil $fd [expr {2 * $half_r}] [expr {2 * $half_l}]] 0]
    set core [expr {$ip - $pass}]
    set loss [expr {$coil + $pass}]
    if {$loss <= 0} {
        error [format "tank loss conductance %.4g S is not positive" $loss]
    }

    set susceptance {}
    foreach f $freqs b [lindex $cm_ip 1] {
        lappend susceptance [expr {$b + 2.0 * [lindex [negres::coil $f $half_r $half_l] 1]}]
    }
    lassign [negres::zero $freqs $susceptance common-mode] fc k fraction

    dict create fd $fd ratio [expr {-$core / $loss}] core $core loss $loss \
        fc $fc gcm [negres::Between [lindex $cm_ip 0] $k $fraction]
}
