package require tcltest
namespace import ::tcltest::*

set tests [file dirname [file normalize [info script]]]
set root [file dirname $tests]
source [file join $tests cases gen.tcl]
source [file join $root meas model_analysis.tcl]
source [file join $root meas channel_analysis.tcl]

set dir [gen::tempdir]
set known [model::read [file join $tests cases channel_known.par]]

proc row {table mhz} {
    set row [dict get $table $mhz]
    list [dict get $row band] [format %.4f [dict get $row vtune]] [format %.2f [expr {1e-6 * [dict get $row gain]}]]
}

proc mhz {values} {
    lmap value $values {format %.3f [expr {1e-6 * $value}]}
}

# The known table has its points on the hold levels and a coil loss of 1 mohm, so c = 1 / (4 pi^2 f^2 L)
# and the weight in a segment is (1/f^2 - 1/f0^2) / (1/f1^2 - 1/f0^2), with vtune = t0 + 0.6 V times
# the weight. The gain is f / (2c) times the capacitance slope, f^3 / 1.2 V (1/f0^2 - 1/f1^2).
# In 1/GHz^2: 2380 0.176541, 2410 0.172173, 2420 0.170753, 2441 0.167828, 2460 0.165246,
# 2500 0.160000; channels 2402 0.173322, 2425 0.170050, 2440 0.167966, 2480 0.162591. The cubes of the
# channels in GHz^3: 2402 13.8586, 2420 14.1725, 2425 14.2605, 2440 14.5268, 2460 14.8869, 2480 15.2530.

# reach at the hold levels

test channel-reach-1 {the hold levels read the table points} -body {
    mhz [concat {*}[dict values [channel::reach $known]]]
} -result {2420.000 2500.000 2380.000 2441.000}

# band 0 from 2420 to 2500 MHz, band 1 from 2380 to 2441 MHz
test channel-choose-1 {band 1 wins on the larger margin, 16 MHz against 5} -body {
    lassign [channel::choose 2425e6 [channel::reach $known]] band margin
    list $band [format %.3f [expr {1e-6 * $margin}]]
} -result {1 16.000}

test channel-choose-2 {band 0 wins on the larger margin, 15 MHz against 6} -body {
    lassign [channel::choose 2435e6 [channel::reach $known]] band margin
    list $band [format %.3f [expr {1e-6 * $margin}]]
} -result {0 15.000}

test channel-choose-3 {only band 1 reaches 2402 MHz, 22 MHz inside against 18 MHz outside band 0} -body {
    lassign [channel::choose 2402e6 [channel::reach $known]] band margin
    list $band [format %.3f [expr {1e-6 * $margin}]]
} -result {1 22.000}

test channel-choose-4 {a tie goes to band 0} -body {
    channel::choose 2425e6 {0 {2400e6 2500e6} 1 {2350e6 2450e6}}
} -result {0 25000000.0}

test channel-choose-5 {a tie goes to band 0 with band 1 listed first} -body {
    channel::choose 2425e6 {1 {2350e6 2450e6} 0 {2400e6 2500e6}}
} -result {0 25000000.0}

test channel-choose-6 {two equal tables put every channel in band 0} -body {
    set params [model::read [file join $tests cases channel_tt.par]]
    set same [dict replace $params cap1 [dict get $params cap0]]
    lsort -unique [lmap {mhz row} [channel::table $same] {dict get $row band}]
} -result 0

test channel-choose-7 {no band: both margins negative} -body {
    lassign [channel::choose 2425e6 {0 {2430e6 2500e6} 1 {2380e6 2420e6}}] band margin
    list $band [format %.3f [expr {1e-6 * $margin}]]
} -result {0 -5.000}

# vtune and gain between table points

# 2402 MHz in band 1, 2380 to 2410 MHz: weight 0.003219 / 0.004368 = 0.7370, vtune 0.7422 V,
# gain 13.8586 / 1.2 x 0.0043679 = 50.44 MHz/V
test channel-tune-1 {band 1 below its middle point} -body {
    row [channel::table $known] 2402
} -result {1 0.7422 50.44}

# 2425 MHz in band 1, 2410 to 2441 MHz: weight 0.002123 / 0.004345 = 0.4887, vtune 1.1932 V,
# gain 14.2605 / 1.2 x 0.0043453 = 51.64 MHz/V
test channel-tune-2 {band 1 above its middle point} -body {
    row [channel::table $known] 2425
} -result {1 1.1932 51.64}

# 2440 MHz in band 0, 2420 to 2460 MHz: weight 0.002788 / 0.005508 = 0.5061, vtune 0.6037 V,
# gain 14.5268 / 1.2 x 0.0055078 = 66.68 MHz/V
test channel-tune-3 {band 0 below its middle point} -body {
    row [channel::table $known] 2440
} -result {0 0.6037 66.68}

# 2480 MHz in band 0, 2460 to 2500 MHz: weight 0.002655 / 0.005246 = 0.5060, vtune 1.2036 V,
# gain 15.2530 / 1.2 x 0.0052456 = 66.68 MHz/V
test channel-tune-4 {band 0 above its middle point} -body {
    row [channel::table $known] 2480
} -result {0 1.2036 66.68}

# 2460 MHz on band 0's middle point: vtune 0.9 V exactly, and the gain of the segment below,
# 14.8869 / 1.2 x 0.0055078 = 68.33 MHz/V, where the segment above gives 14.8869 / 1.2 x 0.0052456 = 65.08
test channel-tune-5 {a channel on a table point takes the model's segment below} -body {
    set exact [dict replace $known cap0 [lreplace [dict get $known cap0] 1 1 [channel::cap $known 2460e6]]]
    set vtune [channel::tune $exact 0 2460e6]
    list [expr {$vtune == 0.9}] [format %.2f [expr {1e-6 * [channel::gain $exact 0 $vtune]}]] \
        [format %.2f [expr {1e-6 * [channel::gain $exact 0 0.9000001]}]]
} -result {1 68.33 65.08}

# 2420 MHz on band 0's first point: vtune 0.3 V exactly, gain 14.1725 / 1.2 x 0.0055078 = 65.05 MHz/V
test channel-tune-6 {a channel on the first table point takes the first segment} -body {
    set exact [dict replace $known cap0 [lreplace [dict get $known cap0] 0 0 [channel::cap $known 2420e6]]]
    set vtune [channel::tune $exact 0 2420e6]
    list [expr {$vtune == 0.3}] [format %.2f [expr {1e-6 * [channel::gain $exact 0 $vtune]}]]
} -result {1 65.05}

test channel-tune-7 {the model's frequency at every channel's vtune is the channel} -body {
    set params [model::read [file join $tests cases channel_tt.par]]
    set misses {}
    dict for {mhz row} [channel::table $params] {
        set f [channel::at $params [dict get $row band] [dict get $row vtune]]
        if {abs($f - 1e6 * $mhz) > 1.0} {
            lappend misses "$mhz: $f"
        }
    }
    set misses
} -result {}

test channel-tune-8 {a band that meets the channel twice fails} -body {
    set folded [dict replace $known cap0 [lmap f {2420e6 2480e6 2440e6} {channel::cap $known $f}]]
    channel::tune $folded 0 2460e6
} -returnCodes error -match glob -result {band 0 meets 2460 MHz at 2 vtunes (*)}

test channel-tune-9 {a band flat at the channel fails} -body {
    set c [channel::cap $known 2460e6]
    set flat [dict replace $known cap0 [list [lindex [dict get $known cap0] 0] $c $c]]
    channel::tune $flat 0 2460e6
} -returnCodes error -result {band 0 is flat at 2460 MHz from vtune 0.9 to 1.5 V}

test channel-tune-10 {a band that never meets the channel fails} -body {
    channel::tune $known 1 2460e6
} -returnCodes error -result {band 1 meets 2460 MHz at 0 vtunes}

# the whole table

test channel-table-1 {79 channels, band 1 up to 2430 MHz and band 0 from 2431 MHz} -body {
    set table [channel::table $known]
    set bands [lmap {mhz row} $table {dict get $row band}]
    list [dict size $table] [lsort -unique [lrange $bands 0 28]] [lsort -unique [lrange $bands 29 end]] \
        [lindex [dict keys $table] 0] [lindex [dict keys $table] end]
} -result {79 1 0 2402 2480}

test channel-table-2 {channels that no band reaches fail with their names} -body {
    channel::table [model::read [file join $tests cases channel_gap.par]]
} -returnCodes error -result {no band reaches channel_2420, channel_2421, channel_2422, channel_2423, channel_2424, channel_2425, channel_2426, channel_2427, channel_2428, channel_2429}

# summaries

test channel-summary-1 {vtune range and margin, gain range and spread} -body {
    set table {2402 {band 1 vtune 0.5 gain 100e6} 2403 {band 1 vtune 1.4 gain 250e6} 2404 {band 0 vtune 0.35 gain 50e6}}
    set summary [channel::summary $table]
    gen::all [gen::near [dict get $summary vtune_min] 0.35 1e-12] \
        [gen::near [dict get $summary vtune_max] 1.4 1e-12] \
        [gen::near [dict get $summary vtune_margin] 0.05 1e-12] \
        [gen::near [dict get $summary gain_min] 50e6 1e-3] \
        [gen::near [dict get $summary gain_max] 250e6 1e-3] \
        [gen::near [dict get $summary gain_spread] 5.0 1e-12] \
        [expr {[dict get $summary slowest] == 2404 ? "ok" : "slowest [dict get $summary slowest]"}] \
        [expr {[dict get $summary fastest] == 2403 ? "ok" : "fastest [dict get $summary fastest]"}]
} -result ok

test channel-summary-2 {the vtune margin is taken at the upper hold level too} -body {
    dict get [channel::summary {2402 {band 1 vtune 0.7 gain 1e8} 2403 {band 0 vtune 1.46 gain 1e8}}] vtune_margin
} -match glob -result 0.04*

test channel-summary-3 {a gain that is not positive fails} -body {
    channel::summary {2402 {band 1 vtune 0.5 gain 100e6} 2403 {band 0 vtune 0.6 gain -2e6}}
} -returnCodes error -result {gain -2 MHz/V at channel_2403 is not positive}

test channel-summary-4 {the known table} -body {
    set summary [channel::summary [channel::table $known]]
    list [format %.4f [dict get $summary vtune_min]] [format %.4f [dict get $summary vtune_max]] \
        [format %.4f [dict get $summary vtune_margin]] [format %.3f [dict get $summary gain_spread]] \
        [dict get $summary slowest] [dict get $summary fastest]
} -result {0.4680 1.2897 0.1680 1.355 2402 2460}

# the model in icarus at the table's vtunes

proc icarus {params lines} {
    global dir root
    file copy -force $params [file join $dir tetlo_vco.par]
    gen::store [file join $dir model_points.txt] [join $lines \n]\n
    exec iverilog -g2012 -o [file join $dir model.vvp] [file join $root benches model run.sv] \
        [file join $root model tetlo_vco.sv] 2>@1
    set here [pwd]
    cd $dir
    try {
        exec vvp -n model.vvp 2>@1
    } finally {
        cd $here
    }
    lmap line [split [string trim [gen::bytes [file join $dir model_freq.txt]]] \n] {lindex $line 6}
}

test channel-model-1 {the model's own freq output at the table's vtunes is the channel} -body {
    set path [file join $tests cases channel_tt.par]
    set table [channel::table [model::read $path]]
    set channels {2402 2416 2417 2440 2480}
    set lines [lmap mhz $channels {
        format "1.8 27 %d %.17g" [dict get $table $mhz band] [dict get $table $mhz vtune]
    }]
    set misses {}
    foreach mhz $channels f [icarus $path $lines] {
        if {![string is double -strict $f] || abs($f - 1e6 * $mhz) > 10.0} {
            lappend misses "$mhz: $f"
        }
    }
    set misses
} -result {}

file delete -force $dir
cleanupTests
