source [file join [file dirname [info script]] model_analysis.tcl]

namespace eval channel {
    variable first 2402
    variable last 2480
    variable low 0.3
    variable high 1.5
}

# channel frequencies in MHz
proc channel::all {} {
    variable first
    variable last
    set channels {}
    for {set mhz $first} {$mhz <= $last} {incr mhz} {
        lappend channels $mhz
    }
    return $channels
}

# the model's table

# As in the model, a vtune on a table point takes the segment below it, and so does its gain.
proc channel::Segment {tune vtune} {
    set points [llength $tune]
    set v [expr {$vtune < [lindex $tune 0] ? [lindex $tune 0]
        : ($vtune > [lindex $tune end] ? [lindex $tune end] : $vtune)}]
    set segment 0
    while {$segment < $points - 2 && $v > [lindex $tune [expr {$segment + 1}]]} {
        incr segment
    }
    list $segment $v
}

# tank capacitance at vtune, at vdd0 and temp0, where the supply and temperature terms vanish
proc channel::capacitance {params band vtune} {
    set tune [dict get $params vtune]
    set caps [dict get $params cap$band]
    lassign [channel::Segment $tune $vtune] segment v
    set t0 [lindex $tune $segment]
    set t1 [lindex $tune [expr {$segment + 1}]]
    set c0 [lindex $caps $segment]
    set c1 [lindex $caps [expr {$segment + 1}]]
    set weight [expr {($v - $t0) / ($t1 - $t0)}]
    expr {$c0 + $weight * ($c1 - $c0)}
}

# the model's frequency across c, and the capacitance that it turns into f, with the file's coil
proc channel::frequency {params c} {
    model::frequency $c [dict get $params inductance] [dict get $params resistance]
}

proc channel::cap {params f} {
    model::cap $f [dict get $params inductance] [dict get $params resistance]
}

proc channel::at {params band vtune} {
    channel::frequency $params [channel::capacitance $params $band $vtune]
}

# vtune where the band's curve meets f, over the whole table
proc channel::tune {params band f} {
    set tune [dict get $params vtune]
    set caps [dict get $params cap$band]
    set target [channel::cap $params $f]
    set found {}
    foreach t0 [lrange $tune 0 end-1] t1 [lrange $tune 1 end] c0 [lrange $caps 0 end-1] c1 [lrange $caps 1 end] {
        if {$c0 == $c1} {
            if {$c0 == $target} {
                error [format "band %d is flat at %.6g MHz from vtune %g to %g V" $band [expr {1e-6 * $f}] $t0 $t1]
            }
            continue
        }
        if {($target - $c0) * ($target - $c1) > 0} {
            continue
        }
        set weight [expr {($target - $c0) / ($c1 - $c0)}]
        lappend found [expr {$weight == 0.0 ? $t0 : ($weight == 1.0 ? $t1 : $t0 + $weight * ($t1 - $t0))}]
    }
    set found [lsort -real -unique $found]
    if {[llength $found] != 1} {
        error [format "band %d meets %.6g MHz at %d vtunes%s" $band [expr {1e-6 * $f}] [llength $found] \
            [expr {[llength $found] ? " ([join $found {, }] V)" : ""}]]
    }
    lindex $found 0
}

# df/dvtune in Hz/V, from df/dc = -1 / (8 pi^2 f L c^2) of the lossy tank
proc channel::gain {params band vtune} {
    set tune [dict get $params vtune]
    set caps [dict get $params cap$band]
    lassign [channel::Segment $tune $vtune] segment
    set slope [expr {([lindex $caps $segment+1] - [lindex $caps $segment])
        / ([lindex $tune $segment+1] - [lindex $tune $segment])}]
    set c [channel::capacitance $params $band $vtune]
    set f [channel::frequency $params $c]
    expr {-$slope / (8.0 * acos(-1) ** 2 * $f * [dict get $params inductance] * $c ** 2)}
}

# reach rule

proc channel::margin {f low high} {
    expr {min($f - $low, $high - $f)}
}

# frequencies at the hold levels, band by band: {0 {low high} 1 {low high}}
proc channel::reach {params} {
    variable low
    variable high
    set reach [dict create]
    foreach band {0 1} {
        dict set reach $band [list [channel::at $params $band $low] [channel::at $params $band $high]]
    }
    return $reach
}

# band with the larger margin, band 0 on a tie, and that margin
proc channel::choose {f reach} {
    set best {}
    foreach band {0 1} {
        set margin [channel::margin $f {*}[dict get $reach $band]]
        if {$best eq {} || $margin > [lindex $best 1]} {
            set best [list $band $margin]
        }
    }
    return $best
}

# top of band 1 over the bottom of band 0, in Hz
proc channel::overlap {reach} {
    expr {[lindex [dict get $reach 1] 1] - [lindex [dict get $reach 0] 0]}
}

# smallest over the channels of the better band's margin, in Hz
proc channel::coverage {reach} {
    set margins {}
    foreach mhz [channel::all] {
        lappend margins [lindex [channel::choose [expr {1e6 * $mhz}] $reach] 1]
    }
    pick::min $margins
}

# band, vtune and gain of every channel, keyed by its frequency in MHz
proc channel::table {params} {
    set reach [channel::reach $params]
    set table [dict create]
    set missed {}
    foreach mhz [channel::all] {
        set f [expr {1e6 * $mhz}]
        lassign [channel::choose $f $reach] band margin
        if {$margin < 0} {
            lappend missed channel_$mhz
            continue
        }
        set vtune [channel::tune $params $band $f]
        dict set table $mhz [dict create band $band vtune $vtune gain [channel::gain $params $band $vtune]]
    }
    if {[llength $missed]} {
        error "no band reaches [join $missed {, }]"
    }
    return $table
}

# vtune range and margin to the hold levels, gain range and spread
proc channel::summary {table} {
    variable low
    variable high
    set vtunes {}
    set gains [dict create]
    dict for {mhz row} $table {
        lappend vtunes [dict get $row vtune]
        dict set gains $mhz [dict get $row gain]
    }
    set slowest [pick::lowest $gains]
    set fastest [pick::highest $gains]
    if {[lindex $slowest 1] <= 0} {
        error [format "gain %.4g MHz/V at channel_%s is not positive" [expr {1e-6 * [lindex $slowest 1]}] [lindex $slowest 0]]
    }
    dict create vtune_min [pick::min $vtunes] vtune_max [pick::max $vtunes] \
        vtune_margin [pick::min [lmap v $vtunes {expr {min($v - $low, $high - $v)}}]] \
        gain_min [lindex $slowest 1] gain_max [lindex $fastest 1] \
        gain_spread [expr {[lindex $fastest 1] / [lindex $slowest 1]}] \
        slowest [lindex $slowest 0] fastest [lindex $fastest 0]
}
