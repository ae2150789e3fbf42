package require tcltest
namespace import ::tcltest::*

set tests [file dirname [file normalize [info script]]]
source [file join $tests cases gen.tcl]
source [file join [file dirname $tests] meas lib.tcl]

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
    h2_dbc h3_dbc idd_ma startup_ns}]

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

proc ccnffiles {dir slopes} {
    foreach {name slope} $slopes seed {1 2 3 4} {
        gen::staircase [file join $dir ccnf_$name.raw] [gen::steps 2.44e9 $slope] $seed
    }
}

set first [gen::tempdir]
ccnffiles $first {t_held 1e6 t_free -1e5 s_held 1e6 s_free 2e3}
set run [gen::bench ccnf $first]

test ccnf-e2e-1 {ccnf slopes, resolution and suppression per site} -body {
    gen::all [gen::near [dict get $run status] 0 0] \
        [gen::figure $run held_hz_per_ua_t 1e6 1e3] [gen::figure $run ccnf_hz_per_ua_t -1e5 1e3] \
        [gen::figure $run resolution_hz_per_ua_t 1e4 50] [gen::figure $run suppression_t_db 20.0 0.05] \
        [gen::figure $run bound_t 0 0] \
        [gen::figure $run held_hz_per_ua_s 1e6 1e3] [gen::figure $run resolution_hz_per_ua_s 1e4 50] \
        [gen::figure $run suppression_s_db 40.0 0.05] [gen::figure $run bound_s 1 0]
} -result ok

test ccnf-e2e-2 {ccnf suppression is the t site when it is smaller} -body {
    gen::figure $run suppression_db 20.0 0.05
} -result ok

# 20 log10(5e5 / 1.5e5) = 10.458 dB at s, 40 dB at t
test ccnf-e2e-3 {ccnf suppression is the s site when it is smaller} -body {
    set dir [gen::tempdir]
    ccnffiles $dir {t_held 1e6 t_free 2e3 s_held 5e5 s_free 1.5e5}
    set other [gen::bench ccnf $dir]
    file delete -force $dir
    gen::all [gen::figure $other suppression_t_db 40.0 0.05] [gen::figure $other bound_t 1 0] \
        [gen::figure $other suppression_s_db 10.458 0.05] [gen::figure $other suppression_db 10.458 0.05]
} -result ok

test ccnf-e2e-4 {ccnf held shift under 8 x resolution fails} -body {
    set dir [gen::tempdir]
    foreach name {t_free s_held s_free} {
        file copy [file join $first ccnf_$name.raw] $dir
    }
    gen::staircase [file join $dir ccnf_t_held.raw] [gen::steps 2.44e9 5e4] 1
    set other [gen::bench ccnf $dir]
    file delete -force $dir
    list [dict get $other status] [string match "*site t: held shift below 8 x resolution*" [dict get $other err]] \
        [dict exists $other figures suppression_db] [dict exists $other figures suppression_s_db]
} -result {1 1 0 1}

test ccnf-e2e-5 {ccnf with a file missing fails} -body {
    set dir [gen::tempdir]
    foreach name {t_free t_held s_held} {
        file copy [file join $first ccnf_$name.raw] $dir
    }
    set other [gen::bench ccnf $dir]
    file delete -force $dir
    list [dict get $other status] [string match "*missing file*ccnf_s_free.raw*" [dict get $other err]] \
        [dict exists $other figures suppression_db]
} -result {1 1 0}

file delete -force $first

# loop, the same two-pole case as pick.test: margin 45.81 deg at 100 MHz

test loop-e2e-1 {loop margin, crossover and dc gain} -body {
    set dir [gen::tempdir]
    gen::loop $dir 100.0 [expr {1e8 / sqrt(4999)}] 1e8
    set run [gen::bench loop $dir]
    file delete -force $dir
    gen::all [gen::near [dict get $run status] 0 0] [gen::figure $run pm_deg 45.81 1.0] \
        [gen::figure $run crossover_mhz 100.0 1.0] [gen::figure $run t_dc_db 40.0 0.01]
} -result ok

test loop-e2e-2 {loop that never crosses fails} -body {
    set dir [gen::tempdir]
    gen::loop $dir 100.0 1e6 1e8 1e7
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

# noise, the hand-worked case of pick.test

proc noisefile {dir text} {
    set channel [open [file join $dir noise.txt] w]
    puts -nonewline $channel $text
    close $channel
}

test noise-e2e-1 {noise prints both offsets and the estimate flag} -body {
    set dir [gen::tempdir]
    noisefile $dir "f0_hz 2.440000e+09\nql 10\nps_w 1e-3\nf_noise 2\nfc_hz 1e5\n"
    set run [gen::bench noise $dir]
    file delete -force $dir
    gen::all [gen::near [dict get $run status] 0 0] [gen::figure $run pn_1mhz_dbchz -125.666 0.01] \
        [gen::figure $run pn_10khz_dbchz -75.666 0.01] [gen::figure $run estimate 1 0]
} -result ok

test noise-e2e-2 {noise with a field missing fails} -body {
    set dir [gen::tempdir]
    noisefile $dir "f0_hz 2.44e9\nql 10\nps_w 1e-3\nfc_hz 1e5\n"
    set run [gen::bench noise $dir]
    file delete -force $dir
    list [dict get $run status] [dict get $run out] [dict get $run err]
} -result {1 {} {noise: noise.txt: no f_noise}}

test noise-e2e-3 {noise with a field that is not a number fails} -body {
    set dir [gen::tempdir]
    noisefile $dir "f0_hz 2.44e9\nql ten\nps_w 1e-3\nf_noise 2\nfc_hz 1e5\n"
    set run [gen::bench noise $dir]
    file delete -force $dir
    list [dict get $run status] [dict get $run out] [dict get $run err]
} -result {1 {} {noise: noise.txt: ql "ten" is not a number}}

cleanupTests
