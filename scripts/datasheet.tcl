package require json

namespace eval sheet {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable corners {tt ss_cold ff_hot}
    variable colors {tt #1f4e99 ss_cold #2a9d3a ff_hot #c0392b}
    variable build {}
    variable label {}
    # figures that a bench may print as a bound, with the 0/1 figure that marks it
    variable bounds {ccnf.suppression_db upper_bound_s}
    variable cache
    array set cache {}
}

# numbers

proc sheet::number {value {digits 4}} {
    if {![string is double -strict $value] || $value != $value || abs($value) > 1e300} {
        error "not a finite number: \"$value\""
    }
    if {$value == 0} {
        return 0
    }
    # rounded first, so that 0.09999 at three digits gives 0.100 and not 0.1000
    set rounded [format %.${digits}g $value]
    set places [expr {max(0, $digits - 1 - int(floor(log10(abs($rounded)))))}]
    format %.${places}f $value
}

proc sheet::span {values} {
    if {[llength $values] == 0} {
        error "no values to span"
    }
    set least [lindex $values 0]
    set greatest $least
    foreach value $values {
        if {$value < $least} {
            set least $value
        }
        if {$value > $greatest} {
            set greatest $value
        }
    }
    list $least $greatest
}

proc sheet::range {values digits} {
    lassign [sheet::span $values] least greatest
    if {$least == $greatest} {
        return [sheet::number $least $digits]
    }
    return "[sheet::number $least $digits] to [sheet::number $greatest $digits]"
}

# files of the build folder

proc sheet::load {path} {
    if {![file isfile $path]} {
        error "missing file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc sheet::use {dir} {
    variable build
    variable cache
    set build $dir
    array unset cache
}

proc sheet::config {name} {
    variable build
    set dir [file join $build $name]
    if {![file isdirectory $dir]} {
        error "missing build folder $dir"
    }
    return $dir
}

# figures and notes that one run printed, "name = value" and "note: ..." lines, and in a post
# log the bench's own "BENCH: reason" line when it stopped
proc sheet::log {path {strict 1} {bench {}}} {
    set figures {}
    set notes {}
    set stops {}
    set number 0
    foreach line [split [sheet::load $path] \n] {
        incr number
        set line [string trim $line]
        if {$line eq {}} {
            continue
        }
        if {[regexp {^note: (.*)$} $line -> note]} {
            lappend notes $note
        } elseif {$strict && $bench ne {} && [string match "$bench: ?*" $line]} {
            lappend stops [string range $line [string length "$bench: "] end]
        } elseif {[regexp {^([A-Za-z_][A-Za-z0-9_.]*) = (\S+)$} $line -> name value]} {
            if {[catch {sheet::number $value}]} {
                error "$path:$number: unreadable figure \"$line\""
            }
            if {[dict exists $figures $name]} {
                error "$path:$number: $name printed twice"
            }
            dict set figures $name $value
        } elseif {$strict || [string match {* = *} $line]} {
            error "$path:$number: unparsed line \"$line\""
        }
    }
    dict create figures $figures notes $notes stops $stops path $path
}

# a command bench's log also holds its tools' own output, so only figure-like lines count there
proc sheet::run {bench run} {
    variable cache
    if {[info exists cache(run,$bench,$run)]} {
        return $cache(run,$bench,$run)
    }
    set dir [file join [sheet::config [sheet::owner $bench]] spec $bench $run]
    if {![file isdirectory $dir]} {
        error "missing run folder $dir"
    }
    if {[file exists [file join $dir post.log]]} {
        set result [sheet::log [file join $dir post.log] 1 $bench]
    } else {
        set result [sheet::log [file join $dir command.log] 0]
    }
    set cache(run,$bench,$run) $result
}

proc sheet::owner {bench} {
    variable build
    set found {}
    foreach dir [lsort [glob -nocomplain -directory $build -type d *]] {
        if {[file isdirectory [file join $dir spec $bench]]} {
            lappend found [file tail $dir]
        }
    }
    if {[llength $found] == 0} {
        error "bench $bench has no runs in $build"
    }
    if {[llength $found] > 1} {
        error "bench $bench has runs in [join $found {, }] in $build"
    }
    lindex $found 0
}

proc sheet::figure {bench run name} {
    set log [sheet::run $bench $run]
    if {![dict exists $log figures $name]} {
        error "missing figure $name in [dict get $log path]"
    }
    dict get $log figures $name
}

proc sheet::values {config} {
    variable cache
    if {[info exists cache(values,$config)]} {
        return $cache(values,$config)
    }
    set path [file join [sheet::config $config] spec values.csv]
    set lines [split [string trimright [sheet::load $path] \n] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "$path:1: unexpected header \"[lindex $lines 0]\""
    }
    set result {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [split $line ,]
        lassign $fields row where value unit netlist
        if {[llength $fields] != 5 || ![regexp {^[a-z0-9_]+$} $row] || $where eq {}
                || [catch {sheet::number $value}]} {
            error "$path:$number: garbled line \"$line\""
        }
        lappend result [list $row $where $value $unit $netlist]
    }
    set cache(values,$config) $result
}

proc sheet::cells {line} {
    if {![regexp {^\|(.*)\|$} [string trim $line] -> inner]} {
        error "not a table line"
    }
    lmap cell [split $inner |] {string trim $cell}
}

# signoff's own table: limit, worst and status of every row, keyed by its about text
proc sheet::table {config} {
    variable cache
    if {[info exists cache(table,$config)]} {
        return $cache(table,$config)
    }
    set path [file join [sheet::config $config] spec table.md]
    set lines [split [string trim [sheet::load $path]] \n]
    set heading {Row Limit Worst Unit Where Least Greatest Status}
    if {[catch {sheet::cells [lindex $lines 0]} cells] || $cells ne $heading} {
        error "$path:1: unexpected heading"
    }
    set keys [lmap key [lrange $heading 1 end] {string tolower $key}]
    set result {}
    set number 2
    foreach line [lrange $lines 2 end] {
        incr number
        if {[catch {sheet::cells $line} cells] || [llength $cells] != 8} {
            error "$path:$number: garbled line \"$line\""
        }
        set row {}
        foreach key $keys cell [lrange $cells 1 end] {
            dict set row $key $cell
        }
        dict set result [lindex $cells 0] $row
    }
    set cache(table,$config) $result
}

proc sheet::status {text} {
    set stretch [string match {*(stretch)} $text]
    switch -regexp -- $text {
        {^met( |$)} {set status met}
        {^missed( |$)} {set status [expr {$stretch ? "missed" : "unmet"}]}
        {^not measured$} {return "not measured"}
        default {error "unknown status \"$text\""}
    }
    expr {$stretch ? "$status (stretch)" : $status}
}

proc sheet::report {config} {
    variable cache
    if {![info exists cache(report,$config)]} {
        set path [file join [sheet::config $config] report.json]
        set text [sheet::load $path]
        if {[catch {json::json2dict $text} cache(report,$config)]} {
            error "$path: $cache(report,$config)"
        }
    }
    return $cache(report,$config)
}

proc sheet::key {dict args} {
    if {![dict exists $dict {*}$args]} {
        error "report has no [join $args /]"
    }
    dict get $dict {*}$args
}

# row names against their about text, from the configuration and the files it includes
proc sheet::rows {config} {
    dict map {about row} [sheet::specs $config] {dict get $row name}
}

# each row's name, about text and figure; the result is keyed by about text
proc sheet::specs {config} {
    variable root
    set result {}
    set files [list [file join $root signoff $config.toml]]
    set order {}
    while {[llength $files]} {
        set files [lassign $files path]
        set text [sheet::load $path]
        foreach {- include} [regexp -all -inline -line {^include = "([^"]+)"} $text] {
            lappend files [file join $root $include]
        }
        lappend order $text
    }
    foreach text [lreverse $order] {
        foreach block [lrange [split [string map {[[spec]] \x01} $text] \x01] 1 end] {
            if {![regexp -line {^name = "([^"]+)"} $block -> name]
                    || ![regexp -line {^about = "([^"]+)"} $block -> about]
                    || ![regexp -line {^figure = "([^"]+)"} $block -> figure]} {
                error "a spec row without name, about or figure in signoff/$config.toml"
            }
            dict set result $about [dict create name $name about $about figure $figure]
        }
    }
    return $result
}

# cells simulated from their extraction and from their schematic
proc sheet::cellviews {config} {
    set dir [file join [sheet::config $config] netlists]
    set files [glob -nocomplain -directory $dir -tails *.spice]
    if {[llength $files] == 0} {
        error "no netlists in $dir"
    }
    set drawn {}
    set schematic {}
    foreach name [lsort $files] {
        if {[regexp {^(.*)\.schematic\.spice$} $name -> cell]} {
            lappend schematic $cell
        } else {
            lappend drawn [file rootname $name]
        }
    }
    list $drawn $schematic
}

proc sheet::origin {config} {
    lassign [sheet::cellviews $config] drawn
    expr {[llength $drawn] ? "extracted layout" : "schematic"}
}

proc sheet::netlist {config} {
    lassign [sheet::cellviews $config] drawn schematic
    set parts {}
    if {[llength $drawn]} {
        lappend parts "the extracted layout of [join $drawn { and }]"
    }
    if {[llength $schematic]} {
        lappend parts "the [expr {[llength $schematic] > 1 ? "schematics" : "schematic"}] of [join $schematic { and }]"
    }
    join $parts " with "
}

# model bench

proc sheet::point {token} {
    if {![regexp {^v([0-9]+)p([0-9])$} $token -> whole tenths]} {
        error "unreadable tuning point \"$token\""
    }
    expr {$whole + $tenths / 10.0}
}

# tuning points of one kind (block or model) for one band at one corner, sorted by vtune
proc sheet::curve {kind band corner} {
    set points {}
    dict for {name value} [dict get [sheet::run model $corner] figures] {
        if {[regexp "^f_${kind}_b${band}_(v\[0-9\]+p\[0-9\])_ghz\$" $name -> token]} {
            lappend points [list [sheet::point $token] $value]
        }
    }
    if {[llength $points] < 2} {
        error "fewer than two f_${kind}_b$band points in the model run at $corner"
    }
    lsort -real -index 0 $points
}

proc sheet::gain {points} {
    set result {}
    foreach a [lrange $points 0 end-1] b [lrange $points 1 end] {
        lassign $a v0 f0
        lassign $b v1 f1
        lappend result [list [expr {0.5 * ($v0 + $v1)}] [expr {1e3 * ($f1 - $f0) / ($v1 - $v0)}]]
    }
    return $result
}

proc sheet::modelcorners {} {
    variable corners
    set dir [file join [sheet::config [sheet::owner model]] spec model]
    set found {}
    foreach corner $corners {
        if {[file isdirectory [file join $dir $corner]]} {
            lappend found $corner
        }
    }
    if {"tt" ni $found} {
        error "no model run at tt in $dir"
    }
    return $found
}

proc sheet::join_corners {list} {
    if {[llength $list] < 3} {
        return [join $list " and "]
    }
    return "[join [lrange $list 0 end-1] {, }] and [lindex $list end]"
}

# generated tables

proc sheet::pointtable {kind} {
    set digits [expr {$kind eq "gain" ? 3 : 4}]
    set heading {}
    set lines {}
    foreach corner [sheet::modelcorners] {
        foreach band {0 1} {
            set points [expr {$kind eq "gain" ? [sheet::gain [sheet::curve block $band $corner]]
                : [sheet::curve $kind $band $corner]}]
            set axis [lmap point $points {format %.1f [lindex $point 0]}]
            if {$heading eq {}} {
                set heading $axis
            } elseif {$axis ne $heading} {
                error "the model run at $corner has other tuning points"
            }
            lappend lines "| $band | $corner | [join [lmap point $points {sheet::number [lindex $point 1] $digits}] { | }] |"
        }
    }
    set unit [expr {$kind eq "gain" ? "MHz/V" : "GHz"}]
    concat [list "| Band | Corner ($unit) | [join [lmap v $heading {set v "$v V"}] { | }] |" \
        "|---|---|[string repeat ---| [llength $heading]]"] $lines
}

# band, vtune and vco gain of every ism channel in the band that the reach rule picks, from the
# model bench's channel table at each corner that has a model run
proc sheet::channeltable {} {
    set found [sheet::modelcorners]
    set heading "| Channel (MHz) |"
    set rule "|---|"
    foreach corner $found {
        append heading " $corner band | $corner vtune (V) | $corner gain (MHz/V) |"
        append rule "---|---|---|"
    }
    set lines [list $heading $rule]
    for {set mhz 2402} {$mhz <= 2480} {incr mhz} {
        set line "| $mhz |"
        foreach corner $found {
            set band [sheet::figure model $corner channel_${mhz}_band]
            if {$band ni {0 1}} {
                error "channel $mhz at $corner: band $band is neither 0 nor 1"
            }
            append line " $band | [sheet::number [sheet::figure model $corner channel_${mhz}_vtune_v] 3]\
                | [sheet::number [sheet::figure model $corner channel_${mhz}_gain_mhz_per_v] 3] |"
        }
        lappend lines [regsub -all {\s+\|} $line { |}]
    }
    return $lines
}

# the run folder of a values.csv place: "tt sample 2" is tt_sample_2
proc sheet::runname {where} {
    regsub -all {[ =]} [string trim $where] _
}

# whether the figure that a run printed for a place is a bound, by the run's own marker
proc sheet::bounded {figure where} {
    variable bounds
    if {![dict exists $bounds $figure]} {
        return 0
    }
    set bench [lindex [split $figure .] 0]
    set marker [dict get $bounds $figure]
    set log [sheet::run $bench [sheet::runname $where]]
    if {![dict exists $log figures $marker]} {
        error "missing marker $marker in [dict get $log path]"
    }
    expr {[dict get $log figures $marker] == 1}
}

# a row that fails and whose records stand as out of reach, from signoff's report
proc sheet::reach {config name} {
    foreach item [sheet::key [sheet::report $config] checks spec items] {
        if {[dict get $item name] eq $name} {
            return [expr {[dict exists $item may_stand] && [string is true -strict [dict get $item may_stand]]}]
        }
    }
    return 0
}

proc sheet::results {} {
    set lines [list "| Row | Limit | tt | Worst corner | Status |" "|---|---|---|---|---|"]
    foreach config {tetlo tetlo_core} {
        set specs [sheet::specs $config]
        dict for {about row} [sheet::table $config] {
            if {![dict exists $specs $about]} {
                error "table.md of $config: no row is about \"$about\""
            }
            set name [dict get $specs $about name]
            set figure [dict get $specs $about figure]
            set status [sheet::status [dict get $row status]]
            if {$status eq "unmet" && [sheet::reach $config $name]} {
                set status "unmet, out of reach"
            }
            set unit [dict get $row unit]
            set suffix [expr {$unit eq {} ? {} : " $unit"}]
            set label [expr {$config eq "tetlo" ? $name : "$name ($config)"}]
            if {$status eq "not measured"} {
                lappend lines "| $label | [dict get $row limit]$suffix | not measured | not measured | $status |"
                continue
            }
            set typical {}
            set samples 0
            set marked 0
            foreach record [sheet::values $config] {
                lassign $record what where value
                if {$what eq $name && [regexp {^tt( |$)} $where]} {
                    lappend typical $value
                    incr samples [string match {tt sample *} $where]
                    incr marked [sheet::bounded $figure $where]
                }
            }
            if {[llength $typical] == 0} {
                error "values.csv of $config holds no tt value of $name"
            }
            set cell [sheet::range $typical 4]$suffix
            if {$marked && [llength $typical] == 1} {
                set cell "at most $cell"
            }
            if {$samples} {
                append cell ", $samples samples"
            }
            if {$marked && [llength $typical] > 1} {
                append cell ", $marked [expr {$marked == 1 ? "an upper bound" : "upper bounds"}]"
            }
            set worst "[sheet::number [dict get $row worst]]$suffix at [dict get $row where]"
            if {[sheet::bounded $figure [dict get $row where]]} {
                set worst "at most $worst"
            }
            lappend lines "| $label | [dict get $row limit]$suffix | $cell | $worst | $status |"
        }
    }
    return $lines
}

# placeholders, {{kind arguments}}

# noted is "noted", for a figure that a note may leave out, or the 0/1 figure that marks a bound
proc sheet::cornercells {bench suffix name digits noted} {
    variable corners
    set cells {}
    foreach corner $corners {
        set run [expr {$suffix eq "-" ? $corner : "${corner}_$suffix"}]
        set log [sheet::run $bench $run]
        if {[dict exists $log figures $name]} {
            set cell [sheet::number [dict get $log figures $name] $digits]
            if {$noted ni {{} noted}} {
                if {![dict exists $log figures $noted]} {
                    error "missing marker $noted in [dict get $log path]"
                }
                if {[dict get $log figures $noted] == 1} {
                    set cell "at most $cell"
                }
            }
            lappend cells $cell
        } elseif {$noted eq "noted" && [llength [dict get $log notes]]} {
            lappend cells "not judged, see note"
        } elseif {[llength [dict get $log stops]]} {
            lappend cells "no figure, see note"
        } else {
            error "missing figure $name in [dict get $log path]"
        }
    }
    join $cells " | "
}

proc sheet::notes {bench} {
    variable corners
    set lines {}
    foreach corner $corners {
        set log [sheet::run $bench $corner]
        foreach note [dict get $log notes] {
            lappend lines "- $corner: $note"
        }
        foreach stop [dict get $log stops] {
            lappend lines "- $corner: the bench stopped: $stop"
        }
    }
    if {[llength $lines] == 0} {
        return "No run of the $bench bench printed a note."
    }
    join $lines \n
}

proc sheet::fill {placeholder} {
    variable label
    if {[catch {llength $placeholder} count] || $count == 0} {
        error "unreadable placeholder {{$placeholder}}"
    }
    set arguments [lassign $placeholder kind]
    set shapes {
        label {0 0} fig {3 4} corners {3 5} status {1 1} verdict {1 1} check {3 3} report {2 3}
        netlist {1 1} origin {1 1} notes {1 1} modelcorners {0 0} points {1 1} results {0 0}
        channels {0 0}
    }
    if {![dict exists $shapes $kind]} {
        error "unknown placeholder {{$placeholder}}"
    }
    lassign [dict get $shapes $kind] least most
    if {[llength $arguments] < $least || [llength $arguments] > $most} {
        error "wrong arguments in {{$placeholder}}"
    }
    switch -- $kind {
        label {return $label}
        fig {
            lassign $arguments bench run name digits
            sheet::number [sheet::figure $bench $run $name] [expr {$digits eq {} ? 4 : $digits}]
        }
        corners {
            lassign $arguments bench suffix name digits noted
            sheet::cornercells $bench $suffix $name [expr {$digits eq {} ? 4 : $digits}] $noted
        }
        status {
            lassign $arguments row
            foreach config {tetlo tetlo_core} {
                dict for {about name} [sheet::rows $config] {
                    if {$name eq $row} {
                        if {![dict exists [sheet::table $config] $about]} {
                            error "table.md of $config has no row $row"
                        }
                        set status [sheet::status [dict get [sheet::table $config] $about status]]
                        if {$status eq "unmet" && [sheet::reach $config $row]} {
                            return "unmet and out of reach"
                        }
                        return [regsub { \(stretch\)$} $status {}]
                    }
                }
            }
            error "no spec row $row"
        }
        verdict {sheet::key [sheet::report [lindex $arguments 0]] verdict}
        check {
            lassign $arguments config check item
            foreach entry [sheet::key [sheet::report $config] checks $check items] {
                if {[dict get $entry name] eq $item} {
                    return "[dict get $entry status]: [dict get $entry text]"
                }
            }
            error "report of $config has no $check item $item"
        }
        report {
            lassign $arguments config key digits
            sheet::number [sheet::key [sheet::report $config] figures $key] \
                [expr {$digits eq {} ? 4 : $digits}]
        }
        netlist {sheet::netlist [lindex $arguments 0]}
        origin {sheet::origin [lindex $arguments 0]}
        notes {sheet::notes [lindex $arguments 0]}
        modelcorners {sheet::join_corners [sheet::modelcorners]}
        points {join [sheet::pointtable [lindex $arguments 0]] \n}
        results {join [sheet::results] \n}
        channels {join [sheet::channeltable] \n}
    }
}

proc sheet::expand {template} {
    set result {}
    set rest $template
    while {1} {
        set found [regexp -indices {\{\{([^{}]*)\}\}} $rest whole inner]
        set text [expr {$found ? [string range $rest 0 [lindex $whole 0]-1] : $rest}]
        if {[string first "\{\{" $text] >= 0 || [string first "\}\}" $text] >= 0} {
            error "unbalanced placeholder braces near \"[string range [string trim $text] end-40 end]\""
        }
        append result $text
        if {!$found} {
            return $result
        }
        append result [sheet::fill [string range $rest {*}$inner]]
        set rest [string range $rest [lindex $whole 1]+1 end]
    }
}

# plots

proc sheet::data {path rows} {
    set channel [open $path w]
    foreach row $rows {
        puts $channel [join $row " "]
    }
    close $channel
    return $path
}

proc sheet::plot {work plots} {
    variable corners
    variable colors
    if {[auto_execok gnuplot] eq {}} {
        error "gnuplot is not installed"
    }
    set tuning {}
    set gain {}
    set labels {}
    set modelled [sheet::modelcorners]
    foreach corner $corners {
        set color [dict get $colors $corner]
        foreach band {0 1} {
            set tag $corner.b$band
            set first [expr {$band == 0}]
            if {$corner in $modelled} {
                set model [sheet::data [file join $work model.$tag] [sheet::curve model $band $corner]]
                set block [sheet::curve block $band $corner]
                sheet::data [file join $work block.$tag] $block
                sheet::data [file join $work gain.$tag] [sheet::gain $block]
                lappend tuning "'$model' with lines lc rgb '$color' lw 1.5\
                    title '[expr {$first ? "$corner model" : ""}]'"
                lappend tuning "'$work/block.$tag' with points pt 7 ps 0.6 lc rgb '$color'\
                    title '[expr {$first ? "$corner block" : ""}]'"
                lappend gain "'$work/gain.$tag' with linespoints pt 7 ps 0.6 dt [expr {$band + 1}]\
                    lc rgb '$color' title '$corner band $band'"
            }
            set ends [lmap vtune {0.2 1.6} {
                list $vtune [sheet::figure osc ${corner}_band_${band}_vtune_$vtune freq_ghz]
            }]
            sheet::data [file join $work circuit.$tag] $ends
            if {$corner eq "tt"} {
                set middle [expr {0.5 * ([lindex $ends 0 1] + [lindex $ends 1 1]) + 0.05}]
                lappend labels "set label 'band $band' at 0.95,$middle"
            }
            lappend tuning "'$work/circuit.$tag' with points pt 4 ps 1.6 lw 1.5 lc rgb '$color'\
                title '[expr {$first ? "$corner circuit" : ""}]'"
        }
    }

    # phase noise at tt, band 0, vtune 0.9 V: leeson from the noise bench, and from the closein
    # bench the sum by frequency sensitivity and the total with the carrier's 1/f^2 part
    set phase {}
    foreach {bench run prefix offsets title color} {
        noise tt pn {10khz 1e4 1mhz 1e6} Leeson #1f77b4
        closein tt_band_0_vtune_0.9 pn_fm {10khz 1e4 100khz 1e5} sensitivity #d62728
        closein tt_band_0_vtune_0.9 pn_total {10khz 1e4 100khz 1e5} total #222222
    } {
        foreach mode {ccnf held} suffix {{} _held} dash {1 2} {
            set points [lmap {name offset} $offsets {
                list $offset [sheet::figure $bench $run ${prefix}_$name${suffix}_dbchz]
            }]
            set data [file join $work phase.$prefix.$mode]
            sheet::data $data $points
            lappend phase "'$data' with linespoints pt 7 ps 0.8 dt $dash\
                lc rgb '$color' title '$title, [expr {$mode eq "ccnf" ? "CCNF" : "gates held"}]'"
        }
    }

    set common {
        set terminal pngcairo size 640,400 font ",10" noenhanced
        set grid lc rgb '#dddddd'
        set key left top Left reverse font ",9"
        set xlabel "vtune (V)"
        set xrange [0.1:1.7]
    }
    set script [file join $work plots.gp]
    set channel [open $script w]
    puts $channel $common
    puts $channel "set output '[file join $plots tuning.png]'"
    puts $channel {set ylabel "frequency (GHz)"}
    puts $channel [join $labels \n]
    puts $channel "set key maxrows 3"
    puts $channel "plot [join $tuning {, }]"
    puts $channel "set output '[file join $plots vco_gain.png]'"
    puts $channel "unset label"
    puts $channel {set ylabel "VCO gain (MHz/V)"}
    puts $channel "set key maxrows 2"
    puts $channel "plot [join $gain {, }]"
    puts $channel "set output '[file join $plots phase_noise.png]'"
    puts $channel {set xlabel "offset (Hz)"}
    puts $channel {set ylabel "phase noise (dBc/Hz)"}
    puts $channel "set logscale x"
    puts $channel "set xrange \[3e3:3e6\]"
    puts $channel "set key right top Right noreverse maxrows 6"
    puts $channel "plot [join $phase {, }]"
    puts $channel "unset output"
    close $channel
    if {[catch {exec gnuplot $script 2>@1} message]} {
        error "gnuplot: $message"
    }
    foreach name {tuning.png vco_gain.png phase_noise.png} {
        if {![file isfile [file join $plots $name]] || [file size [file join $plots $name]] == 0} {
            error "gnuplot wrote no $name"
        }
    }
}

# command line

proc sheet::write {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc sheet::main {arguments} {
    variable root
    variable label
    set options [dict create -build [file join $root build signoff] \
        -template [file join $root doc datasheet.in.md] -output [file join $root doc datasheet.md] \
        -plots [file join $root doc] -results [file join $root build datasheet results.md] \
        -work [file join $root build datasheet]]
    while {[string match -* [lindex $arguments 0]] && [llength $arguments] > 1} {
        set arguments [lassign $arguments option value]
        if {![dict exists $options $option]} {
            error "unknown option $option"
        }
        dict set options $option $value
    }
    if {[llength $arguments] != 1 || [string trim [lindex $arguments 0]] eq {}} {
        error "usage: tclsh scripts/datasheet.tcl ?-build DIR? ?-template FILE? ?-output FILE?\
            ?-plots DIR? ?-results FILE? ?-work DIR? \"RUN LABEL\""
    }
    set label [lindex $arguments 0]
    sheet::use [dict get $options -build]

    set sheet [sheet::expand [sheet::load [dict get $options -template]]]
    set results [join [sheet::results] \n]
    file mkdir [dict get $options -work] [dict get $options -plots]
    sheet::plot [dict get $options -work] [dict get $options -plots]

    set source [file normalize [dict get $options -template]]
    if {[string first $root/ $source] == 0} {
        set source [string range $source [string length $root/] end]
    }
    sheet::write [dict get $options -output] \
        "<!-- generated by scripts/datasheet.tcl from $source; edit the template, not this file -->\n$sheet"
    sheet::write [dict get $options -results] "Run: $label\n\n$results\n"
}

if {[info exists ::argv0] && [file tail $::argv0] eq "datasheet.tcl"} {
    if {[catch {sheet::main $::argv} message]} {
        puts stderr "datasheet: $message"
        exit 1
    }
}
