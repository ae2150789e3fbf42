package require tcltest
namespace import ::tcltest::*

set tests [file dirname [file normalize [info script]]]
source [file join $tests cases gen.tcl]

# core, ratio = gn / 2.10965 mS as worked in pick.test

set tags {b0_v0.2 b0_v1.6 b1_v0.2 b1_v1.6}

proc corefiles {dir cores} {
    foreach tag $::tags gn $cores {
        gen::negres [file join $dir core_$tag.raw] $gn
    }
}

test core-e2e-known {core reads back the ratio of generated admittances} -body {
    set dir [gen::tempdir]
    corefiles $dir {6.3e-3 6.3e-3 6.3e-3 6.3e-3}
    set run [gen::bench core $dir]
    file delete -force $dir
    gen::all [gen::near [dict get $run status] 0 0] \
        [gen::figure $run negres_ratio [expr {6.3e-3 / 2.10965e-3}] 0.003] \
        [gen::figure $run gcm_b1_v1.6_ms 1.2 1e-6]
} -result ok

foreach {case cores worst} {
    low-first {4.5e-3 5.0e-3 5.6e-3 4.8e-3} b0_v0.2
    low-last {5.0e-3 5.6e-3 4.8e-3 4.5e-3} b1_v1.6
} {
    test core-e2e-$case "core prints the smallest ratio, $case" -body {
        set dir [gen::tempdir]
        corefiles $dir $cores
        set run [gen::bench core $dir]
        file delete -force $dir
        gen::all [gen::near [dict get $run status] 0 0] \
            [gen::figure $run negres_ratio [expr {4.5e-3 / 2.10965e-3}] 0.002] \
            [gen::figure $run ratio_$worst [expr {4.5e-3 / 2.10965e-3}] 0.002] \
            [gen::figure $run ratio_b0_v1.6 [expr {[lindex $cores 1] / 2.10965e-3}] 0.002]
    } -result ok
}

test core-e2e-missing {core with a file missing prints no ratio to judge} -body {
    set dir [gen::tempdir]
    corefiles $dir {4.5e-3 5.0e-3 5.6e-3 4.8e-3}
    file delete [file join $dir core_b1_v0.2.raw]
    set run [gen::bench core $dir]
    file delete -force $dir
    list [dict get $run status] [dict exists $run figures negres_ratio] [dict exists $run figures ratio_b0_v0.2]
} -result {1 0 1}

test core-e2e-truncated {core with a truncated file fails} -body {
    set dir [gen::tempdir]
    corefiles $dir {4.5e-3 5.0e-3 5.6e-3 4.8e-3}
    set path [file join $dir core_b0_v1.6.raw]
    gen::store $path [string range [gen::bytes $path] 0 end-100]
    set run [gen::bench core $dir]
    file delete -force $dir
    list [dict get $run status] [dict exists $run figures negres_ratio] \
        [string match *core_b0_v1.6.raw*truncated* [dict get $run err]]
} -result {1 0 1}

cleanupTests
