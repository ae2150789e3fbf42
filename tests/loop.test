package require tcltest
namespace import ::tcltest::*

set tests [file dirname [file normalize [info script]]]
source [file join $tests cases gen.tcl]
source [file join $tests cases gen_loop_hold.tcl]
source [file join [file dirname $tests] meas loop_analysis.tcl]

# loop gain on a synthetic sweep

proc twopole {t0 p1 p2 fmax} {
    set freqs {}
    set free {{} {}}
    set held {{} {}}
    for {set k 0} {1e3 * 10 ** ($k / 20.0) <= $fmax * 1.0001} {incr k} {
        set f [expr {1e3 * 10 ** ($k / 20.0)}]
        lappend freqs $f
        set loop [gen::Cdiv [list $t0 0.0] [gen::Cmul [list 1.0 [expr {$f / $p1}]] [list 1.0 [expr {$f / $p2}]]]]
        lassign [gen::Cdiv {1.0 0.0} [list [expr {1.0 + [lindex $loop 0]}] [lindex $loop 1]]] re im
        lset free 0 end+1 $re
        lset free 1 end+1 $im
        lset held 0 end+1 1.0
        lset held 1 end+1 0.0
    }
    list $freqs $free $held
}

# T0 = 100 with poles at 100 MHz / sqrt(4999) and 100 MHz puts |T| = 1 at 100 MHz,
# where the phase is -atan(70.7036) - 45 = -89.190 - 45 deg, so the margin is 45.81 deg
test loop-1.1 {two-pole loop margin within 1 degree} -body {
    set result [loop::analyse {*}[twopole 100.0 [expr {1e8 / sqrt(4999)}] 1e8 1e10]]
    gen::all [gen::near [dict get $result margin] 45.81 1.0] \
        [gen::near [dict get $result crossover] 1e8 1e6] [gen::near [dict get $result dc] 40.0 0.01]
} -result ok

# the same loop with its sign turned: T starts at +180 deg and falls, a positive feedback
test loop-1.4 {loop of the wrong sign reads a negative margin} -body {
    set result [loop::analyse {*}[twopole -100.0 [expr {1e8 / sqrt(4999)}] 1e8 1e10]]
    gen::near [dict get $result margin] -134.19 1.0
} -result ok

test loop-1.2 {loop gain below 1 at the lowest frequency fails} -body {
    loop::analyse {*}[twopole 0.5 1e6 1e8 1e10]
} -returnCodes error -match glob -result {*below 1}

test loop-1.3 {loop gain that never falls through 1 fails} -body {
    loop::analyse {*}[twopole 100.0 1e6 1e8 1e7]
} -returnCodes error -match glob -result {*never falls through 1*}

# held loop gain through the hold network over the free one, picked at 10 kHz

proc holdgain {freqs responses} {
    loop::hold_gain $freqs [dict get $responses free] [dict get $responses ideal] [dict get $responses hold]
}

proc reversed {responses} {
    dict map {mode parts} $responses {lmap part $parts {lreverse $part}}
}

test loop-2.1 {hold gain at 10 kHz against the known ratio} -body {
    set freqs [gen::sweep 1e3 1e10]
    gen::near [holdgain $freqs [gen::holdresponses $freqs 100.0 1e6 1e8 0.004]] 0.4 1e-9
} -result ok

test loop-2.2 {hold gain picks 10 kHz in both orders of the sweep} -body {
    set freqs [gen::sweep 1e3 1e10]
    set responses [gen::holdresponses $freqs 100.0 1e6 1e8 0.004]
    gen::all [gen::near [holdgain $freqs $responses] 0.4 1e-9] \
        [gen::near [holdgain [lreverse $freqs] [reversed $responses]] 0.4 1e-9]
} -result ok

# 1.3 kHz at 20 points a decade comes no nearer to 10 kHz than 10.3 kHz
test loop-2.3 {hold gain without a point near 10 kHz fails} -body {
    set freqs [gen::sweep 1.3e3 1e10]
    holdgain $freqs [gen::holdresponses $freqs 100.0 1e6 1e8 0.004]
} -returnCodes error -result {no sweep point within 2% of 10000 Hz}

test loop-2.4 {hold gain with a hold response cut short fails} -body {
    set freqs [gen::sweep 1e3 1e10]
    set responses [gen::holdresponses $freqs 100.0 1e6 1e8 0.004]
    dict set responses hold [lmap part [dict get $responses hold] {lrange $part 0 end-1}]
    holdgain $freqs $responses
} -returnCodes error -result {hold response has 140 points for 141 frequencies}

test loop-2.5 {hold gain with a garbled value fails} -body {
    set freqs [gen::sweep 1e3 1e10]
    set responses [gen::holdresponses $freqs 100.0 1e6 1e8 0.004]
    dict set responses hold [list [lreplace [lindex [dict get $responses hold] 0] 20 20 nan] \
        [lindex [dict get $responses hold] 1]]
    holdgain $freqs $responses
} -returnCodes error -result {"nan" in the loop responses is not a number}

test loop-2.6 {hold gain with the imaginary part missing fails} -body {
    set freqs [gen::sweep 1e3 1e10]
    set responses [gen::holdresponses $freqs 100.0 1e6 1e8 0.004]
    dict set responses hold [lrange [dict get $responses hold] 0 0]
    holdgain $freqs $responses
} -returnCodes error -result {hold response is not a real and an imaginary part}

# the largest held loop gain from 1 kHz to 1 MHz; the generated ratio is 100 share f / 10 kHz %,
# so 40% at 1 MHz for a share of 0.004

proc holdmax {freqs responses args} {
    loop::hold_gain_max $freqs [dict get $responses free] [dict get $responses ideal] \
        [dict get $responses hold] {*}$args
}

test loop-2.7 {largest hold gain from 1 kHz to 1 MHz against the known ratio} -body {
    set freqs [gen::sweep 1e3 1e10]
    gen::near [holdmax $freqs [gen::holdresponses $freqs 100.0 1e6 1e8 0.004]] 40.0 1e-9
} -result ok

test loop-2.8 {largest hold gain over a narrower band reads its top} -body {
    set freqs [gen::sweep 1e3 1e10]
    gen::near [holdmax $freqs [gen::holdresponses $freqs 100.0 1e6 1e8 0.004] 1e3 1e5] 4.0 1e-9
} -result ok

test loop-2.9 {largest hold gain on a sweep that starts above 1 kHz fails} -body {
    set freqs [gen::sweep 2e3 2e9]
    holdmax $freqs [gen::holdresponses $freqs 100.0 1e6 1e8 0.004]
} -returnCodes error -result {the sweep from 2000 to 2e+09 Hz does not reach 1000 to 1e+06 Hz}

# the bench with its four files

test loop-3.1 {loop prints the hold gain beside its own figures} -body {
    set dir [gen::tempdir]
    gen::loophold $dir 100.0 [expr {1e8 / sqrt(4999)}] 1e8 0.004
    set run [gen::bench loop $dir]
    file delete -force $dir
    gen::all [gen::near [dict get $run status] 0 0] [gen::figure $run hold_gain_pct 0.4 1e-6] \
        [gen::figure $run hold_gain_max_pct 40.0 1e-6] [gen::figure $run pm_deg 45.81 1.0] [gen::figure $run crossover_mhz 100.0 1.0] \
        [gen::figure $run t_dc_db 40.0 0.01]
} -result ok

test loop-3.2 {loop with a truncated hold file fails} -body {
    set dir [gen::tempdir]
    gen::loophold $dir 100.0 [expr {1e8 / sqrt(4999)}] 1e8 0.004
    set path [file join $dir loop_hold.raw]
    set data [gen::bytes $path]
    gen::store $path [string range $data 0 [expr {[string length $data] / 2}]]
    set run [gen::bench loop $dir]
    file delete -force $dir
    list [dict get $run status] [dict exists $run figures hold_gain_pct] \
        [string match "loop: *loop_hold.raw*" [dict get $run err]]
} -result {1 0 1}

test loop-3.3 {loop with a hold file of another sweep fails} -body {
    set dir [gen::tempdir]
    gen::loophold $dir 100.0 [expr {1e8 / sqrt(4999)}] 1e8 0.004
    set other [gen::tempdir]
    gen::loophold $other 100.0 [expr {1e8 / sqrt(4999)}] 1e8 0.004 1e3 1e9
    file rename -force [file join $other loop_hold.raw] [file join $dir loop_hold.raw]
    set run [gen::bench loop $dir]
    file delete -force $dir $other
    list [dict get $run status] [dict get $run err]
} -result {1 {loop: loop_free.raw and loop_hold.raw have different sweeps}}

test loop-3.4 {loop without the hold file fails} -body {
    set dir [gen::tempdir]
    gen::loophold $dir 100.0 [expr {1e8 / sqrt(4999)}] 1e8 0.004
    file delete [file join $dir loop_hold.raw]
    set run [gen::bench loop $dir]
    file delete -force $dir
    list [dict get $run status] [dict exists $run figures hold_gain_pct] \
        [string match "loop: *loop_hold.raw*" [dict get $run err]]
} -result {1 0 1}

cleanupTests
