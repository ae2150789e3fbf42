package require tcltest
namespace import ::tcltest::*

set tests [file dirname [file normalize [info script]]]
source [file join $tests cases gen.tcl]

namespace eval vco {
    variable root [file dirname $::tests]
    variable dir [gen::tempdir]
}

# compile the testbench against one parameter file and run it; a compile failure is an error
proc vco::run {name params} {
    variable root
    variable dir
    set image [file join $dir $name.vvp]
    set log [file join $dir $name.log]
    exec iverilog -g2012 -s tetlo_vco_tb "-DTETLO_VCO_PARAMS=\"$params\"" -o $image \
        [file join $root model tetlo_vco.sv] [file join $root tests tetlo_vco_tb.sv] 2>@1
    set status 0
    if {[catch {exec vvp -n $image > $log 2>@1} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            return -code error "vvp did not run: $message"
        }
        set status [lindex $code 2]
    }
    set file [open $log]
    set output [read $file]
    close $file
    return [list $status $output]
}

# the check's own line, or what is wrong with it
proc vco::check {output name} {
    set lines [regexp -all -inline -line "^check $name (?:ok|fail):.*\$" $output]
    switch [llength $lines] {
        0 { return "no line for $name" }
        1 { return [expr {[string match "check $name ok:*" [lindex $lines 0]] ? "ok" : [lindex $lines 0]}] }
        default { return "$name printed [llength $lines] times" }
    }
}

# a parameter file the model must stop on, before any check or frequency is printed
proc vco::refusal {name params} {
    lassign [run $name $params] status output
    if {$status == 0} {
        return "ran to a zero status"
    }
    if {[regexp -line {^check |Hz} $output]} {
        return "printed checks or a frequency before stopping"
    }
    set at [string first "tetlo_vco: $params: " $output]
    if {![string match "FATAL:*" $output] || $at < 0} {
        return "no fatal from the model: [string range $output 0 300]"
    }
    set reason [lindex [split [string range $output $at end] \n] 0]
    return "refused: [string range $reason [string length "tetlo_vco: $params: "] end]"
}

set checks {
    off_before startup_silent startup_time startup_running
    f_b1_lo amp_b1_lo temp_step vtune_step_continuous f_b1_hi amp_b1_hi
    band_step_continuous f_b0_hi amp_b0_hi vdd_step f_b0_lo amp_b0_lo
    vtune_between vtune_below vtune_above lo_flat_low_bias lo_running_bias
    off_after restart_silent restart_time restart_running no_unknown
}

# known set
if {[catch {vco::run known [file join $tests cases tetlo_vco.par]} known]} {
    set known [list -1 "testbench did not run: $known"]
}
lassign $known status output

test vco-1.0 {testbench runs to a zero status and counts no failure} -body {
    if {$status != 0 || ![regexp -line {^checks (\d+), failed 0, } $output -> count]} {
        return "status $status: [string range $output end-300 end]"
    }
    expr {$count == [llength $checks] ? "ok" : "$count checks, [llength $checks] listed"}
} -result ok

test vco-1.1 {every check the testbench prints is listed here} -body {
    set unlisted {}
    foreach {line name} [regexp -all -inline -line {^check (\S+) } $output] {
        if {$name ni $checks} {
            lappend unlisted $name
        }
    }
    set unlisted
} -result {}

set number 1
foreach name $checks {
    test vco-1.[incr number]-$name "testbench check $name" -body {
        vco::check $output $name
    } -result ok
}

# refused parameter files

test vco-2.1 {missing parameter file} -body {
    vco::refusal missing [file join $vco::dir absent.par]
} -result {refused: cannot open}

test vco-2.2 {file that ends before its last key} -body {
    vco::refusal truncated [file join $tests cases tetlo_vco_truncated.par]
} -result {refused: ends before dcap_dvdd0}

test vco-2.3 {keys out of order} -body {
    vco::refusal order [file join $tests cases tetlo_vco_order.par]
} -result {refused: amp0 where cap1 is expected}

test vco-2.4 {zero capacitance} -body {
    vco::refusal cap [file join $tests cases tetlo_vco_cap.par]
} -result {refused: cap1 0 is not positive}

test vco-2.5 {a value missing from a table} -body {
    vco::refusal count [file join $tests cases tetlo_vco_count.par]
} -result {refused: cap1 holds 7 values, not 8}

cleanupTests
