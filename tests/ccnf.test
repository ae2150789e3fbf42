package require tcltest
namespace import ::tcltest::*

set tests [file dirname [file normalize [info script]]]
source [file join $tests cases gen.tcl]
source [file join [file dirname $tests] meas ccnf_analysis.tcl]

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

# upper bound where the held shift is unresolved: 8 x 629 = 5032 Hz/uA against a free shift of
# -17.2 kHz/uA gives 20 log10(5032 / 17200) = -10.675 dB
test ccnf-1.5 {unresolved held shift under a large ccnf shift gives the upper bound} -body {
    set site [ccnf::site {slope -3519 resolution 629} {slope -17.2e3 resolution 500}]
    gen::all [gen::near [dict get $site suppression] -10.675 1e-3] [gen::near [dict get $site upper] 1 0] \
        [gen::near [dict get $site bound] 0 0]
} -result ok

# the larger resolution sets the limit, whichever run has it: 8 x 200 = 1600 against 2e4 Hz/uA
# gives 20 log10(0.08) = -21.938 dB
test ccnf-1.6 {upper bound takes the larger resolution, in both orders} -body {
    set a [ccnf::site {slope 1e3 resolution 200} {slope 2e4 resolution 100}]
    set b [ccnf::site {slope 700 resolution 100} {slope -2e4 resolution 200}]
    gen::all [gen::near [dict get $a suppression] -21.938 1e-3] [gen::near [dict get $b suppression] -21.938 1e-3]
} -result ok

test ccnf-1.7 {held and ccnf shifts both under the limit fail} -body {
    ccnf::site {slope -3519 resolution 629} {slope -4000 resolution 500}
} -returnCodes error -match glob -result {held shift below 8 x resolution*not above it}

test ccnf-1.8 {a resolved held shift keeps its figure and no upper-bound marker} -body {
    set site [ccnf::site {slope 1e6 resolution 1e4} {slope -1e5 resolution 8e3}]
    gen::all [gen::near [dict get $site suppression] 20.0 1e-9] [gen::near [dict get $site upper] 0 0]
} -result ok

# a staircase whose first, longer zero segment starts 2 MHz high and settles at 50 ns, as a
# start-up does; the steps are 1e4 Hz/uA and the zero levels have no drift
proc startup_staircase {} {
    set pi [expr {acos(-1)}]
    set f0 2.44e9
    set segments {{0 80e-9} {10 30e-9} {0 30e-9} {-10 30e-9} {0 30e-9}}
    set t [gen::grid 0.0 200e-9 3e-12 5]
    set p {}
    set n {}
    set inj {}
    set phase 0.0
    set tp 0.0
    foreach x $t {
        set start 0.0
        foreach segment $segments {
            lassign $segment level length
            if {$x <= $start + $length} {
                break
            }
            set start [expr {$start + $length}]
        }
        set f [expr {$f0 + 1e4 * $level + ($x < 50e-9 ? 2e6 : 0.0)}]
        set phase [expr {$phase + 2.0 * $pi * $f * ($x - $tp)}]
        set tp $x
        lappend p [expr {1.8 + 0.5 * sin($phase)}]
        lappend n [expr {1.8 - 0.5 * sin($phase)}]
        lappend inj $level
    }
    list $t $p $n $inj
}

test ccnf-1.9 {the first segment is read at its settled end, as long as the others} -body {
    set result [ccnf::analyse {*}[startup_staircase]]
    gen::all [gen::near [dict get $result slope] 1e4 50] [gen::near [dict get $result resolution] 0 50]
} -result ok

test ccnf-1.4 {smaller suppression of the two sites in both orders} -body {
    list [pick::lowest {t 20.0 s 40.0}] [pick::lowest {t 40.0 s 10.5}]
} -result {{t 20.0} {s 10.5}}

cleanupTests
