package require Tcl 8.6

source [file join [file dirname [info script]] model_analysis.tcl]

namespace eval bandcal {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # benches by name, with their top modules and the figures each must print
    variable benches {
        sweep {top bandcal_sweep figures {channels failures run_misses count_misses counter_error_max settle_error_max}}
        sequence {top bandcal_sequence figures {checks failures}}
        reset {top bandcal_reset figures {unknown_outputs failures}}
    }
    variable sources {rtl/tetlo_bandcal.sv model/tetlo_vco.sv benches/bandcal/pll.sv}
    variable columns {channel target band count_b0_low count_b0_high count_b1_low count_b1_high pass}
}

proc bandcal::Read {path} {
    set channel [open $path r]
    try {
        return [read $channel]
    } finally {
        close $channel
    }
}

proc bandcal::Write {path text} {
    set channel [open $path w]
    try {
        puts -nonewline $channel $text
    } finally {
        close $channel
    }
}

# compile one bench into dir/NAME.vvp; root is the tree that holds the sources
proc bandcal::compile {dir name {root {}}} {
    variable benches
    variable sources
    if {$root eq {}} {
        set root $bandcal::root
    }
    if {![dict exists $benches $name]} {
        error "no bench $name"
    }
    file mkdir $dir
    set image [file join $dir $name.vvp]
    set log [file join $dir $name.compile.log]
    set files [lmap path [list {*}$sources benches/bandcal/$name.sv] {file join $root $path}]
    if {[catch {exec iverilog -g2012 -s [dict get $benches $name top] -o $image {*}$files > $log 2>@1}]} {
        set lines [lrange [split [string trim [Read $log]] \n] 0 2]
        error "$name: iverilog failed: [join $lines {; }]"
    }
    return $image
}

# vdd0 and temp0 of a model parameter file
proc bandcal::conditions {params} {
    if {![file readable $params]} {
        error "cannot read parameter file $params"
    }
    set found {}
    foreach line [split [Read $params] \n] {
        if {[regexp {^\s*(vdd0|temp0)\s+(\S+)\s*$} $line -> key value] && [string is double -strict $value]} {
            dict set found $key $value
        }
    }
    foreach key {vdd0 temp0} {
        if {![dict exists $found $key]} {
            error "[file tail $params]: no $key"
        }
    }
    return $found
}

# Runs an image in its own folder against one parameter file, which the model reads as
# tetlo_vco.par in the working folder. Returns the log; a non-zero status or a fatal is an error.
proc bandcal::simulate {image folder params args} {
    file mkdir $folder
    file copy -force $params [file join $folder tetlo_vco.par]
    set conditions [conditions $params]
    set log [file join $folder vvp.log]
    set command [list vvp -n [file normalize $image] +vdd=[dict get $conditions vdd0] \
        +temp=[dict get $conditions temp0] {*}$args]
    set here [pwd]
    cd $folder
    try {
        set status [catch {exec {*}$command > vvp.log 2>@1} message]
    } finally {
        cd $here
    }
    set text [expr {[file exists $log] ? [Read $log] : ""}]
    if {$status} {
        error "[file tail $image] in [file tail $folder]: vvp failed: $message"
    }
    if {[regexp -line {^(FATAL|ERROR)\M.*$} $text line]} {
        error "[file tail $image] in [file tail $folder]: [string trim $line]"
    }
    return $text
}

# the named figures of a log, each printed exactly once as a number
proc bandcal::figures {text names {what log}} {
    set result {}
    foreach name $names {
        set lines [regexp -all -inline -line "^$name = (\\S+)\\s*\$" $text]
        if {[llength $lines] == 0} {
            error "$what: no line for $name"
        }
        if {[llength $lines] > 2} {
            error "$what: $name printed [expr {[llength $lines] / 2}] times"
        }
        set value [lindex $lines 1]
        if {![string is double -strict $value]} {
            error "$what: $name is not a number ($value)"
        }
        dict set result $name $value
    }
    return $result
}

# per-channel results of a sweep, one dict a channel
proc bandcal::channels {path} {
    variable columns
    if {![file readable $path]} {
        error "no channel results in $path"
    }
    set records {}
    foreach line [split [Read $path] \n] {
        set line [string trim $line]
        if {$line eq {} || [string index $line 0] eq "#"} {
            continue
        }
        if {[llength $line] != [llength $columns]} {
            error "[file tail $path]: '$line' does not hold [llength $columns] values"
        }
        foreach value $line {
            if {![string is integer -strict $value]} {
                error "[file tail $path]: '$line' holds '$value', not an integer"
            }
        }
        set record {}
        foreach column $columns value $line {
            dict set record $column $value
        }
        lappend records $record
    }
    return $records
}

# A sweep on one parameter file in folder, with the image compiled when none is given.
# Returns a dict of the figures and the per-channel records.
proc bandcal::run_sweep {params folder args} {
    variable benches
    set options [dict merge {-first 2402 -last 2480 -step 1 -image {} -root {}} $args]
    set image [dict get $options -image]
    if {$image eq {}} {
        set image [compile $folder sweep [dict get $options -root]]
    }
    set text [simulate $image $folder $params +first=[dict get $options -first] \
        +last=[dict get $options -last] +step=[dict get $options -step] +results=channels.txt]
    set figures [figures $text [dict get $benches sweep figures] "sweep [file tail $folder]"]
    set records [channels [file join $folder channels.txt]]
    set count [dict get $figures channels]
    if {$count == 0} {
        error "sweep [file tail $folder]: no channel was run"
    }
    if {$count != [llength $records]} {
        error "sweep [file tail $folder]: $count channels run, [llength $records] recorded"
    }
    set passed [llength [lsearch -all -exact -index end [lmap record $records {dict values $record}] 1]]
    if {$count - $passed != [dict get $figures failures]} {
        error "sweep [file tail $folder]: [dict get $figures failures] failures printed, [expr {$count - $passed}] recorded"
    }
    dict create figures $figures records $records
}

# the per-channel results of a sweep on one parameter file
proc bandcal::sweep {params folder args} {
    dict get [run_sweep $params $folder {*}$args] records
}

# the sequence or reset bench on one parameter file: its figures
proc bandcal::run_bench {name params folder args} {
    variable benches
    set options [dict merge {-image {} -root {}} $args]
    set image [dict get $options -image]
    if {$image eq {}} {
        set image [compile $folder $name [dict get $options -root]]
    }
    figures [simulate $image $folder $params] [dict get $benches $name figures] "$name bench"
}

# The band ends scaled by factor: each tabulated capacitance is moved to the one that resonates
# with the file's own lossy coil at factor times its frequency. The supply and temperature
# coefficients scale with 1 / factor^2 and do not act at the file's own vdd0 and temp0.
proc bandcal::scaled {params factor path} {
    set lines [split [string trimright [Read $params] \n] \n]
    foreach line $lines {
        if {[regexp {^(inductance|resistance)\s+(\S+)} $line -> key value]} {
            set $key $value
        }
    }
    if {![info exists inductance] || ![info exists resistance]} {
        error "[file tail $params]: no inductance or resistance"
    }
    set output [list [format "# %s with the band ends scaled by %.4g" [file tail $params] $factor]]
    foreach line $lines {
        if {[regexp {^(cap[01])\s+(.*)$} $line -> key values]} {
            set moved {}
            foreach c $values {
                set f [model::frequency $c $inductance $resistance]
                lappend moved [format %.9g [model::cap [expr {$factor * $f}] $inductance $resistance]]
            }
            set line "$key [join $moved]"
        } elseif {[regexp {^(dcap_\w+)\s+(.*)$} $line -> key values]} {
            set line "$key [join [lmap value $values {format %.9g [expr {$value / $factor ** 2}]}]]"
        }
        lappend output $line
    }
    Write $path [join $output \n]\n
    return $path
}

# CPU seconds of the children this process has waited for
proc bandcal::child_cpu {} {
    set stat [Read /proc/[pid]/stat]
    set fields [split [string range $stat [expr {[string last ")" $stat] + 2}] end]]
    set ticks [exec getconf CLK_TCK]
    expr {([lindex $fields 13] + [lindex $fields 14]) / double($ticks)}
}
