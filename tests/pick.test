package require tcltest
namespace import ::tcltest::*

set tests [file dirname [file normalize [info script]]]
source [file join $tests cases gen.tcl]
source [file join [file dirname $tests] meas lib.tcl]

# worst-case picks, each with the values in both orders

test pick-1.1 {min in both orders} -body {
    list [pick::min {2.5 -1.25 7}] [pick::min {7 -1.25 2.5}]
} -result {-1.25 -1.25}

test pick-1.2 {max in both orders} -body {
    list [pick::max {2.5 -1.25 7}] [pick::max {7 -1.25 2.5}]
} -result {7 7}

test pick-1.3 {lowest named value in both orders} -body {
    list [pick::lowest {ss_cold 3.1 ff_hot 2.2 tt 2.7}] [pick::lowest {ff_hot 2.2 tt 2.7 ss_cold 3.1}]
} -result {{ff_hot 2.2} {ff_hot 2.2}}

test pick-1.4 {highest named value in both orders} -body {
    list [pick::highest {ss_cold 3.1 ff_hot 2.2 tt 2.7}] [pick::highest {ff_hot 2.2 tt 2.7 ss_cold 3.1}]
} -result {{ss_cold 3.1} {ss_cold 3.1}}

test pick-1.5 {empty pick fails} -body {
    pick::min {}
} -returnCodes error -result {nothing to pick from}

test band-1.1 {bottom and top with the ends in either order} -body {
    list [band::bottom {2.62 2.45} {2.30 2.47}] [band::bottom {2.47 2.30} {2.45 2.62}] \
        [band::top {2.62 2.45} {2.30 2.47}] [band::top {2.47 2.30} {2.45 2.62}]
} -result {2.30 2.30 2.62 2.62}

test band-1.2 {overlap with the ends and the bands in either order} -body {
    lmap pair {{{2.45 2.62} {2.30 2.47}} {{2.62 2.45} {2.47 2.30}} {{2.47 2.30} {2.62 2.45}}} {
        format %.4f [band::overlap {*}$pair]
    }
} -result {0.0200 0.0200 0.0200}

test band-1.3 {bands apart give a negative overlap} -body {
    list [format %.4f [band::overlap {2.40 2.60} {2.20 2.35}]] [format %.4f [band::overlap {2.35 2.20} {2.60 2.40}]]
} -result {-0.0500 -0.0500}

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

# ccnf site figures

test ccnf-1.1 {site suppression from held and free slopes} -body {
    set site [ccnf::site {slope 1e6 resolution 1e4} {slope -1e5 resolution 8e3}]
    gen::all [gen::near [dict get $site suppression] 20.0 1e-9] [gen::near [dict get $site bound] 0 0] \
        [gen::near [dict get $site resolution] 1e4 0]
} -result ok

test ccnf-1.2 {free slope under the resolution is floored and flagged} -body {
    set site [ccnf::site {slope 1e6 resolution 1e4} {slope 2e3 resolution 1e4}]
    gen::all [gen::near [dict get $site suppression] 40.0 1e-9] [gen::near [dict get $site bound] 1 0]
} -result ok

test ccnf-1.3 {held slope under 8 x resolution fails} -body {
    ccnf::site {slope 7e4 resolution 1e4} {slope 1e3 resolution 1e4}
} -returnCodes error -match glob -result {held shift below 8 x resolution*}

test ccnf-1.4 {smaller suppression of the two sites in both orders} -body {
    list [pick::lowest {t 20.0 s 40.0}] [pick::lowest {t 40.0 s 10.5}]
} -result {{t 20.0} {s 10.5}}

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

# negative resistance on a synthetic admittance
#   line to line, L = 4 nH, R = 6.132 ohm and C = 1.05 pF resonate where R^2 + (wL)^2 = L/C,
#   so Re(ycoil) = R C / L = 1.6096 mS, the loss is 0.5 + 1.6096 mS and 3 mS of core gives 1.4220

test negres-1.1 {known ratio and resonance} -body {
    set path [gen::negres [file join [gen::tempdir] negres.raw] 3e-3]
    set data [raw::load $path]
    foreach name {ydiff_ip ydiff_pass ycm_ip} {
        set y($name) [list [raw::vector $data $name] [raw::imag $data $name]]
    }
    set result [negres::analyse [raw::vector $data frequency] $y(ydiff_ip) $y(ydiff_pass) $y(ycm_ip)]
    file delete -force [file dirname $path]
    gen::all [gen::near [dict get $result ratio] 1.4220 0.002] \
        [gen::near [dict get $result fd] 2.44366e9 1e6] \
        [gen::near [dict get $result fc] 3.46446e9 1e6] \
        [gen::near [dict get $result gcm] 1.2e-3 1e-9]
} -result ok

test negres-1.2 {resonance outside the sweep fails} -body {
    set path [gen::negres [file join [gen::tempdir] negres.raw] 3e-3 0.5e-3 0.9e-12 0.15e-12 1.2e-3 2.1e-12 2.6e9 4e9]
    set data [raw::load $path]
    foreach name {ydiff_ip ydiff_pass ycm_ip} {
        set y($name) [list [raw::vector $data $name] [raw::imag $data $name]]
    }
    file delete -force [file dirname $path]
    negres::analyse [raw::vector $data frequency] $y(ydiff_ip) $y(ydiff_pass) $y(ycm_ip)
} -returnCodes error -result {no differential resonance inside the sweep}

cleanupTests
