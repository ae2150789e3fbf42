package require tcltest
namespace import ::tcltest::*

set tests [file dirname [file normalize [info script]]]
source [file join $tests cases gen.tcl]
source [file join [file dirname $tests] meas raw.tcl]
source [file join [file dirname $tests] meas wave.tcl]
source [file join [file dirname $tests] meas pick.tcl]

set dir [gen::tempdir]

# ngspice files, binary and ascii from one run
set spice ok
if {[catch {
    set log [file join $dir sine.log]
    set here [pwd]
    cd $dir
    try {
        exec ngspice -b [file join $tests cases sine.sp] >& $log
    } finally {
        cd $here
    }
    foreach name {sine_bin.raw sine_asc.raw} {
        if {![file isfile [file join $dir $name]]} {
            error "ngspice wrote no $name"
        }
    }
} message]} {
    set spice "ngspice run failed: $message"
}

test raw-1.1 {ngspice deck ran} -body {
    set spice
} -result ok

foreach {case file} {binary sine_bin.raw ascii sine_asc.raw} {
    test raw-1.2-$case "ngspice $case file reads as a 100 MHz, 0.5 V sine" -body {
        set data [raw::load [file join $dir $file]]
        set t [raw::vector $data time]
        set v [raw::vector $data v(a)]
        gen::all \
            [gen::near [wave::frequency $t $v 10e-9 60e-9] 100e6 100e3] \
            [gen::near [wave::amplitude $t $v 10e-9 60e-9] 0.5 1e-3] \
            [expr {[dict get $data plot] eq "Transient Analysis" ? "ok" : [dict get $data plot]}]
    } -result ok

    test raw-1.3-$case "ngspice $case file carries the source current" -body {
        set data [raw::load [file join $dir $file]]
        set v [raw::vector $data v(a)]
        set i [raw::vector $data i(vsrc)]
        set worst 0.0
        foreach a $v b $i {
            set worst [expr {max($worst, abs($b + $a / 1e3))}]
        }
        gen::all [gen::near $worst 0.0 1e-9] [gen::near [llength $i] [llength $v] 0] \
            [gen::near [expr {[pick::max $i] > 4e-4}] 1 0]
    } -result ok
}

test raw-1.4 {binary and ascii files agree} -body {
    set a [raw::load [file join $dir sine_bin.raw]]
    set b [raw::load [file join $dir sine_asc.raw]]
    set worst 0.0
    foreach x [raw::vector $a v(a)] y [raw::vector $b v(a)] {
        set worst [expr {max($worst, abs($x - $y))}]
    }
    gen::near $worst 0.0 1e-12
} -result ok

test raw-1.5 {upper-case names and the bare node name resolve} -body {
    set data [raw::load [file join $dir sine_bin.raw]]
    expr {[raw::vector $data V(A)] eq [raw::vector $data a] && [raw::vector $data I(VSRC)] eq [raw::vector $data vsrc#branch]}
} -result 1

# truncation and damage

foreach {case file cut} {binary sine_bin.raw 100 ascii sine_asc.raw 300} {
    test raw-2.1-$case "truncated ngspice $case file fails" -body {
        set data [gen::bytes [file join $dir $file]]
        set short [gen::store [file join $dir short_$file] [string range $data 0 end-$cut]]
        raw::load $short
    } -returnCodes error -match glob -result {*truncated*}
}

test raw-2.2 {missing vector fails} -body {
    raw::vector [raw::load [file join $dir sine_bin.raw]] v(b)
} -returnCodes error -match glob -result {*no vector v(b)}

test raw-2.3 {garbled ascii number fails} -body {
    set data [gen::bytes [file join $dir sine_asc.raw]]
    set at [string first "\n 5\t" $data]
    set at [string first "\n\t" $data $at]
    set bad [string replace $data [expr {$at + 2}] [expr {$at + 4}] 1x3]
    raw::load [gen::store [file join $dir garbled.raw] $bad]
} -returnCodes error -match glob -result {*unparsable value*}

test raw-2.4 {binary not-a-number fails} -body {
    set data [gen::bytes [file join $dir sine_bin.raw]]
    set at [expr {[string first "Binary:\n" $data] + 8 + 8 * 3 * 4 + 8}]
    set bad [string replace $data $at [expr {$at + 7}] [binary format q NaN]]
    raw::load [gen::store [file join $dir nan.raw] $bad]
} -returnCodes error -match glob -result {*not a finite number*}

test raw-2.5 {missing file fails} -body {
    raw::load [file join $dir absent.raw]
} -returnCodes error -match glob -result {missing file*}

test raw-2.6 {header without No. Points fails} -body {
    set data [gen::bytes [file join $dir sine_bin.raw]]
    regsub {No\. Points: \d+\n} $data {} bad
    raw::load [gen::store [file join $dir header.raw] $bad]
} -returnCodes error -match glob -result {*no No. Points field}

test raw-2.7 {ascii file with a missing point index fails} -body {
    set data [gen::bytes [file join $dir sine_asc.raw]]
    regsub "\n 7\t" $data "\n 8\t" bad
    raw::load [gen::store [file join $dir index.raw] $bad]
} -returnCodes error -match glob -result {*point index "8" where 7 was expected}

# generated files: complex data, several plots, branch names

foreach format {binary ascii} {
    test raw-3.1-$format "complex $format data keep real and imaginary parts" -body {
        set path [gen::raw [file join $dir complex_$format.raw] {AC Analysis} {frequency v(x)} \
            {{{1e6 2e6 3e6} {0 0 0}} {{1.5 -2.0 0.25} {0.5 3.0 -7.0}}} $format 1]
        set data [raw::load $path]
        list [raw::vector $data frequency] [raw::vector $data v(x)] [raw::imag $data v(x)]
    } -result {{1000000.0 2000000.0 3000000.0} {1.5 -2.0 0.25} {0.5 3.0 -7.0}}

    test raw-3.2-$format "second plot of a $format file is found by name" -body {
        set first [gen::raw [file join $dir one.raw] {Transient Analysis} {time v(a)} {{0 1 2} {5 6 7}} $format]
        set second [gen::raw [file join $dir two.raw] {AC Analysis} {frequency v(a)} \
            {{{10 20} {0 0}} {{1 2} {3 4}}} $format 1]
        set both [gen::store [file join $dir both_$format.raw] "[gen::bytes $first][gen::bytes $second]"]
        set a [raw::load $both]
        set b [raw::load $both {AC Analysis}]
        list [raw::vector $a v(a)] [raw::vector $b v(a)] [raw::imag $b v(a)]
    } -result {{5.0 6.0 7.0} {1.0 2.0} {3.0 4.0}}

    test raw-3.3-$format "truncated complex $format file fails" -body {
        set data [gen::bytes [file join $dir complex_$format.raw]]
        raw::load [gen::store [file join $dir complex_short.raw] [string range $data 0 end-20]]
    } -returnCodes error -match glob -result {*truncated*}
}

test raw-3.4 {branch current is reachable as i(name)} -body {
    set path [gen::raw [file join $dir branch.raw] {Transient Analysis} {time vdd#branch} {{0 1} {-1e-3 -2e-3}}]
    raw::vector [raw::load $path] i(VDD)
} -result {-0.001 -0.002}

test raw-3.5 {unknown plot name fails} -body {
    raw::load [file join $dir sine_bin.raw] {AC Analysis}
} -returnCodes error -match glob -result {*no plot matching*}

test raw-3.6 {imaginary part of a real plot fails} -body {
    raw::imag [raw::load [file join $dir sine_bin.raw]] v(a)
} -returnCodes error -match glob -result {*not complex}

file delete -force $dir
cleanupTests
