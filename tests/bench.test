package require tcltest
namespace import ::tcltest::*

set tests [file dirname [file normalize [info script]]]
source [file join $tests cases gen.tcl]
source [file join $tests cases gen_core_noise.tcl]
source [file join $tests cases gen_loop_hold.tcl]
source [file join [file dirname $tests] meas pick.tcl]

# osc

set dir [gen::tempdir]
gen::osc [file join $dir osc.raw]
set run [gen::bench osc $dir]

# lo is 0.4 V times sin(x) + 0.0316 sin(2x + 0.7) + 0.0562 sin(3x + 1.9), sampled finely here
set shape {}
for {set k 0} {$k < 20000} {incr k} {
    set x [expr {2.0 * acos(-1) * $k / 20000}]
    lappend shape [expr {sin($x) + 0.0316228 * sin(2 * $x + 0.7) + 0.0562341 * sin(3 * $x + 1.9)}]
}
set lo_vpp [expr {0.4 * ([pick::max $shape] - [pick::min $shape])}]

test osc-e2e-1 {osc runs clean on a generated file} -body {
    list [dict get $run status] [dict get $run err]
} -result {0 {}}

test osc-e2e-2 {osc off-state figures} -body {
    gen::all [gen::figure $run idd_off_ua 0.35 1e-3] [gen::figure $run ibias_off_v 0.62 1e-6] \
        [gen::figure $run iref_ua 200.0 1e-3] [gen::figure $run en_ns 5.05 1e-3]
} -result ok

test osc-e2e-3 {osc tank figures} -body {
    gen::all [gen::figure $run freq_ghz 2.437 0.002] [gen::figure $run tank_amp_v 0.6 0.002] \
        [gen::figure $run tank_phase_deg 180.0 0.5]
} -result ok

test osc-e2e-4 {osc lo swing and harmonics} -body {
    gen::all [gen::figure $run lo_vpp $lo_vpp [expr {0.005 * $lo_vpp}]] \
        [gen::figure $run h2_dbc -30.0 0.5] [gen::figure $run h3_dbc -25.0 0.5]
} -result ok

# 200.35 uA plus 8 mA times an envelope of 0.99996 over the last window
test osc-e2e-5 {osc supply current over whole periods} -body {
    gen::figure $run idd_ma 8.2000 0.002
} -result ok

# the logistic reaches 90% at 40 + 5 ln 9 ns, en crosses half vdd at 5.05 ns
test osc-e2e-6 {osc start-up within one period} -body {
    gen::figure $run startup_ns [expr {40.0 + 5.0 * log(9) - 5.05}] [expr {1.0 / 2.437}]
} -result ok

test osc-e2e-7 {osc prints exactly its figures} -body {
    lsort [dict keys [dict get $run figures]]
} -result [lsort {idd_off_ua ibias_off_v iref_ua en_ns freq_ghz tank_amp_v tank_phase_deg lo_vpp
    h2_dbc h3_dbc gate_ramp_ns m1_vdg_max_v m1_vds_max_v idd_ma startup_ns}]

# both gates rise with 4 ns from en at 5 ns, so 90% is reached 4 ln 10 ns after 5 ns and
# 4 ln 10 - 0.05 ns after en crosses half vdd; the drain-gate peak is vdd - 1.0 V plus
# 1.45 times the 0.6 V tank, and the drain-source peak vdd - 0.5 V plus 0.6 times it
test osc-e2e-13 {osc gate ramp and switching-device peaks} -body {
    gen::all [gen::figure $run gate_ramp_ns [expr {4.0 * log(10) - 0.05}] 0.1] \
        [gen::figure $run m1_vdg_max_v 1.67 1e-3] [gen::figure $run m1_vds_max_v 1.66 1e-3]
} -result ok

# the slower gate carries a few mV of tank ripple through its 90% level, hence 0.3 ns
foreach {case options} {
    p-worse {share_p 0.45 share_n 0.25 tau_p 6e-9 tau_n 4e-9}
    n-worse {share_p 0.25 share_n 0.45 tau_p 4e-9 tau_n 6e-9}
} {
    test osc-e2e-$case "osc takes the worse half, $case" -body {
        set other [gen::tempdir]
        gen::osc [file join $other osc.raw] {*}$options
        set result [gen::bench osc $other]
        file delete -force $other
        gen::all [gen::figure $result gate_ramp_ns [expr {6.0 * log(10) - 0.05}] 0.3] \
            [gen::figure $result m1_vdg_max_v 1.67 1e-3]
    } -result ok
}

test osc-e2e-14 {osc without a gate vector fails} -body {
    set bad [gen::tempdir]
    gen::osc [file join $bad osc.raw] drop g_n
    set result [gen::bench osc $bad]
    file delete -force $bad
    list [dict get $result status] [string match "*no vector v(xdut.xcore.g_n)*" [dict get $result err]] \
        [dict get $result out]
} -result {1 1 {}}

test osc-e2e-8 {osc refuses a decaying oscillation after the off-state figures} -body {
    set bad [gen::tempdir]
    gen::osc [file join $bad osc.raw] decay 1 tank 1.0
    set result [gen::bench osc $bad]
    file delete -force $bad
    list [dict get $result status] [string match "osc: not settled: windows differ*" [dict get $result err]] \
        [llength [split [dict get $result err] \n]] [lsort [dict keys [dict get $result figures]]]
} -result {1 1 1 {en_ns ibias_off_v idd_off_ua iref_ua}}

test osc-e2e-9 {osc without its file fails and prints nothing} -body {
    set bad [gen::tempdir]
    set result [gen::bench osc $bad]
    file delete -force $bad
    list [dict get $result status] [dict get $result out] [string match "osc: missing file*" [dict get $result err]]
} -result {1 {} 1}

test osc-e2e-10 {osc with a vector missing fails} -body {
    set bad [gen::tempdir]
    set t {0 1e-9 2e-9}
    gen::raw [file join $bad osc.raw] {Transient Analysis} {time v(en) v(tank_p)} [list $t $t $t]
    set result [gen::bench osc $bad]
    file delete -force $bad
    list [dict get $result status] [string match "*no vector*" [dict get $result err]]
} -result {1 1}

test osc-e2e-11 {osc reads the same figures from an ascii file} -body {
    set other [gen::tempdir]
    gen::osc [file join $other osc.raw] format ascii
    set result [gen::bench osc $other]
    file delete -force $other
    set misses {}
    dict for {name value} [dict get $run figures] {
        lappend misses [gen::figure $result $name $value [expr {1e-4 * abs($value) + 1e-6}]]
    }
    gen::all {*}$misses
} -result ok

test osc-e2e-12 {osc without SIGNOFF_VDD fails} -body {
    set result [gen::bench osc $dir {}]
    list [dict get $result status] [dict get $result err]
} -result {1 {osc: SIGNOFF_VDD is not set}}

file delete -force $dir

# ccnf, zero-level drift spread 100 kHz over a 10 uA step gives 10 kHz/uA resolution

proc ccnffiles {dir slopes {shifts {}}} {
    foreach {name slope} $slopes seed {1 2 3 4} {
        set levels {amplitude 0 s 0 t 0 g 0}
        if {[dict exists $shifts $name]} {
            set levels [dict get $shifts $name]
        }
        gen::staircase [file join $dir ccnf_$name.raw] [gen::steps 2.44e9 $slope] $seed $levels
    }
}

# probe levels in V per uA, unequal in every site and mode
set shifts {
    s_free {amplitude 2e-3 s 1e-4 t 2e-5 g -3e-4}
    s_held {amplitude -1e-3 s 4e-5 t 1e-5 g 0}
    t_free {amplitude 5e-4 s 3e-6 t 6e-6 g -2e-5}
    t_held {amplitude 0 s 7e-6 t 7e-6 g 0}
}
set first [gen::tempdir]
ccnffiles $first {t_held 1e6 t_free -1e5 s_held 1e6 s_free 2e3} $shifts
set run [gen::bench ccnf $first]

test ccnf-e2e-1 {ccnf slopes, resolution and suppression per site} -body {
    gen::all [gen::near [dict get $run status] 0 0] \
        [gen::figure $run held_hz_per_ua_t 1e6 1e3] [gen::figure $run ccnf_hz_per_ua_t -1e5 1e3] \
        [gen::figure $run resolution_hz_per_ua_t 1e4 50] [gen::figure $run suppression_t_db 20.0 0.05] \
        [gen::figure $run bound_t 0 0] \
        [gen::figure $run held_hz_per_ua_s 1e6 1e3] [gen::figure $run resolution_hz_per_ua_s 1e4 50] \
        [gen::figure $run suppression_s_db 40.0 0.05] [gen::figure $run bound_s 1 0]
} -result ok

test ccnf-e2e-2 {ccnf suppression is the s site even where t is smaller} -body {
    gen::figure $run suppression_db 40.0 0.05
} -result ok

# 20 log10(5e5 / 1.5e5) = 10.458 dB at s, 40 dB at t
test ccnf-e2e-3 {ccnf suppression is the s site where it is smaller} -body {
    set dir [gen::tempdir]
    ccnffiles $dir {t_held 1e6 t_free 2e3 s_held 5e5 s_free 1.5e5}
    set other [gen::bench ccnf $dir]
    file delete -force $dir
    gen::all [gen::figure $other suppression_t_db 40.0 0.05] [gen::figure $other bound_t 1 0] \
        [gen::figure $other suppression_s_db 10.458 0.05] [gen::figure $other suppression_db 10.458 0.05]
} -result ok

# rr is the s level less the t level
test ccnf-e2e-4 {ccnf probe shifts per site and mode} -body {
    set checks {}
    dict for {case levels} $shifts {
        lassign [split $case _] site mode
        dict with levels {
            lappend checks \
                [gen::figure $run amp_uv_per_ua_${site}_$mode [expr {1e6 * $amplitude}] 2.0] \
                [gen::figure $run s_uv_per_ua_${site}_$mode [expr {1e6 * $s}] 0.01] \
                [gen::figure $run g_uv_per_ua_${site}_$mode [expr {1e6 * $g}] 0.01] \
                [gen::figure $run rr_uv_per_ua_${site}_$mode [expr {1e6 * ($s - $t)}] 0.01]
        }
    }
    gen::all {*}$checks
} -result ok

test ccnf-e2e-5 {ccnf at t that neither rule decides is a note, not a failure} -body {
    set dir [gen::tempdir]
    foreach name {s_held s_free} {
        file copy [file join $first ccnf_$name.raw] $dir
    }
    gen::staircase [file join $dir ccnf_t_held.raw] [gen::steps 2.44e9 5e4] 1
    gen::staircase [file join $dir ccnf_t_free.raw] [gen::steps 2.44e9 2e3] 2
    set other [gen::bench ccnf $dir]
    file delete -force $dir
    list [dict get $other status] [string match "*note: tail site not judged, site t: held shift below 8 x resolution*" \
        [dict get $other out]] [dict exists $other figures suppression_t_db] [gen::figure $other suppression_db 40.0 0.05]
} -result {0 1 0 ok}

# held 5e4 under 8 x 1e4, free -1e5 above it: 20 log10(8e4 / 1e5) = -1.938 dB
test ccnf-e2e-9 {ccnf held shift under 8 x resolution under a large ccnf shift gives the upper bound} -body {
    set dir [gen::tempdir]
    foreach name {t_held t_free} {
        file copy [file join $first ccnf_$name.raw] $dir
    }
    gen::staircase [file join $dir ccnf_s_held.raw] [gen::steps 2.44e9 5e4] 3
    gen::staircase [file join $dir ccnf_s_free.raw] [gen::steps 2.44e9 -1e5] 4
    set other [gen::bench ccnf $dir]
    file delete -force $dir
    gen::all [gen::near [dict get $other status] 0 0] [gen::figure $other suppression_db -1.938 0.05] \
        [gen::figure $other suppression_s_db -1.938 0.05] [gen::figure $other upper_bound_s 1 0] \
        [gen::figure $other bound_s 0 0] [gen::figure $other upper_bound_t 0 0]
} -result ok

test ccnf-e2e-6 {ccnf held shift under 8 x resolution at s fails} -body {
    set dir [gen::tempdir]
    foreach name {t_free t_held s_free} {
        file copy [file join $first ccnf_$name.raw] $dir
    }
    gen::staircase [file join $dir ccnf_s_held.raw] [gen::steps 2.44e9 5e4] 1
    set other [gen::bench ccnf $dir]
    file delete -force $dir
    list [dict get $other status] [string match "*site s: held shift below 8 x resolution*" [dict get $other err]] \
        [dict exists $other figures suppression_db] [dict exists $other figures suppression_t_db]
} -result {1 1 0 1}

test ccnf-e2e-7 {ccnf with a file missing fails} -body {
    set dir [gen::tempdir]
    foreach name {t_free t_held s_held} {
        file copy [file join $first ccnf_$name.raw] $dir
    }
    set other [gen::bench ccnf $dir]
    file delete -force $dir
    list [dict get $other status] [string match "*missing file*ccnf_s_free.raw*" [dict get $other err]] \
        [dict exists $other figures suppression_db]
} -result {1 1 0}

test ccnf-e2e-8 {ccnf with a probe vector missing fails} -body {
    set dir [gen::tempdir]
    foreach name {t_free t_held s_held} {
        file copy [file join $first ccnf_$name.raw] $dir
    }
    set t [gen::grid 0.0 270e-9 3e-12 4]
    gen::raw [file join $dir ccnf_s_free.raw] {Transient Analysis} {time v(tank_p) v(tank_n) v(inj)} \
        [list $t [lrepeat [llength $t] 1.8] [lrepeat [llength $t] 1.8] [lrepeat [llength $t] 0.0]]
    set other [gen::bench ccnf $dir]
    file delete -force $dir
    list [dict get $other status] [string match "*no vector v(xdut.xcore.s_p)*" [dict get $other err]] \
        [dict exists $other figures suppression_db]
} -result {1 1 0}

file delete -force $first

# loop, the same two-pole case as pick.test: margin 45.81 deg at 100 MHz

test loop-e2e-1 {loop margin, crossover and dc gain} -body {
    set dir [gen::tempdir]
    gen::loophold $dir 100.0 [expr {1e8 / sqrt(4999)}] 1e8 0.004
    set run [gen::bench loop $dir]
    file delete -force $dir
    gen::all [gen::near [dict get $run status] 0 0] [gen::figure $run pm_deg 45.81 1.0] \
        [gen::figure $run crossover_mhz 100.0 1.0] [gen::figure $run t_dc_db 40.0 0.01]
} -result ok

test loop-e2e-2 {loop that never crosses fails} -body {
    set dir [gen::tempdir]
    gen::loophold $dir 100.0 1e6 1e8 0.004 1e3 1e7
    set run [gen::bench loop $dir]
    file delete -force $dir
    list [dict get $run status] [dict get $run err]
} -result {1 {loop: |T| never falls through 1 inside the sweep}}

# negres, ratio = gn / 2.1096 mS as worked in pick.test

proc negresfiles {dir cores commons} {
    foreach name {b0_v0.2 b0_v1.6 b1_v0.2 b1_v1.6} gn $cores gcm $commons {
        gen::negres [file join $dir negres_$name.raw] $gn 0.5e-3 0.9e-12 0.15e-12 $gcm
    }
}

foreach {case cores commons ratio gcm} {
    low-first {2.6e-3 3.0e-3 3.4e-3 2.9e-3} {0.9e-3 1.2e-3 1.5e-3 1.1e-3} b0_v0.2 b0_v0.2
    low-last {3.0e-3 3.4e-3 2.9e-3 2.6e-3} {1.2e-3 1.5e-3 1.1e-3 0.9e-3} b1_v1.6 b1_v1.6
} {
    test negres-e2e-$case "negres smallest ratio and gcm, $case" -body {
        set dir [gen::tempdir]
        negresfiles $dir $cores $commons
        set run [gen::bench negres $dir]
        file delete -force $dir
        gen::all [gen::near [dict get $run status] 0 0] \
            [gen::figure $run ratio [expr {2.6e-3 / 2.10965e-3}] 0.002] \
            [gen::figure $run ratio_$ratio [expr {2.6e-3 / 2.10965e-3}] 0.002] \
            [gen::figure $run ratio_b0_v1.6 [expr {[lindex $cores 1] / 2.10965e-3}] 0.002] \
            [gen::figure $run gcm_ms 0.9 1e-6] [gen::figure $run gcm_${gcm}_ms 0.9 1e-6] \
            [gen::figure $run fd_b1_v0.2_ghz 2.44366 0.001]
    } -result ok
}

test negres-e2e-missing {negres with a file missing prints no smallest ratio} -body {
    set dir [gen::tempdir]
    negresfiles $dir {2.6e-3 3.0e-3 3.4e-3 2.9e-3} {0.9e-3 1.2e-3 1.5e-3 1.1e-3}
    file delete [file join $dir negres_b1_v0.2.raw]
    set run [gen::bench negres $dir]
    file delete -force $dir
    list [dict get $run status] [dict exists $run figures ratio] [dict exists $run figures ratio_b0_v0.2]
} -result {1 0 1}

# noise: spectra a (1 + 100 kHz / f) on the sweep's dec 20 grid from 1 kHz, with a at
# 4 k 300 K gll for the ccnf core and three times that held, so the noise factors are 2 and 4
# before the white floor a doubles them, the fitted corner is 100 kHz and held over ccnf is 4.7712 dB

set dir [gen::tempdir]
gen::noisefiles $dir
set run [gen::bench noise $dir]

test noise-e2e-1 {noise estimates for both cores} -body {
    gen::all [gen::near [dict get $run status] 0 0] \
        [gen::figure $run pn_1mhz_dbchz -121.815 0.05] [gen::figure $run pn_10khz_dbchz -71.816 0.05] \
        [gen::figure $run pn_1mhz_held_dbchz -118.807 0.05] \
        [gen::figure $run pn_10khz_held_dbchz -68.807 0.05] \
        [gen::figure $run pn_1mhz_nofloor_dbchz -124.825 0.05] \
        [gen::figure $run pn_1mhz_nofloor_held_dbchz -121.817 0.05] \
        [gen::figure $run flicker_corner_khz 100.0 0.1] [gen::figure $run flicker_corner_held_khz 100.0 0.1] \
        [gen::figure $run white_floor_db 3.0103 0.01] [gen::figure $run estimate 1 0]
} -result ok

test noise-e2e-2 {noise ratio of held over ccnf in both orders} -body {
    set other [gen::tempdir]
    gen::noisefiles $other ccnf 8.02431e-23 held 2.67477e-23
    set swapped [gen::bench noise $other]
    file delete -force $other
    gen::all [gen::figure $run ccnf_noise_db 4.7712 1e-3] [gen::figure $swapped ccnf_noise_db -4.7712 1e-3]
} -result ok

test noise-e2e-3 {noise prints exactly its figures} -body {
    lsort [dict keys [dict get $run figures]]
} -result [lsort {pn_1mhz_dbchz pn_10khz_dbchz pn_1mhz_held_dbchz pn_10khz_held_dbchz pn_1mhz_nofloor_dbchz
    pn_1mhz_nofloor_held_dbchz flicker_corner_khz flicker_corner_held_khz white_floor_db white_floor_held_db
    ccnf_noise_db estimate}]

file delete -force $dir

foreach {case drop message} {
    carrier carrier {noise: missing file*noise_carrier.raw}
    held held {noise: missing file*noise_held.raw}
} {
    test noise-e2e-missing-$case "noise without its $case file fails" -body {
        set bad [gen::tempdir]
        gen::noisefiles $bad drop $drop
        set result [gen::bench noise $bad]
        file delete -force $bad
        list [dict get $result status] [dict get $result out] [string match $message [dict get $result err]]
    } -result {1 {} 1}
}

test noise-e2e-4 {noise with a truncated spectrum fails} -body {
    set bad [gen::tempdir]
    gen::noisefiles $bad
    set path [file join $bad noise_ccnf.raw]
    set data [gen::bytes $path]
    gen::store $path [string range $data 0 end-100]
    set result [gen::bench noise $bad]
    file delete -force $bad
    list [dict get $result status] [dict get $result out] [string match "*truncated*" [dict get $result err]]
} -result {1 {} 1}

test noise-e2e-5 {noise with a spectrum that starts above 10 kHz fails} -body {
    set bad [gen::tempdir]
    gen::noisefiles $bad
    gen::spectrum [file join $bad noise_held.raw] 8.02431e-23 1e5 2e4 1e10
    set result [gen::bench noise $bad]
    file delete -force $bad
    list [dict get $result status] [string match "*outside the noise sweep*" [dict get $result err]] \
        [dict exists $result figures ccnf_noise_db]
} -result {1 1 0}

test noise-e2e-6 {noise over a dead carrier fails} -body {
    set bad [gen::tempdir]
    gen::noisefiles $bad amplitude 0.01
    set result [gen::bench noise $bad]
    file delete -force $bad
    list [dict get $result status] [dict get $result out] [string match "noise: not settled*" [dict get $result err]]
} -result {1 {} 1}

cleanupTests
