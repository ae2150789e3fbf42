package require tcltest
namespace import ::tcltest::*

set tests [file dirname [file normalize [info script]]]
source [file join $tests cases gen.tcl]
source [file join [file dirname $tests] meas bandcal_analysis.tcl]

set root [file dirname $tests]
set dir [gen::tempdir]
set tt [file join $root benches bandcal params tt.par]

# seven channels across the whole range, from 2402 to 2480 MHz
set short {-first 2402 -last 2480 -step 13}

# a copy of the parts of the tree that the benches read, optionally patched
proc copy {name {patch {}}} {
    global root dir
    set copy [file join $dir $name]
    foreach part {rtl model meas benches/bandcal} {
        file mkdir [file dirname [file join $copy $part]]
        file copy [file join $root $part] [file join $copy $part]
    }
    if {$patch ne {}} {
        exec patch -p1 -d $copy -i [file join $root $patch]
    }
    return $copy
}

proc replace {path old new} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {[string first $old $text] < 0} {
        error "'$old' is not in [file tail $path]"
    }
    set channel [open $path w]
    puts -nonewline $channel [string map [list $old $new] $text]
    close $channel
}

# the result of a script, or the error it stopped on
proc outcome {script} {
    if {[catch {uplevel 1 $script} result]} {
        return [list error $result]
    }
    return [list ok $result]
}

# sequence bench

set checks {
    power_up start_settle_aim start_settle_full start_settle start_window_aim start_window_full
    start_window start_between_bands_aim start_between_bands_full start_between_bands
    start_decision_aim start_decision_full start_decision start_drops_done start_after_done
    start_held start_held_once reset_clears reset_window divider_stop_window1 divider_stop_window2
    divider_stop_window3 divider_stop_window4 divider_double divider_half target_above target_below
    target_2410 target_change_idle target_2470 target_bands_differ decide_tie decide_band0
    decide_band1 decide_neither decide_short_span decide_least_span decide_saturated decide_zero
    band_still_while_done
}

lassign [outcome {bandcal::run_bench sequence $tt [file join $dir sequence]}] status sequence
set log [expr {[file exists [file join $dir sequence vvp.log]] ? [bandcal::Read [file join $dir sequence vvp.log]] : ""}]

test bandcal-sequence-1.0 {the sequence bench runs and counts no failure} -body {
    if {$status ne "ok"} {
        return $sequence
    }
    list [dict get $sequence failures] [expr {[dict get $sequence checks] == [llength $checks]}]
} -result {0 1}

test bandcal-sequence-1.1 {every check the sequence bench prints is listed here} -body {
    set unlisted {}
    foreach {line name} [regexp -all -inline -line {^check (\S+) } $log] {
        if {$name ni $checks} {
            lappend unlisted $name
        }
    }
    set unlisted
} -result {}

set number 1
foreach name $checks {
    test bandcal-sequence-1.[incr number]-$name "sequence check $name" -body {
        set lines [regexp -all -inline -line "^check $name (?:ok|fail):.*\$" $log]
        switch [llength $lines] {
            0 { set result "no line for $name" }
            1 { set result [expr {[string match "check $name ok:*" [lindex $lines 0]] ? "ok" : [lindex $lines 0]}] }
            default { set result "$name printed [llength $lines] times" }
        }
        set result
    } -result ok
}

# reset test

test bandcal-reset-1 {no output is unknown after reset, and every run ends} -body {
    bandcal::run_bench reset $tt [file join $dir reset]
} -result {unknown_outputs 0 failures 0}

# short sweep at tt

lassign [outcome {bandcal::run_sweep $tt [file join $dir sweep] {*}$short}] status sweep

test bandcal-sweep-1 {short sweep: seven channels run and recorded} -body {
    if {$status ne "ok"} {
        return $sweep
    }
    list [dict get $sweep figures channels] [lmap record [dict get $sweep records] {dict get $record channel}]
} -result {7 {2402 2415 2428 2441 2454 2467 2480}}

test bandcal-sweep-2 {short sweep: every run ends in time with fail low and a band that reaches the channel} -body {
    if {$status ne "ok"} {
        return $sweep
    }
    dict get $sweep figures run_misses
} -result 0

test bandcal-sweep-3 {short sweep: every count is within one of the window's own model frequency} -body {
    if {$status ne "ok"} {
        return $sweep
    }
    expr {[dict get $sweep figures counter_error_max] < 1.0}
} -result 1

test bandcal-sweep-4 {short sweep: every count is within one of the model at its hold level} -body {
    if {$status ne "ok"} {
        return $sweep
    }
    dict get $sweep figures count_misses
} -result 0

test bandcal-sweep-5 {per-channel records hold the target of each channel and the four counts} -body {
    if {$status ne "ok"} {
        return $sweep
    }
    set wrong {}
    foreach record [dict get $sweep records] {
        set target [expr {round([dict get $record channel] * 1e6 / 585937.5)}]
        if {[dict get $record target] != $target || [dict size $record] != 8} {
            lappend wrong $record
        }
    }
    set wrong
} -result {}

# planted fault

test bandcal-fault-1 {the inverted margin comparison gives bands that miss their channels} -body {
    set copy [copy fault tests/faults/bandcal_margin_inverted.patch]
    set result [bandcal::run_sweep $tt [file join $dir fault_sweep] -root $copy {*}$short]
    set figures [dict get $result figures]
    expr {[dict get $figures failures] > 0 && [dict get $figures run_misses] > 0 ? "caught" : $figures}
} -result caught

# the runner's own checks

test bandcal-runner-1 {a missing figure line fails the sweep} -body {
    set copy [copy missing]
    replace [file join $copy benches bandcal sweep.sv] {$display("channels = %0d", channels);} {}
    bandcal::run_sweep $tt [file join $dir missing_sweep] -root $copy {*}$short
} -returnCodes error -result {sweep missing_sweep: no line for channels}

test bandcal-runner-2 {a compile error fails} -body {
    set copy [copy broken]
    replace [file join $copy rtl tetlo_bandcal.sv] {endmodule} {endmodul}
    bandcal::compile [file join $dir broken_build] sweep $copy
} -returnCodes error -match glob -result {sweep: iverilog failed: *}

test bandcal-runner-3 {a sweep that runs no channel fails} -body {
    bandcal::run_sweep $tt [file join $dir empty_sweep] -first 2480 -last 2402
} -returnCodes error -result {sweep empty_sweep: no channel was run}

test bandcal-runner-4 {the runner exits non-zero on a compile error and names it} -body {
    set copy [copy broken_runner]
    replace [file join $copy rtl tetlo_bandcal.sv] {endmodule} {endmodul}
    set out [file join $dir broken_run]
    file mkdir $out
    set status [catch {exec env SIGNOFF_DIR=$out tclsh [file join $copy meas bandcal.tcl] 2>@1} message]
    list $status [string match "*bandcal: sweep: iverilog failed*" $message]
} -result {1 1}

test bandcal-runner-5 {a figure printed twice or not as a number fails} -body {
    list [outcome {bandcal::figures "failures = 0\nfailures = 1\n" failures}] \
        [outcome {bandcal::figures "failures = nan0\n" failures}]
} -result {{error {log: failures printed 2 times}} {error {log: failures is not a number (nan0)}}}

test bandcal-runner-6 {a parameter file without vdd0 is refused} -body {
    set path [file join $dir novdd.par]
    bandcal::Write $path "tetlo_vco_params 1\ntemp0 27\n"
    bandcal::conditions $path
} -returnCodes error -result {novdd.par: no vdd0}

# scaled parameter files

test bandcal-scaled-1 {scaled tables move every tabulated frequency by the factor} -body {
    set path [bandcal::scaled $tt 1.04 [file join $dir tt_plus4.par]]
    set ratios {}
    foreach file [list $tt $path] {
        foreach line [split [bandcal::Read $file] \n] {
            if {[regexp {^(inductance|resistance)\s+(\S+)} $line -> key value]} {
                set $key $value
            } elseif {[regexp {^(cap[01])\s+(.*)$} $line -> key values]} {
                set caps($file,$key) $values
            }
        }
    }
    set worst 0.0
    foreach key {cap0 cap1} {
        foreach c $caps($tt,$key) moved $caps($path,$key) {
            set before [expr {sqrt(1.0 / ($inductance * $c) - ($resistance / $inductance) ** 2)}]
            set after [expr {sqrt(1.0 / ($inductance * $moved) - ($resistance / $inductance) ** 2)}]
            set worst [expr {max($worst, abs($after / $before - 1.04))}]
        }
    }
    expr {$worst < 1e-7}
} -result 1

cleanupTests
