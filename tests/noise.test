package require tcltest
namespace import ::tcltest::*

set tests [file dirname [file normalize [info script]]]
source [file join $tests cases gen.tcl]
source [file join $tests cases gen_core_noise.tcl]
source [file join [file dirname $tests] meas noise_analysis.tcl]

# leeson, worked by hand:
#   2 F k T / Ps = 2 * 2 * 1.380649e-23 * 300 / 1e-3 = 1.6567788e-17
#   1 MHz:  (2.44e9 / (2 * 10 * 1e6))^2 = 122^2 = 14884, flicker 1 + 0.1 = 1.1
#           1.6567788e-17 * 14885 * 1.1 = 2.71272e-13, 10 log10 = -125.666
#   10 kHz: 12200^2 = 1.4884e8, flicker 1 + 10 = 11
#           1.6567788e-17 * 1.4884e8 * 11 = 2.71253e-8, 10 log10 = -75.666

test leeson-1.1 {leeson at 1 MHz against the hand value} -body {
    gen::near [noise::leeson 1e6 2.44e9 10 1e-3 2 1e5 300.0] -125.666 0.01
} -result ok

test leeson-1.2 {leeson at 10 kHz against the hand value} -body {
    gen::near [noise::leeson 1e4 2.44e9 10 1e-3 2 1e5 300.0] -75.666 0.01
} -result ok

# only the temperature moves: 10 log10(358.15 / 300) = 0.76944
test leeson-1.3 {leeson at 85 C against 300 K} -body {
    gen::near [expr {[noise::leeson 1e4 2.44e9 10 1e-3 2 1e5 358.15]
        - [noise::leeson 1e4 2.44e9 10 1e-3 2 1e5 300.0]}] 0.76944 1e-4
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
    noise::spectrum $freqs $onoise [lindex [lsearch -inline -real -sorted -bisect $freqs 2.44e9] 0] 1.61444e-3 300.0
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

# carrier band: 4 k 300 K 1.61444 mS = 2.67477e-23 A^2/Hz is 2 sqrt of that at the output,
# so the thermal factor is 2 at 300 K and 1 + 300 / 358.15 = 1.83764 at 85 C; the points
# outside 10% of 2.44 GHz sit 100 times higher and must not count
proc band {carrier {outside 100.0}} {
    set freqs {2.0e9 2.2e9 2.3e9 2.44e9 2.6e9 2.7e9 3.0e9}
    set onoise [lmap f $freqs {
        expr {2.0 * sqrt($carrier * ($f > 2.196e9 && $f < 2.684e9 ? 1.0 : $outside))}
    }]
    list $freqs $onoise
}

test noise-3.1 {carrier-band density and thermal factor read back} -body {
    set band [noise::band {*}[band 2.67477e-23] 2.44e9 1.61444e-3 300.0]
    gen::all [gen::near [dict get $band carrier] 2.67477e-23 1e-28] [gen::near [dict get $band thermal] 2.0 1e-5]
} -result ok

test noise-3.2 {the thermal factor follows the temperature} -body {
    gen::near [dict get [noise::band {*}[band 2.67477e-23] 2.44e9 1.61444e-3 358.15] thermal] 1.83764 1e-5
} -result ok

test noise-3.3 {the spectrum takes its carrier band from the same procedure} -body {
    lassign [density] freqs onoise
    set f0 [lindex [lsearch -inline -real -sorted -bisect $freqs 2.44e9] 0]
    set band [noise::band $freqs $onoise $f0 1.61444e-3 300.0]
    set spectrum [noise::spectrum $freqs $onoise $f0 1.61444e-3 300.0]
    list [expr {[dict get $band carrier] == [dict get $spectrum carrier]}] \
        [expr {[dict get $band thermal] == [dict get $spectrum thermal]}]
} -result {1 1}

test noise-3.4 {a carrier band without points fails} -body {
    noise::band {1e9 3e9} {1e-11 1e-11} 2.44e9 1.61444e-3 300.0
} -returnCodes error -result {no noise point within 10% of 2.44e+09 Hz}

test noise-3.5 {vectors of different length fail} -body {
    noise::band {2.4e9 2.5e9} {1e-11} 2.44e9 1.61444e-3 300.0
} -returnCodes error -result {noise spectrum is empty or its vectors differ in length}

test noise-3.6 {a zero carrier-band density fails} -body {
    noise::band {*}[band 0.0] 2.44e9 1.61444e-3 300.0
} -returnCodes error -match glob -result {carrier-band noise density 0.0 is not a positive number}

# The bench at 27 C and at 85 C on the same files. The carrier band of the spectra in
# gen::noisefiles is a (1 + 100 kHz / f) at 2.239 and 2.512 GHz, 1.0000425 a, so against
# 4 k gll = 8.91591e-26 A^2/Hz/K it reads as 299.478 K with ccnf and 898.433 K held. Each
# estimate goes as F T = T + that, so it moves by 10 log10((358.15 + 299.478) / (300.15 +
# 299.478)) = 0.40098 dB with ccnf and 10 log10((358.15 + 898.433) / (300.15 + 898.433)) =
# 0.20523 dB held; the corner and the white floor stay. The figures are printed to three
# decimals.
proc noise_at {dir temperature} {
    set saved [expr {[info exists ::env(SIGNOFF_TEMP)] ? $::env(SIGNOFF_TEMP) : {}}]
    set ::env(SIGNOFF_DIR) $dir
    set ::env(SIGNOFF_TEMP) $temperature
    set status [catch {exec tclsh [file join $gen::root meas noise.tcl] 2>@1} out]
    if {$saved eq ""} {
        unset ::env(SIGNOFF_TEMP)
    } else {
        set ::env(SIGNOFF_TEMP) $saved
    }
    if {$status} {
        error "noise.tcl at $temperature C: $out"
    }
    gen::figures $out
}

test noise-4.1 {the corner's temperature reaches the noise figures} -body {
    set dir [gen::tempdir]
    gen::noisefiles $dir
    set room [noise_at $dir 27]
    set hot [noise_at $dir 85]
    file delete -force $dir
    set misses {}
    foreach {name moved} {pn_1mhz_dbchz 0.40098 pn_10khz_dbchz 0.40098 pn_1mhz_nofloor_dbchz 0.40098
            pn_1mhz_held_dbchz 0.20523 pn_10khz_held_dbchz 0.20523 pn_1mhz_nofloor_held_dbchz 0.20523
            flicker_corner_khz 0 white_floor_db 0 ccnf_noise_db 0} {
        lappend misses [gen::near [expr {[dict get $hot $name] - [dict get $room $name]}] $moved 1.5e-3]
    }
    gen::all {*}$misses
} -result ok

test noise-4.2 {the noise bench without the corner's temperature fails} -body {
    set dir [gen::tempdir]
    gen::noisefiles $dir
    set status [catch {noise_at $dir {}} message]
    file delete -force $dir
    list $status [string match "*SIGNOFF_TEMP is not set*" $message]
} -result {1 1}

cleanupTests
