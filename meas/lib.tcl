package require Tcl 8.6

namespace eval raw {}
namespace eval osc {}
namespace eval pick {}
namespace eval band {}
namespace eval tune {}
namespace eval noise {}
namespace eval ccnf {}
namespace eval loop {}
namespace eval negres {}
namespace eval meas {
    variable failures {}
}

# raw files

proc raw::load {path {plot *}} {
    if {![file isfile $path]} {
        error "missing file $path"
    }
    set channel [open $path rb]
    set data [read $channel]
    close $channel

    set size [string length $data]
    set pos 0
    set seen {}
    while {$pos < $size} {
        set header [raw::Header $data pos $path]
        set values [raw::Values $data pos $header $path]
        lappend seen [dict get $header plotname]
        if {[string match -nocase $plot [dict get $header plotname]]} {
            return [raw::Build $path $header $values]
        }
        if {[regexp -start $pos -indices {\S} $data found]} {
            set pos [lindex $found 0]
        } else {
            set pos $size
        }
    }
    if {[llength $seen] == 0} {
        error "$path: empty file"
    }
    error "$path: no plot matching \"$plot\" (has [join $seen {, }])"
}

proc raw::Header {data posVar path} {
    upvar 1 $posVar pos
    set header [dict create]
    set variables {}
    while {1} {
        set end [string first \n $data $pos]
        if {$end < 0} {
            error "$path: header has no Binary or Values section"
        }
        set line [string trimright [string range $data $pos [expr {$end - 1}]]]
        set pos [expr {$end + 1}]
        if {$line eq "Binary:" || $line eq "Values:"} {
            dict set header format [expr {$line eq "Binary:" ? "binary" : "ascii"}]
            break
        }
        if {[regexp {^\s+(\d+)\s+(\S+)\s+\S+} $line -> index name]} {
            lappend variables [list $index [string tolower $name]]
        } elseif {[regexp {^([A-Za-z][^:]*):\s*(.*)$} $line -> key value]} {
            dict set header [string tolower $key] $value
        }
    }

    foreach {key label} {plotname Plotname flags Flags {no. variables} {No. Variables}
            {no. points} {No. Points} variables Variables} {
        if {![dict exists $header $key]} {
            error "$path: header has no $label field"
        }
    }
    set count [dict get $header {no. variables}]
    set points [dict get $header {no. points}]
    if {![string is integer -strict $count] || $count < 1} {
        error "$path: bad No. Variables \"$count\""
    }
    if {![string is integer -strict $points] || $points < 1} {
        error "$path: bad No. Points \"$points\""
    }
    if {[llength $variables] != $count} {
        error "$path: [llength $variables] variables listed, No. Variables says $count"
    }
    set names {}
    foreach variable $variables {
        lassign $variable index name
        if {$index != [llength $names]} {
            error "$path: variable $index listed out of order"
        }
        lappend names $name
    }
    dict set header names $names
    dict set header complex [expr {[string first complex [string tolower [dict get $header flags]]] >= 0}]
    return $header
}

proc raw::Values {data posVar header path} {
    upvar 1 $posVar pos
    set count [llength [dict get $header names]]
    set points [dict get $header {no. points}]
    set complex [dict get $header complex]
    set width [expr {$complex ? 2 : 1}]

    if {[dict get $header format] eq "binary"} {
        set total [expr {$points * $count * $width}]
        set need [expr {8 * $total}]
        set have [expr {[string length $data] - $pos}]
        if {$have < $need} {
            error "$path: truncated, $have of $need data bytes"
        }
        binary scan $data @${pos}q$total values
        set pos [expr {$pos + $need}]
        foreach value $values {
            if {$value != $value || abs($value) > 1.7976931348623157e308} {
                error "$path: data value $value is not a finite number"
            }
        }
        return $values
    }

    # a following plot starts at its Title line
    set end [string first "\nTitle:" $data $pos]
    if {$end < 0} {
        set end [string length $data]
    }
    set section [string range $data $pos [expr {$end - 1}]]
    set pos $end
    # a cut inside the last number still parses, but leaves no line end behind it
    if {![regexp {\n\s*$} $section]} {
        error "$path: truncated, values do not end with a complete line"
    }
    set tokens [regexp -all -inline {\S+} $section]
    set expected [expr {$points * ($count + 1)}]
    if {[llength $tokens] < $expected} {
        error "$path: truncated, [expr {[llength $tokens] / ($count + 1)}] of $points points"
    }
    if {[llength $tokens] > $expected} {
        error "$path: more values than No. Points ($points)"
    }
    set values {}
    set next 0
    set field 0
    foreach token $tokens {
        if {$field == 0} {
            if {$token ne $next} {
                error "$path: point index \"$token\" where $next was expected"
            }
            incr next
        } else {
            set parts [expr {$complex ? [split $token ,] : [list $token]}]
            if {[llength $parts] != $width} {
                error "$path: unparsable value \"$token\" at point [expr {$next - 1}]"
            }
            foreach part $parts {
                if {![string is double -strict $part] || $part != $part
                        || abs($part) > 1.7976931348623157e308} {
                    error "$path: unparsable value \"$token\" at point [expr {$next - 1}]"
                }
                lappend values [expr {double($part)}]
            }
        }
        set field [expr {($field + 1) % ($count + 1)}]
    }
    return $values
}

proc raw::Build {path header values} {
    set names [dict get $header names]
    set complex [dict get $header complex]
    set stride [expr {[llength $names] * ($complex ? 2 : 1)}]

    set total [llength $values]
    for {set i 0} {$i < $stride} {incr i} {
        set list {}
        for {set k $i} {$k < $total} {incr k $stride} {
            lappend list [lindex $values $k]
        }
        set column($i) $list
    }

    set real [dict create]
    set imag [dict create]
    set i 0
    foreach name $names {
        if {$complex} {
            dict set real $name $column([expr {2 * $i}])
            dict set imag $name $column([expr {2 * $i + 1}])
        } else {
            dict set real $name $column($i)
        }
        incr i
    }

    set alias [dict create]
    foreach name $names {
        set other {}
        if {[regexp {^(.+)#branch$} $name -> device]} {
            set other "i($device)"
        } elseif {[regexp {^i\((.+)\)$} $name -> device]} {
            set other "$device#branch"
        } elseif {[regexp {^v\((.+)\)$} $name -> node]} {
            set other $node
        } elseif {[string first ( $name] < 0} {
            set other "v($name)"
        }
        if {$other ne "" && ![dict exists $real $other]} {
            dict set alias $other $name
        }
    }

    dict create path $path plot [dict get $header plotname] complex $complex \
        points [dict get $header {no. points}] names $names \
        real $real imag $imag alias $alias
}

proc raw::Name {data name} {
    set key [string tolower $name]
    if {[dict exists $data real $key]} {
        return $key
    }
    if {[dict exists $data alias $key]} {
        return [dict get $data alias $key]
    }
    error "[dict get $data path]: no vector $name"
}

proc raw::vector {data name} {
    dict get $data real [raw::Name $data $name]
}

proc raw::imag {data name} {
    if {![dict get $data complex]} {
        error "[dict get $data path]: $name is not complex"
    }
    dict get $data imag [raw::Name $data $name]
}

# waveforms

proc osc::diff {a b} {
    lmap x $a y $b {expr {$x - $y}}
}

proc osc::scale {values factor} {
    lmap x $values {expr {$x * $factor}}
}

proc osc::span {t t0 t1} {
    set first [lsearch -sorted -real -bisect $t $t0]
    if {$first < 0 || [lindex $t $first] < $t0} {
        incr first
    }
    list $first [lsearch -sorted -real -bisect $t $t1]
}

proc osc::slice {t v t0 t1} {
    lassign [osc::span $t $t0 $t1] first last
    list [lrange $t $first $last] [lrange $v $first $last]
}

proc osc::at {t v x} {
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

proc osc::integral {t v t0 t1} {
    if {$t1 <= $t0} {
        error "empty interval from $t0 to $t1 s"
    }
    lassign [osc::span $t $t0 $t1] first last
    set tp $t0
    set vp [osc::at $t $v $t0]
    set sum 0.0
    foreach tk [lrange $t $first $last] vk [lrange $v $first $last] {
        set sum [expr {$sum + 0.5 * ($vk + $vp) * ($tk - $tp)}]
        set tp $tk
        set vp $vk
    }
    set vk [osc::at $t $v $t1]
    expr {$sum + 0.5 * ($vk + $vp) * ($t1 - $tp)}
}

proc osc::mean {t v {t0 {}} {t1 {}}} {
    if {$t0 eq {}} {
        set t0 [lindex $t 0]
    }
    if {$t1 eq {}} {
        set t1 [lindex $t end]
    }
    expr {[osc::integral $t $v $t0 $t1] / ($t1 - $t0)}
}

proc osc::amplitude {t v t0 t1} {
    lassign [osc::slice $t $v $t0 $t1] ts vs
    if {[llength $vs] < 2} {
        error "no samples from $t0 to $t1 s"
    }
    expr {0.5 * ([tcl::mathfunc::max {*}$vs] - [tcl::mathfunc::min {*}$vs])}
}

proc osc::rise {t v level} {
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
proc osc::crossings {t v {level {}} {hysteresis {}}} {
    if {$level eq {}} {
        set level [osc::mean $t $v]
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

proc osc::period {crossings} {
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

proc osc::frequency {t v t0 t1} {
    lassign [osc::slice $t $v $t0 $t1] ts vs
    expr {1.0 / [osc::period [osc::crossings $ts $vs]]}
}

proc osc::cycles {t v crossings} {
    set result {}
    foreach start [lrange $crossings 0 end-1] end [lrange $crossings 1 end] {
        lassign [osc::span $t $start $end] first last
        if {$last < $first} {
            continue
        }
        set part [lrange $v $first $last]
        lappend result [list $start $end [tcl::mathfunc::min {*}$part] [tcl::mathfunc::max {*}$part]]
    }
    return $result
}

# per-cycle half peak-to-peak as {mid-time amplitude} pairs
proc osc::envelope {t v t0 t1 {level {}} {hysteresis {}}} {
    lassign [osc::slice $t $v $t0 $t1] ts vs
    set result {}
    foreach cycle [osc::cycles $ts $vs [osc::crossings $ts $vs $level $hysteresis]] {
        lassign $cycle start end low high
        lappend result [list [expr {0.5 * ($start + $end)}] [expr {0.5 * ($high - $low)}]]
    }
    return $result
}

proc osc::reach {envelope target} {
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

proc osc::whole {t v t0 t1} {
    lassign [osc::slice $t $v $t0 $t1] ts vs
    set crossings [osc::crossings $ts $vs]
    if {[llength $crossings] < 3} {
        error "fewer than two whole periods"
    }
    list [lindex $crossings 0] [lindex $crossings end] [expr {[llength $crossings] - 1}]
}

proc osc::resample {t v ta tb count} {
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

proc osc::dft {samples bin} {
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

proc osc::harmonics {t v t0 t1 orders {perPeriod 128}} {
    lassign [osc::whole $t $v $t0 $t1] ta tb periods
    set samples [osc::resample $t $v $ta $tb [expr {$periods * $perPeriod}]]
    lassign [osc::dft $samples $periods] re im
    set fundamental [expr {hypot($re, $im)}]
    set result {}
    foreach order $orders {
        lassign [osc::dft $samples [expr {$order * $periods}]] re im
        set level [expr {hypot($re, $im)}]
        if {$level == 0 || $fundamental == 0} {
            error "no energy at harmonic $order"
        }
        lappend result [expr {20.0 * log10($level / $fundamental)}]
    }
    return $result
}

# phase of p against n at the fundamental, 0 to 360 degrees
proc osc::phase {t p n t0 t1 {perPeriod 64}} {
    lassign [osc::whole $t $p $t0 $t1] ta tb periods
    set count [expr {$periods * $perPeriod}]
    lassign [osc::dft [osc::resample $t $p $ta $tb $count] $periods] a b
    lassign [osc::dft [osc::resample $t $n $ta $tb $count] $periods] c d
    set degrees [expr {atan2($b * $c - $a * $d, $a * $c + $b * $d) * 180.0 / acos(-1)}]
    expr {$degrees < 0 ? $degrees + 360.0 : $degrees}
}

proc osc::settled {t p n {window 10e-9} {end {}}} {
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
            set amplitude [osc::amplitude $t [set $name] $t0 $t1]
            if {$amplitude <= 0.1} {
                error [format "not settled: %s amplitude %.4g V in the %s window, not above 0.1 V" \
                    $name $amplitude $label]
            }
            set amplitudes($name,$label) $amplitude
        }
    }

    if {[catch {osc::phase $t $p $n $middle $end} phase]} {
        error "not settled: no phase in the last window ($phase)"
    }
    if {abs($phase - 180.0) > 15.0} {
        error [format "not settled: phase %.1f deg, not 180 +- 15" $phase]
    }

    # per-cycle means, because a single peak lets band-limited noise pass for steady
    set d [osc::diff $p $n]
    foreach {label t0 t1} [list first $start $middle last $middle $end] {
        set cycles [osc::envelope $t $d $t0 $t1]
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
proc osc::ramp {t v start t0 t1 {fraction 0.9}} {
    set level [expr {$fraction * [osc::mean $t $v $t0 $t1]}]
    lassign [osc::slice $t $v $start [lindex $t end]] ts vs
    if {[llength $ts] < 2} {
        error "no samples after [format %g $start] s"
    }
    if {[catch {osc::rise $ts $vs $level} crossing]} {
        error [format "gate never reaches %.4g V after %g s" $level $start]
    }
    return $crossing
}

# largest a - b from t0 to the end of the record
proc osc::largest {t a b t0} {
    lassign [osc::span $t $t0 [lindex $t end]] first last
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

# worst-case picks

proc pick::min {values} {
    if {[llength $values] == 0} {
        error "nothing to pick from"
    }
    tcl::mathfunc::min {*}$values
}

proc pick::max {values} {
    if {[llength $values] == 0} {
        error "nothing to pick from"
    }
    tcl::mathfunc::max {*}$values
}

proc pick::lowest {named} {
    if {[dict size $named] == 0} {
        error "nothing to pick from"
    }
    set best {}
    dict for {name value} $named {
        if {$best eq {} || $value < [lindex $best 1]} {
            set best [list $name $value]
        }
    }
    return $best
}

proc pick::highest {named} {
    if {[dict size $named] == 0} {
        error "nothing to pick from"
    }
    set best {}
    dict for {name value} $named {
        if {$best eq {} || $value > [lindex $best 1]} {
            set best [list $name $value]
        }
    }
    return $best
}

proc band::bottom {first second} {
    pick::min [concat $first $second]
}

proc band::top {first second} {
    pick::max [concat $first $second]
}

proc band::overlap {first second} {
    expr {[pick::min [list [pick::max $first] [pick::max $second]]]
        - [pick::max [list [pick::min $first] [pick::min $second]]]}
}

# varactor oxide and bank plates

# largest of |gate - channel| and |gate - body| over the record
proc tune::oxide {gate channel body} {
    set count [llength $gate]
    if {$count == 0} {
        error "no samples"
    }
    if {[llength $channel] != $count || [llength $body] != $count} {
        error "gate, channel and body differ in length"
    }
    set worst 0.0
    foreach g $gate c $channel b $body {
        set worst [expr {max($worst, abs($g - $c), abs($g - $b))}]
    }
    return $worst
}

# over the whole record, so that start-up and the state before en count too
proc tune::stress {data} {
    set channel [raw::vector $data v(vtune)]
    set body [raw::vector $data v(vss)]
    set oxide {}
    set plate {}
    foreach side {p n} {
        lappend oxide [tune::oxide [raw::vector $data v(xdut.xcore.var_$side)] $channel $body]
        lappend plate [pick::min [raw::vector $data v(xdut.xcore.plate_$side)]]
    }
    dict create oxide [pick::max $oxide] plate [pick::min $plate]
}

# leeson estimate in dBc/Hz

proc noise::leeson {offset f0 ql power factor corner {temperature 300.0}} {
    set k 1.380649e-23
    expr {10.0 * log10(2.0 * $factor * $k * $temperature / $power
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
    expr {exp([osc::at [lmap x $freqs {expr {log($x)}}] [lmap x $values {expr {log($x)}}] [expr {log($f)}]])}
}

# line-to-line current density from the output noise across the two 1 ohm shunts, its value at
# 10 kHz, the noise factor against the coil loss near f0, and the highest frequency below f0/10
# where it exceeds twice the carrier-band level (at least 1 kHz), taken as the flicker corner
proc noise::spectrum {freqs onoise f0 gll {temperature 300.0}} {
    if {[llength $freqs] != [llength $onoise] || [llength $freqs] < 2} {
        error "noise spectrum is empty or its vectors differ in length"
    }
    set density [lmap v $onoise {expr {$v * $v / 4.0}}]
    set near {}
    foreach f $freqs s $density {
        if {$f > 0.9 * $f0 && $f < 1.1 * $f0} {
            lappend near $s
        }
    }
    if {[llength $near] == 0} {
        error [format "no noise point within 10%% of %g Hz" $f0]
    }
    set carrier [expr {[tcl::mathop::+ {*}$near] / [llength $near]}]
    set corner 1e3
    foreach f $freqs s $density {
        if {$f < 0.1 * $f0 && $s > 2.0 * $carrier && $f > $corner} {
            set corner $f
        }
    }
    dict create s_10k [noise::at $freqs $density 1e4] \
        factor [expr {1.0 + $carrier / (4.0 * 1.380649e-23 * $temperature * $gll)}] corner $corner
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
    set d [osc::diff $p $n]
    set levels {}
    set freqs {}
    set zeros {}
    set gated 0
    set means [dict create]
    foreach segment $segments {
        lassign $segment start end level
        set middle [expr {0.5 * ($start + $end)}]
        if {abs($level) <= $tolerance} {
            set level 0.0
            if {!$gated} {
                osc::settled $t $p $n [expr {min(10e-9, 0.5 * ($end - $start))}] $end
                set gated 1
            }
        }
        if {[catch {osc::frequency $t $d $middle $end} frequency]} {
            error [format "segment at %.1f ns: %s" [expr {$start * 1e9}] $frequency]
        }
        lappend levels $level
        lappend freqs $frequency
        if {$level == 0} {
            lappend zeros $frequency
        }
        if {[dict size $probes]} {
            set cycles [osc::envelope $t $d $middle $end]
            if {[llength $cycles] == 0} {
                error [format "segment at %.1f ns: no differential cycles" [expr {$start * 1e9}]]
            }
            dict lappend means amplitude \
                [expr {[tcl::mathop::+ {*}[lmap cycle $cycles {lindex $cycle 1}]] / [llength $cycles]}]
            dict for {name values} $probes {
                dict lappend means $name [osc::mean $t $values $middle $end]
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

# the free shift is floored at the larger of the two runs' resolutions
proc ccnf::site {held free} {
    set shift [dict get $held slope]
    set limit [dict get $held resolution]
    if {$shift == 0 || abs($shift) < 8.0 * $limit} {
        error [format "held shift below 8 x resolution (%.4g against %.4g Hz/uA)" $shift $limit]
    }
    set resolution [expr {max($limit, [dict get $free resolution])}]
    set residual [dict get $free slope]
    set bound [expr {abs($residual) < $resolution}]
    set floor [expr {max(abs($residual), $resolution)}]
    if {$floor == 0} {
        error "ccnf shift and resolution are both zero"
    }
    dict create held $shift ccnf $residual resolution $resolution bound $bound \
        suppression [expr {20.0 * log10(abs($shift) / $floor)}]
}

# complex helpers on {re im} pairs

proc meas::cdiv {a b} {
    lassign $a ar ai
    lassign $b br bi
    set den [expr {$br * $br + $bi * $bi}]
    if {$den == 0} {
        error "division by zero"
    }
    list [expr {($ar * $br + $ai * $bi) / $den}] [expr {($ai * $br - $ar * $bi) / $den}]
}

# loop gain T = H_held / H_free - 1

proc loop::analyse {freqs free held} {
    lassign $free free_re free_im
    lassign $held held_re held_im
    set pi [expr {acos(-1)}]
    set mags {}
    set phases {}
    set previous {}
    foreach a $held_re b $held_im c $free_re d $free_im {
        lassign [meas::cdiv [list $a $b] [list $c $d]] re im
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

# bench script support

proc meas::setting {name} {
    if {![info exists ::env($name)] || $::env($name) eq {}} {
        error "$name is not set"
    }
    return $::env($name)
}

proc meas::path {name} {
    file join [meas::setting SIGNOFF_DIR] $name
}

proc meas::print {name value} {
    if {![string is double -strict $value] || $value != $value || abs($value) > 1e300} {
        error "$name is not a finite number ($value)"
    }
    puts "$name = [format %.6g $value]"
}

# runs body, keeping its error so that later figures can still be printed
proc meas::attempt {body} {
    variable failures
    if {[catch {uplevel 1 $body} message]} {
        lappend failures $message
        return 0
    }
    return 1
}

proc meas::run {bench body} {
    variable failures
    if {[catch {uplevel 1 $body} message]} {
        lappend failures $message
    }
    flush stdout
    if {[llength $failures]} {
        puts stderr [string map {\n " "} "$bench: [join $failures {; }]"]
        exit 1
    }
    exit 0
}

# behavioural model extraction

namespace eval model {
    variable inductance 4e-9
    variable resistance 6.132

    # the block benches' buffer and wiring loads, 61 and 40 fF per side, seen differentially
    variable loads [expr {(61e-15 + 40e-15) / 2.0}]

    # parameter file rows in file order, with their value counts (N for the tuning points)
    variable rows {
        corner 1 inductance 1 resistance 1 vdd0 1 temp0 1 points 1
        vtune N cap0 N cap1 N amp0 N amp1 N
        dcap_dvdd0 2 dcap_dvdd1 2 dcap_dtemp0 2 dcap_dtemp1 2
        damp_dvdd0 2 damp_dvdd1 2 damp_dtemp0 2 damp_dtemp1 2
        startup0 2 startup1 2 lo_gain 1 lo_cm 1
    }
}

# tank capacitance that resonates with the lossy coil at f
proc model::cap {f} {
    variable inductance
    variable resistance
    if {$f <= 0} {
        error "frequency $f is not positive"
    }
    set x [expr {2.0 * acos(-1) * $f * $inductance}]
    expr {$inductance / ($resistance ** 2 + $x ** 2)}
}

# resonance of the lossy coil across c, the inverse of model::cap
proc model::frequency {c} {
    variable inductance
    variable resistance
    set loss [expr {$resistance ** 2 * $c / $inductance}]
    if {$c <= 0 || $loss >= 1.0} {
        error "no resonance with $c F across the coil"
    }
    expr {sqrt(1.0 - $loss) / (2.0 * acos(-1) * sqrt($inductance * $c))}
}

proc model::Average {cycles} {
    if {[llength $cycles] == 0} {
        error "no differential cycles"
    }
    expr {[tcl::mathop::+ {*}[lmap cycle $cycles {lindex $cycle 1}]] / [llength $cycles]}
}

# The osc gate allows 2% between its windows. The model's table wants the amplitude
# steadier than that, so the two windows must agree within spread percent.
proc model::Settled {t p n path {window 10e-9} {spread 0.5}} {
    if {[catch {osc::settled $t $p $n $window} gate]} {
        error "[file tail $path]: $gate"
    }
    set d [osc::diff $p $n]
    set first [model::Average [osc::envelope $t $d [dict get $gate start] [dict get $gate middle]]]
    set last [dict get $gate differential]
    set change [expr {100.0 * abs($last - $first) / $last}]
    if {$change > $spread} {
        error [format "%s: not settled: amplitude moves %.2f%% between the last two windows" \
            [file tail $path] $change]
    }
    dict set gate d $d
}

# frequency, differential amplitude and tank capacitance of a settled block run
proc model::block {path} {
    set data [raw::load $path]
    set t [raw::vector $data time]
    set gate [model::Settled $t [raw::vector $data v(tank_p)] [raw::vector $data v(tank_n)] $path]
    set f [osc::frequency $t [dict get $gate d] [dict get $gate middle] [dict get $gate end]]
    dict create f $f amplitude [dict get $gate differential] cap [model::cap $f]
}

# time from the enable edge (half its final level) to 90% of the settled amplitude
proc model::startup {path {enable v(vdd_en)}} {
    set data [raw::load $path]
    set t [raw::vector $data time]
    set gate [model::Settled $t [raw::vector $data v(tank_p)] [raw::vector $data v(tank_n)] $path]
    set en [raw::vector $data $enable]
    set edge [osc::rise $t $en [expr {0.5 * [lindex $en end]}]]
    set amplitude [dict get $gate differential]
    set growth [osc::envelope $t [dict get $gate d] $edge [dict get $gate end] 0.0 [expr {0.1 * $amplitude}]]
    if {[catch {osc::reach $growth [expr {0.9 * $amplitude}]} reached]} {
        error "[file tail $path]: $reached"
    }
    expr {$reached - $edge}
}

# differential capacitance from an AC admittance sweep, at f
proc model::ac {path f {name ydiff}} {
    set data [raw::load $path]
    set freqs [raw::vector $data frequency]
    set caps [lmap x $freqs b [raw::imag $data $name] {expr {$b / (2.0 * acos(-1) * $x)}}]
    if {$f < [lindex $freqs 0] || $f > [lindex $freqs end]} {
        error [format "%s: %.4g Hz is outside the sweep" [file tail $path] $f]
    }
    osc::at $freqs $caps $f
}

proc model::slope {base stepped step} {
    if {$step == 0} {
        error "zero step"
    }
    expr {($stepped - $base) / double($step)}
}

# a step of size step from value, reversed where it would pass top
proc model::step {value step top} {
    expr {$value + $step <= $top + 1e-9 ? $step : -$step}
}

# worst frequency error of linear interpolation in a capacitance table at equal steps,
# from h^2/8 |C''| by second differences
proc model::interp {caps} {
    if {[llength $caps] < 3} {
        error "fewer than three tuning points"
    }
    set worst 0.0
    foreach before [lrange $caps 0 end-2] c [lrange $caps 1 end-1] after [lrange $caps 2 end] {
        set bound [expr {abs($before - 2.0 * $c + $after) / 8.0}]
        set shift [expr {abs([model::frequency [expr {$c + $bound}]] / [model::frequency $c] - 1.0)}]
        set worst [expr {max($worst, 100.0 * $shift)}]
    }
    return $worst
}

# worst |model - reference| / reference in %, over the names of reference
proc model::mismatch {model reference} {
    set errors {}
    dict for {name value} $reference {
        if {![dict exists $model $name]} {
            error "no model value for $name"
        }
        if {$value == 0} {
            error "reference value for $name is zero"
        }
        lappend errors [expr {100.0 * abs([dict get $model $name] - $value) / abs($value)}]
    }
    pick::max $errors
}

# tuning point token of the figure names (0.2 is v0p2)
proc model::token {vtune} {
    string map {. p} v[format %.1f $vtune]
}

# parameter file

proc model::Count {count points} {
    expr {$count eq "N" ? $points : $count}
}

proc model::write {path params} {
    variable rows
    if {![dict exists $params vtune]} {
        error "no vtune row"
    }
    dict set params points [llength [dict get $params vtune]]
    set lines [list "tetlo_vco_params 1"]
    foreach {key count} $rows {
        if {![dict exists $params $key]} {
            error "no $key row"
        }
        set values [dict get $params $key]
        set count [model::Count $count [dict get $params points]]
        if {[llength $values] != $count} {
            error "$key has [llength $values] values, not $count"
        }
        if {$key ne "corner"} {
            set values [lmap value $values {format %.9g $value}]
        }
        lappend lines "$key [join $values]"
    }
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

proc model::read {path} {
    variable rows
    if {![file isfile $path]} {
        error "missing file $path"
    }
    set channel [open $path r]
    set text [::read $channel]
    close $channel

    set lines {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line ne "" && [string index $line 0] ne "#"} {
            lappend lines $line
        }
    }
    if {[lindex $lines 0] ne "tetlo_vco_params 1"} {
        error "$path: first line is not \"tetlo_vco_params 1\""
    }
    set params [dict create]
    set index 1
    set points 0
    foreach {key count} $rows {
        if {$index >= [llength $lines]} {
            error "$path: truncated, no $key row"
        }
        set words [regexp -all -inline {\S+} [lindex $lines $index]]
        incr index
        if {[lindex $words 0] ne $key} {
            error "$path: \"[lindex $words 0]\" where $key was expected"
        }
        set values [lrange $words 1 end]
        set count [model::Count $count $points]
        if {[llength $values] != $count} {
            error "$path: $key has [llength $values] values, not $count"
        }
        if {$key ne "corner"} {
            foreach value $values {
                if {![string is double -strict $value]} {
                    error "$path: $key value \"$value\" is not a number"
                }
            }
        }
        if {$key eq "points"} {
            set points $values
            if {![string is integer -strict $points] || $points < 2 || $points > 16} {
                error "$path: points $points is not 2 to 16"
            }
        }
        if {$key in {inductance resistance cap0 cap1}} {
            foreach value $values {
                if {$value <= 0} {
                    error "$path: $key value $value is not positive"
                }
            }
        }
        dict set params $key [expr {$count == 1 ? [lindex $values 0] : $values}]
    }
    if {$index < [llength $lines]} {
        error "$path: \"[lindex $lines $index]\" after the last row"
    }
    return $params
}

# decks

# fills the @name@ fields of a template, and fails on one left unfilled
proc model::deck {template fields} {
    set channel [open $template r]
    set text [::read $channel]
    close $channel
    set map {}
    dict for {name value} $fields {
        lappend map @$name@ $value
    }
    set text [string map $map $text]
    if {[regexp {@[a-z]+@} $text field]} {
        error "[file tail $template]: field $field is not filled"
    }
    return $text
}

# a control section that runs body at every band and vtune and writes NAME_bB_vV.raw
proc model::control {name bands vtunes body vectors} {
    set lines [list .control "foreach b $bands" "  foreach v $vtunes" \
        "    alterparam band = \$b" "    alterparam vtune = \$v" "    reset"]
    foreach line [split [string trim $body] \n] {
        lappend lines "    $line"
    }
    lappend lines "    write ${name}_b{\$b}_v{\$v}.raw $vectors" "  end" "end" "quit 0" .endc
    join $lines \n
}

# control lines that stop the run unless the vector reaches limit somewhere
proc model::live {vector limit} {
    join [list "if vecmax(abs($vector)) > $limit" "  echo \"live\"" "else" \
        "  echo \"error: $vector stays below $limit\"" "  quit 1" "end"] \n
}

# runs one deck in dir with its log beside it, and fails on a non-zero exit or any error line
proc model::spice {dir name text} {
    set deck [file join $dir $name.spice]
    set log [file join $dir $name.log]
    set channel [open $deck w]
    puts $channel $text
    close $channel
    set here [pwd]
    cd $dir
    try {
        set status [catch {exec ngspice -b $deck > $log 2>@1}]
    } finally {
        cd $here
    }
    set channel [open $log r]
    set output [::read $channel]
    close $channel
    foreach line [split $output \n] {
        if {[regexp -nocase {error} $line]} {
            error "$name.log: [string trim $line]"
        }
    }
    if {$status} {
        error "ngspice failed on $name.spice, see $name.log"
    }
}

# a copy of the corner header at another temperature
proc model::retemp {header path temp} {
    set channel [open $header r]
    set text [::read $channel]
    close $channel
    set count [regsub -all -line {^\.temp\s.*$} $text ".temp $temp" text]
    if {$count != 1} {
        error "[file tail $header] has $count .temp lines, not one"
    }
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# lo gain and common mode over the last window of a driven buffer run
proc model::buffer {path {window 5e-9}} {
    set data [raw::load $path]
    set t [raw::vector $data time]
    set end [lindex $t end]
    set start [expr {$end - $window}]
    set tank [osc::diff [raw::vector $data v(tank_p)] [raw::vector $data v(tank_n)]]
    set p [raw::vector $data v(lo_p)]
    set n [raw::vector $data v(lo_n)]
    set lo [model::Average [osc::envelope $t [osc::diff $p $n] $start $end]]
    lassign [osc::whole $t $tank $start $end] ta tb
    dict create gain [expr {$lo / [model::Average [osc::envelope $t $tank $start $end]]}] \
        cm [expr {0.5 * ([osc::mean $t $p $ta $tb] + [osc::mean $t $n $ta $tb])}]
}

# harness lines (band vtune vdd temp frequency amplitude freq), keyed by band and vtune
proc model::results {path} {
    if {![file isfile $path]} {
        error "missing file $path"
    }
    set channel [open $path r]
    set text [::read $channel]
    close $channel
    set result [dict create]
    foreach line [split [string trim $text] \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 7} {
            error "[file tail $path]: unparsable line \"$line\""
        }
        foreach word $words {
            if {![string is double -strict $word]} {
                error "[file tail $path]: unparsable line \"$line\""
            }
        }
        lassign $words band vtune
        dict set result $band [format %.1f $vtune] [lindex $words 4]
    }
    return $result
}
