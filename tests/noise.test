package require tcltest
namespace import ::tcltest::*

set tests [file dirname [file normalize [info script]]]
source [file join $tests cases gen.tcl]
source [file join [file dirname $tests] meas noise_analysis.tcl]

# leeson, worked by hand:
#   2 F k T / Ps = 2 * 2 * 1.380649e-23 * 300 / 1e-3 = 1.6567788e-17
#   1 MHz:  (2.44e9 / (2 * 10 * 1e6))^2 = 122^2 = 14884, flicker 1 + 0.1 = 1.1
#           1.6567788e-17 * 14885 * 1.1 = 2.71272e-13, 10 log10 = -125.666
#   10 kHz: 12200^2 = 1.4884e8, flicker 1 + 10 = 11
#           1.6567788e-17 * 1.4884e8 * 11 = 2.71253e-8, 10 log10 = -75.666

test leeson-1.1 {leeson at 1 MHz against the hand value} -body {
    gen::near [noise::leeson 1e6 2.44e9 10 1e-3 2 1e5] -125.666 0.01
} -result ok

test leeson-1.2 {leeson at 10 kHz against the hand value} -body {
    gen::near [noise::leeson 1e4 2.44e9 10 1e-3 2 1e5] -75.666 0.01
} -result ok

# 2 pi 2.44 GHz 4 nH = 61.324 ohm, so gll = 6.132 / (6.132^2 + 61.324^2) = 1.61444 mS
# and ql = 1 / (61.324 ohm 1.61444 mS) = 10.1006
test noise-1.3 {coil loss and q at 2.44 GHz} -body {
    set tank [noise::tank 2.44e9]
    gen::all [gen::near [dict get $tank gll] 1.61444e-3 1e-8] [gen::near [dict get $tank ql] 10.1006 1e-3]
} -result ok

# a power law is exact under log-log interpolation
test noise-1.4 {density between sweep points and outside the sweep} -body {
    set freqs {1e3 1e4 1e5}
    set values {1e-18 1e-19 1e-20}
    list [gen::near [noise::at $freqs $values 3e3] [expr {1e-18 / 3.0}] 1e-24] \
        [catch {noise::at $freqs $values 2e5}]
} -result {ok 1}

test noise-1.1 {noise ratio in dB of power, both orders} -body {
    gen::all [gen::near [noise::ratio 8e-21 2e-21] 6.0206 1e-4] \
        [gen::near [noise::ratio 2e-21 8e-21] -6.0206 1e-4]
} -result ok

test noise-1.2 {noise ratio of a non-positive density fails} -body {
    list [catch {noise::ratio 8e-21 0} a] [catch {noise::ratio -1e-21 2e-21} b] [catch {noise::ratio 8e-21 nan} c]
} -result {1 1 1}

# flicker fit: a f^-0.85 + 0.5 c below 100 MHz and c above, on a dec 20 grid from 1 kHz,
# with a = c (300 kHz)^0.85, so that the power law meets the carrier-band density c at 300 kHz
proc density {args} {
    set options [dict merge {corner 3e5 exponent 0.85 floor 0.5 plateau 0 peak 0 perdecade 20} $args]
    dict with options {}
    set carrier 1e-22
    set amplitude [expr {$carrier * $corner ** $exponent}]
    set freqs {}
    set onoise {}
    for {set k 0} {1} {incr k} {
        set f [expr {1e3 * 10 ** ($k / double($perdecade))}]
        if {$f > 1.0001e10} {
            break
        }
        set s [expr {$f < 1e8 ? $amplitude * $f ** -$exponent + $floor * $carrier : $carrier}]
        if {$f > 1.000001e6 && $f <= 40.00001e6} {
            set s [expr {$s + $plateau * $carrier + $peak * $carrier * exp(-(log10($f / 1e7) / 0.1) ** 2)}]
        }
        lappend freqs $f
        lappend onoise [expr {2.0 * sqrt($s)}]
    }
    list $freqs $onoise
}

# the carrier sits on the grid point at or below 2.44 GHz
proc fitted {args} {
    lassign [density {*}$args] freqs onoise
    noise::spectrum $freqs $onoise [lindex [lsearch -inline -real -sorted -bisect $freqs 2.44e9] 0] 1.61444e-3
}

set base [fitted]

test noise-2.1 {flicker corner and white floor of a known density} -body {
    gen::all [gen::near [dict get $base corner] 3e5 1.5e4] [gen::near [dict get $base exponent] 0.85 0.01] \
        [gen::near [expr {[dict get $base factor] / [dict get $base thermal]}] 1.5 0.01]
} -result ok

foreach {case extra} {plateau {plateau 2} peak {peak 5}} {
    test noise-2.2-$case "a $case between 1 and 40 MHz leaves the corner and raises the factor" -body {
        set fit [fitted {*}$extra]
        list [gen::near [dict get $fit corner] [dict get $base corner] 0.01] \
            [expr {[dict get $fit factor] > 1.2 * [dict get $base factor]}]
    } -result {ok 1}
}

test noise-2.3 {a white density has no flicker corner} -body {
    list [catch {fitted corner 0} message] [string match "*no 1/f part*" $message]
} -result {1 1}

test noise-2.4 {a sweep with too few points below 1 MHz fails} -body {
    list [catch {fitted perdecade 2} message] [string match "*too few to fit*" $message]
} -result {1 1}

cleanupTests
