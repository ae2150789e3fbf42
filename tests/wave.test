package require tcltest
namespace import ::tcltest::*

set tests [file dirname [file normalize [info script]]]
source [file join $tests cases gen.tcl]
source [file join [file dirname $tests] meas wave.tcl]

set f 2.437e9
set t [gen::grid 0.0 40e-9 2e-12 1]
set sine [gen::wave $t $f 0.5]
set p [gen::offset $sine 1.8]
set n [gen::offset $sine 1.8 -1.0]
set d [wave::diff $p $n]

# clean differential sine

test osc-1.1 {frequency of a differential sine within 0.1%} -body {
    gen::near [wave::frequency $t $d 30e-9 40e-9] $f [expr {1e-3 * $f}]
} -result ok

test osc-1.2 {frequency holds with an offset between the sides} -body {
    set shifted [gen::offset $sine 1.5 -1.0]
    gen::near [wave::frequency $t [wave::diff $p $shifted] 30e-9 40e-9] $f [expr {1e-3 * $f}]
} -result ok

test osc-1.3 {amplitude of each side} -body {
    gen::all [gen::near [wave::amplitude $t $p 30e-9 40e-9] 0.5 5e-4] \
        [gen::near [wave::amplitude $t $n 30e-9 40e-9] 0.5 5e-4]
} -result ok

test osc-1.4 {phase between the sides is 180 degrees} -body {
    gen::near [wave::phase $t $p $n 30e-9 40e-9] 180.0 0.5
} -result ok

test osc-1.5 {phase of a quarter-period lag} -body {
    set lagging [gen::offset [gen::wave $t $f 0.5 [expr {-acos(-1) / 2}]] 1.8]
    gen::near [wave::phase $t $p $lagging 30e-9 40e-9] 90.0 0.5
} -result ok

test osc-1.6 {injected 2nd and 3rd harmonics read within 0.5 dB} -body {
    set distorted [gen::wave $t $f 0.5 0.0 {2 0.0316228 0.7 3 0.0562341 1.9}]
    set a [gen::offset $distorted 1.8]
    set b [gen::offset $distorted 1.8 -1.0]
    lassign [wave::harmonics $t [wave::diff $a $b] 30e-9 40e-9 {2 3}] h2 h3
    gen::all [gen::near $h2 -30.0 0.5] [gen::near $h3 -25.0 0.5] \
        [gen::near [wave::frequency $t [wave::diff $a $b] 30e-9 40e-9] $f [expr {1e-3 * $f}]]
} -result ok

test osc-1.7 {clean pair passes the settled gate} -body {
    set gate [wave::settled $t $p $n]
    gen::all [gen::near [dict get $gate phase] 180.0 0.5] \
        [gen::near [dict get $gate amplitude_p] 0.5 5e-4] \
        [gen::near [dict get $gate differential] 1.0 1e-3] \
        [gen::near [dict get $gate middle] 30e-9 1e-15]
} -result ok

# settled gate refusals

test osc-2.1 {dead core ringing on band-limited noise fails on amplitude} -body {
    set ring [gen::noise $t 2.3e9 2.6e9 31 0.004]
    wave::settled $t [gen::offset $ring 1.8] [gen::offset $ring 1.8 -1.0]
} -returnCodes error -match glob -result {not settled: p amplitude * not above 0.1 V}

test osc-2.2 {large band-limited noise is refused as well} -body {
    set ring [gen::noise $t 2.3e9 2.6e9 31 0.5]
    wave::settled $t [gen::offset $ring 1.8] [gen::offset $ring 1.8 -1.0]
} -returnCodes error -match glob -result {not settled: *}

test osc-2.3 {decaying sine fails on window agreement} -body {
    set decay [gen::product [lmap x $t {expr {exp(-$x / 50e-9)}}] [gen::wave $t $f 1.0]]
    wave::settled $t [gen::offset $decay 1.8] [gen::offset $decay 1.8 -1.0]
} -returnCodes error -match glob -result {not settled: windows differ by *%*}

test osc-2.4 {in-phase pair fails on phase} -body {
    wave::settled $t $p [gen::offset $sine 1.8 1.001]
} -returnCodes error -match glob -result {not settled: phase * deg, not 180 +- 15}

test osc-2.5 {record shorter than two windows fails} -body {
    lassign [wave::slice $t $p 0 15e-9] ts ps
    lassign [wave::slice $t $n 0 15e-9] ts ns
    wave::settled $ts $ps $ns
} -returnCodes error -match glob -result {not settled: record shorter*}

test osc-2.6 {flat pair fails on amplitude} -body {
    wave::settled $t [lrepeat [llength $t] 1.8] [lrepeat [llength $t] 1.8]
} -returnCodes error -match glob -result {not settled: p amplitude 0 V*}

# start-up and means

test osc-3.1 {start-up of a growing then settling sine within one period} -body {
    set envelope [gen::logistic $t 15e-9 2e-9]
    set grow [gen::product $envelope $sine]
    set final [wave::envelope $t $grow 30e-9 40e-9]
    set amplitude [expr {[tcl::mathop::+ {*}[lmap c $final {lindex $c 1}]] / [llength $final]}]
    set growth [wave::envelope $t $grow 2e-9 40e-9 0.0 [expr {0.1 * $amplitude}]]
    # 90% of a logistic is reached ln(9) widths after its middle
    gen::near [wave::reach $growth [expr {0.9 * $amplitude}]] [expr {15e-9 + 2e-9 * log(9)}] [expr {1.0 / $f}]
} -result ok

test osc-3.2 {start-up that never holds 90% fails} -body {
    wave::reach {{1 1.0} {2 0.5}} 0.9
} -returnCodes error -match glob -result {*below target at the end*}

test osc-3.3 {mean over whole periods of a rippled current} -body {
    set ripple [lmap x $t {expr {-(8e-3 + 4e-3 * sin(4.0 * acos(-1) * $f * $x + 1.0))}}]
    lassign [wave::whole $t $d 30e-9 40e-9] ta tb periods
    set whole [wave::mean $t $ripple $ta $tb]
    set window [wave::mean $t $ripple 30e-9 40e-9]
    # the plain window mean must be visibly off, or the case proves nothing
    gen::all [gen::near $whole -8e-3 2e-6] [gen::near [expr {abs($window + 8e-3) > 1e-5}] 1 0] \
        [gen::near $periods 23 0]
} -result ok

test osc-3.4 {trapezoidal mean of a ramp on uneven steps is exact} -body {
    set ramp [lmap x $t {expr {3.0 * $x / 40e-9}}]
    gen::near [wave::mean $t $ramp 1.234e-9 37.5e-9] [expr {1.5 * (1.234 + 37.5) / 40}] 1e-12
} -result ok

test osc-3.5 {rise time of a ramp} -body {
    gen::near [wave::rise {0 1e-9 2e-9} {0 0 1.8} 0.9] 1.5e-9 1e-18
} -result ok

test osc-3.6 {fewer than two periods fails} -body {
    wave::frequency $t $d 30e-9 30.5e-9
} -returnCodes error -match glob -result {fewer than two whole periods}

# gate ramp and device peaks

# 1.2 (1 - exp(-(t - 2 ns) / 3 ns)) reaches 90% of its end value 3 ln 10 ns after 2 ns
test osc-4.1 {gate ramp of an exponential rise} -body {
    set gate [lmap x $t {expr {$x < 2e-9 ? 0.0 : 1.2 * (1.0 - exp(-($x - 2e-9) / 3e-9))}}]
    gen::near [wave::ramp $t $gate 1e-9 30e-9 40e-9] [expr {2e-9 + 3e-9 * log(10)}] 2e-12
} -result ok

test osc-4.2 {gate that never reaches 90% after the start fails} -body {
    set gate [lmap x $t {expr {$x < 20e-9 ? 1.0 : 0.5}}]
    wave::ramp $t $gate 25e-9 30e-9 40e-9
} -returnCodes error -match glob -result {gate never reaches*}

# the sides swing 0.5 V about 1.8 V, the gate 0.2 V about 1.0 V in antiphase, so the
# drain-gate peak is 0.8 + 0.7 V; a spike near 2 ns, before the window, must not count
test osc-4.3 {largest drain-gate voltage from the window start} -body {
    set gate [lmap x $t w $sine {expr {1.0 - 0.4 * $w}}]
    set spiked [lreplace $p 1000 1000 4.0]
    gen::all [gen::near [wave::largest $t $spiked $gate 10e-9] 1.5 1e-3] \
        [gen::near [expr {[wave::largest $t $spiked $gate 0.0] > 1.9}] 1 0]
} -result ok

test osc-4.4 {largest difference with nothing after the start fails} -body {
    wave::largest $t $p $n 41e-9
} -returnCodes error -match glob -result {no samples after*}

cleanupTests
