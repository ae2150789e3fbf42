package require tcltest
namespace import ::tcltest::*

set tests [file dirname [file normalize [info script]]]
source [file join $tests cases gen.tcl]
source [file join $tests cases gen_tune.tcl]
source [file join [file dirname $tests] meas tune_analysis.tcl]

# band ends, with the ends and the bands in either order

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

# oxide and plate picks

test tune-oxide-1 {gate to body is the larger, either side worse} -body {
    list [tune::oxide {1.2 1.9 1.4} {0.2 0.2 0.2} {0 0 0}] [tune::oxide {1.4 1.9 1.2} {0.2 0.2 0.2} {0 0 0}]
} -result {1.9 1.9}

# the gate falls 1.3 V below the channel, which a signed pick would miss
test tune-oxide-2 {gate below the channel counts by magnitude} -body {
    list [tune::oxide {0.9 0.3 0.6} {1.6 1.6 1.6} {0 0 0}] [tune::oxide {0.6 0.3 0.9} {1.6 1.6 1.6} {0 0 0}]
} -result {1.3 1.3}

test tune-oxide-3 {unequal lengths fail} -body {
    tune::oxide {1.2 1.3} {0.2 0.2 0.2} {0 0 0}
} -returnCodes error -result {gate, channel and body differ in length}

test tune-oxide-4 {an empty record fails} -body {
    tune::oxide {} {} {}
} -returnCodes error -result {no samples}

# stress from generated raw files

proc stress {args} {
    set dir [gen::tempdir]
    set path [gen::tune_end [file join $dir end.raw] {*}$args]
    set result [tune::stress [raw::load $path]]
    file delete -force $dir
    return $result
}

test tune-stress-1 {a known waveform reads back} -body {
    set result [stress gate 1.3 gate_swing 0.35 vtune 0.2 plate 0.9 plate_swing_p 0.38 plate_swing_n 0.30]
    gen::all [gen::near [dict get $result oxide] 1.65 0.001] [gen::near [dict get $result plate] 0.52 0.001]
} -result ok

test tune-stress-2 {the n plate dipping lower sets the minimum} -body {
    set result [stress plate 0.9 plate_swing_p 0.30 plate_swing_n 0.45]
    gen::near [dict get $result plate] 0.45 0.001
} -result ok

test tune-stress-3 {gate to channel sets the oxide at the top of the tuning range} -body {
    set result [stress gate 0.6 gate_swing 0.3 vtune 1.6]
    gen::near [dict get $result oxide] 1.3 0.001
} -result ok

test tune-stress-4 {a missing probe fails} -body {
    stress drop v(xdut.xcore.plate_n)
} -returnCodes error -match glob -result {*no vector v(xdut.xcore.plate_n)}

# the bench script on four ends

proc tunerun {ends} {
    set dir [gen::tempdir]
    gen::tune_files $dir $ends
    set run [gen::bench tune $dir]
    file delete -force $dir
    return $run
}

set ends {
    b0_v0.2 {f 2.45e9 gate 1.30 plate 0.90 plate_swing_p 0.40}
    b0_v1.6 {f 2.62e9 gate 1.25 gate_swing 0.60 vtune 1.6 plate 0.90 plate_swing_p 0.45}
    b1_v0.2 {f 2.30e9 gate 1.30 plate 0.00 plate_swing_p 0.008 plate_swing_n 0.008}
    b1_v1.6 {f 2.47e9 gate 1.25 gate_swing 0.55 vtune 1.6 plate 0.00 plate_swing_p 0.006 plate_swing_n 0.006}
}

test tune-e2e-1 {tune prints the band, oxide and plate figures} -body {
    set run [tunerun $ends]
    gen::all [gen::near [dict get $run status] 0 0] \
        [gen::figure $run f_b0_v0.2_ghz 2.45 0.0005] [gen::figure $run f_b0_v1.6_ghz 2.62 0.0005] \
        [gen::figure $run f_b1_v0.2_ghz 2.30 0.0005] [gen::figure $run f_b1_v1.6_ghz 2.47 0.0005] \
        [gen::figure $run bottom_ghz 2.30 0.0005] [gen::figure $run top_ghz 2.62 0.0005] \
        [gen::figure $run overlap_mhz 20.0 0.5] \
        [gen::figure $run var_oxide_b0_v0.2_v 1.65 0.001] [gen::figure $run var_oxide_b0_v1.6_v 1.85 0.001] \
        [gen::figure $run var_oxide_b1_v1.6_v 1.80 0.001] \
        [gen::figure $run plate_min_b0_v0.2_v 0.50 0.001] [gen::figure $run plate_min_b0_v1.6_v 0.45 0.001] \
        [gen::figure $run plate_min_b1_v0.2_v -0.008 0.0002] \
        [gen::figure $run var_oxide_max_v 1.85 0.001] [gen::figure $run plate_min_v -0.008 0.0002]
} -result ok

# the same values with the worst oxide and plate moved to other ends
test tune-e2e-2 {tune worst oxide and plate in the other order} -body {
    set run [tunerun {
        b0_v0.2 {f 2.45e9 gate 1.30 gate_swing 0.62 plate 0.90 plate_swing_p 0.40 plate_swing_n 0.55}
        b0_v1.6 {f 2.62e9 gate 1.25 gate_swing 0.35 vtune 1.6 plate 0.90 plate_swing_p 0.45}
        b1_v0.2 {f 2.30e9 gate 1.30 plate 0.00 plate_swing_p 0.004 plate_swing_n 0.004}
        b1_v1.6 {f 2.47e9 gate 1.25 gate_swing 0.55 vtune 1.6 plate 0.00 plate_swing_p 0.006 plate_swing_n 0.009}
    }]
    gen::all [gen::near [dict get $run status] 0 0] \
        [gen::figure $run var_oxide_max_v 1.92 0.001] [gen::figure $run plate_min_v -0.009 0.0002]
} -result ok

test tune-e2e-3 {tune with the vtune ends the other way round} -body {
    set run [tunerun {
        b0_v0.2 {f 2.62e9} b0_v1.6 {f 2.45e9} b1_v0.2 {f 2.47e9} b1_v1.6 {f 2.30e9}
    }]
    gen::all [gen::figure $run bottom_ghz 2.30 0.0005] [gen::figure $run top_ghz 2.62 0.0005] \
        [gen::figure $run overlap_mhz 20.0 0.5]
} -result ok

test tune-e2e-4 {tune with bands apart gives a negative overlap} -body {
    set run [tunerun {
        b0_v0.2 {f 2.50e9} b0_v1.6 {f 2.65e9} b1_v0.2 {f 2.40e9} b1_v1.6 {f 2.30e9}
    }]
    gen::all [gen::figure $run bottom_ghz 2.30 0.0005] [gen::figure $run top_ghz 2.65 0.0005] \
        [gen::figure $run overlap_mhz -100.0 0.5]
} -result ok

test tune-e2e-5 {tune with a dead end prints the others and no worst figures} -body {
    set run [tunerun [dict set ends b1_v0.2 {f 2.30e9 tank 0.003}]]
    list [dict get $run status] [lsort [dict keys [dict get $run figures]]] \
        [string match "tune: tune_b1_v0.2: not settled: p amplitude*" [dict get $run err]]
} -result [list 1 [lsort {f_b0_v0.2_ghz f_b0_v1.6_ghz f_b1_v1.6_ghz var_oxide_b0_v0.2_v var_oxide_b0_v1.6_v
    var_oxide_b1_v1.6_v plate_min_b0_v0.2_v plate_min_b0_v1.6_v plate_min_b1_v1.6_v}] 1]

test tune-e2e-6 {tune with a file missing fails} -body {
    set dir [gen::tempdir]
    gen::tune_files $dir [dict remove $ends b0_v1.6]
    set run [gen::bench tune $dir]
    file delete -force $dir
    list [dict get $run status] [string match "*missing file*tune_b0_v1.6.raw*" [dict get $run err]] \
        [dict exists $run figures var_oxide_max_v] [dict exists $run figures plate_min_v] \
        [dict exists $run figures bottom_ghz]
} -result {1 1 0 0 0}

test tune-e2e-7 {tune with a truncated file fails} -body {
    set dir [gen::tempdir]
    gen::tune_files $dir $ends
    set path [file join $dir tune_b1_v1.6.raw]
    set data [gen::bytes $path]
    gen::store $path [string range $data 0 end-4000]
    set run [gen::bench tune $dir]
    file delete -force $dir
    list [dict get $run status] [string match "*tune_b1_v1.6.raw: truncated*" [dict get $run err]] \
        [dict exists $run figures var_oxide_max_v] [dict exists $run figures plate_min_v]
} -result {1 1 0 0}

test tune-e2e-8 {tune without the plate probes fails} -body {
    set dir [gen::tempdir]
    gen::tune_files $dir [dict set ends b0_v0.2 {f 2.45e9 drop v(xdut.xcore.plate_p)}]
    set run [gen::bench tune $dir]
    file delete -force $dir
    list [dict get $run status] [string match "*no vector v(xdut.xcore.plate_p)*" [dict get $run err]] \
        [dict exists $run figures plate_min_v] [dict exists $run figures f_b0_v0.2_ghz]
} -result {1 1 0 0}

cleanupTests
