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

test ccnf-1.4 {smaller suppression of the two sites in both orders} -body {
    list [pick::lowest {t 20.0 s 40.0}] [pick::lowest {t 40.0 s 10.5}]
} -result {{t 20.0} {s 10.5}}

cleanupTests
