source [file join [file dirname [info script]] raw.tcl]
source [file join [file dirname [info script]] wave.tcl]
source [file join [file dirname [info script]] pick.tcl]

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

# tank capacitance that resonates with the lossy coil at f; the bench's coil unless another is given
proc model::cap {f {inductance {}} {resistance {}}} {
    if {$inductance eq {}} {
        set inductance $model::inductance
    }
    if {$resistance eq {}} {
        set resistance $model::resistance
    }
    if {$f <= 0} {
        error "frequency $f is not positive"
    }
    set x [expr {2.0 * acos(-1) * $f * $inductance}]
    expr {$inductance / ($resistance ** 2 + $x ** 2)}
}

# resonance of the lossy coil across c, the inverse of model::cap
proc model::frequency {c {inductance {}} {resistance {}}} {
    if {$inductance eq {}} {
        set inductance $model::inductance
    }
    if {$resistance eq {}} {
        set resistance $model::resistance
    }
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
    if {[catch {wave::settled $t $p $n $window} gate]} {
        error "[file tail $path]: $gate"
    }
    set d [wave::diff $p $n]
    set first [model::Average [wave::envelope $t $d [dict get $gate start] [dict get $gate middle]]]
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
    set f [wave::frequency $t [dict get $gate d] [dict get $gate middle] [dict get $gate end]]
    dict create f $f amplitude [dict get $gate differential] cap [model::cap $f]
}

# time from the enable edge (half its final level) to 90% of the settled amplitude
proc model::startup {path {enable v(vdd_en)}} {
    set data [raw::load $path]
    set t [raw::vector $data time]
    set gate [model::Settled $t [raw::vector $data v(tank_p)] [raw::vector $data v(tank_n)] $path]
    set en [raw::vector $data $enable]
    set edge [wave::rise $t $en [expr {0.5 * [lindex $en end]}]]
    set amplitude [dict get $gate differential]
    set growth [wave::envelope $t [dict get $gate d] $edge [dict get $gate end] 0.0 [expr {0.1 * $amplitude}]]
    if {[catch {wave::reach $growth [expr {0.9 * $amplitude}]} reached]} {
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
    wave::at $freqs $caps $f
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

# hold level token of the figure names (0.3 is h0p3)
proc model::hold {vtune} {
    string map {. p} h[format %.1f $vtune]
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
    set tank [wave::diff [raw::vector $data v(tank_p)] [raw::vector $data v(tank_n)]]
    set p [raw::vector $data v(lo_p)]
    set n [raw::vector $data v(lo_n)]
    set lo [model::Average [wave::envelope $t [wave::diff $p $n] $start $end]]
    lassign [wave::whole $t $tank $start $end] ta tb
    dict create gain [expr {$lo / [model::Average [wave::envelope $t $tank $start $end]]}] \
        cm [expr {0.5 * ([wave::mean $t $p $ta $tb] + [wave::mean $t $n $ta $tb])}]
}

# harness lines (band vtune vdd temp frequency amplitude freq), one column keyed by band and vtune
proc model::results {path {column 4}} {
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
        dict set result $band [format %.1f $vtune] [lindex $words $column]
    }
    return $result
}
