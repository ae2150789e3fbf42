package require tcltest
namespace import ::tcltest::*

set tests [file dirname [file normalize [info script]]]
source [file join $tests cases gen.tcl]
source [file join [file dirname $tests] meas closein_analysis.tcl]

proc netlist {name {map {}}} {
    set channel [open [file join $::tests cases $name] r]
    set text [string map $map [read $channel]]
    close $channel
    set subckts [closein::parse $text]
    list [dict get $subckts tetlo_core ports] [closein::flatten $subckts tetlo_core]
}

proc sources {name {map {}}} {
    lassign [netlist $name $map] ports elements
    closein::find $elements $ports
}

# device finding by nets

test closein-1.1 {flat core: fingers and devices in either order} -body {
    set found [sources closein_flat.spice]
    list [dict get $found p m1] [dict get $found n m1] [dict get $found p m3] [dict get $found n m3] \
        [dict get $found p load] [dict get $found n load] [dict exists $found p networks rd]
} -result {{x10 x11} x12 x20 x21 g_p g_n 0}

test closein-1.2 {flat core: resistor networks, rr in two pieces} -body {
    set found [sources closein_flat.spice]
    list [dict get $found p networks rr] [dict get $found n networks rt] \
        [dict get $found n networks gate_load] [dict get $found p networks var_bias] \
        [dict get $found n networks plate_bias]
} -result {{{s_p t_p {x30 x31}}} {{t_n vss x35}} {{g_n vdd_en x41}} {{var_p vdd_en x50} {var_p vss x51}} {{plate_n xtune_band_b x56} {plate_n vss x57}}}

test closein-1.3 {hierarchical core: devices inside the halves, nets of the core} -body {
    set found [sources closein_hier.spice]
    list [dict get $found p m1] [dict get $found n m3] [dict get $found n load] \
        [dict get $found p networks rr] [dict get $found n networks var_bias]
} -result {xm1_xhalf_p xm3_xhalf_n g_n {{s_p t_p xrr_xhalf_p}} {{var_n vdd_en xgate_top_n_xtune} {var_n vss xgate_bottom_n_xtune}}}

test closein-1.4 {gate load on its own node, joined to the gate through rd} -body {
    set found [sources closein_gl.spice]
    list [dict get $found p load] [dict get $found n load] [dict get $found p networks rd] \
        [dict get $found n networks rd] [dict get $found p networks gate_load]
} -result {gl_p gl_n {{gl_p g_p x7}} {{gl_n g_n x8}} {{gl_p vdd_en x13}}}

test closein-1.5 {a half without m3 fails} -body {
    sources closein_flat.spice {{X21 t_n s_n g_n} {X21 t_n vss g_n}}
} -returnCodes error -result {no M3 found on the n half}

test closein-1.6 {m3 fingers on two gate-load nets fail} -body {
    sources closein_flat.spice {{X21 t_n s_n g_n vss sky130_fd_pr__nfet_01v8 w=200}
        {X21 t_n s_n g_n vss sky130_fd_pr__nfet_01v8 w=100 l=0.5
X22 t_n s_n vdd_en vss sky130_fd_pr__nfet_01v8 w=100}}
} -returnCodes error -match glob -result {the M3 devices of the n half drain into 2 nets*}

test closein-1.7 {a half without its tail resistor fails} -body {
    sources closein_hier.spice {{xrt t vss} {xrt t t}}
} -returnCodes error -result {no resistor found for rt on the p half}

test closein-1.8 {a parameterised subcircuit is not flattened} -body {
    sources closein_hier.spice {{.subckt tetlo_ccnf_half vss d d_opp g s t} {.subckt tetlo_ccnf_half vss d d_opp g s t wm1=160}}
} -returnCodes error -match glob -result {*with parameters*}

# bench copy

test closein-2.1 {every finger of a threshold group moves behind its source} -body {
    lassign [netlist closein_flat.spice] ports elements
    set found [closein::find $elements $ports]
    set steps {}
    foreach name {m1 m3} gate {g s} {
        set halves [dict create]
        foreach half {p n} {
            dict set halves $half [list ${gate}_$half [dict get $found $half $name]]
        }
        lappend steps [list $name threshold "pwl(0 0 1n {closein_$name})" $halves]
    }
    lappend steps [list rr current "pwl(0 0 1n {closein_rr})" {p {s_p t_p} n {s_n t_n}}]
    set copy [closein::flatten [closein::parse [closein::core $ports $elements $steps]] tetlo_core]
    set nodes [dict create]
    foreach element $copy {
        dict set nodes [dict get $element name] [dict get $element nodes]
    }
    list [lindex [dict get $nodes x10] 1] [lindex [dict get $nodes x11] 1] [lindex [dict get $nodes x12] 1] \
        [lindex [dict get $nodes x21] 1] [dict get $nodes vclosein_m1_p] [dict get $nodes vclosein_m3_n] \
        [dict get $nodes iclosein_rr_p] [llength $copy] [expr {[llength $elements] + 6}]
} -result {closein_m1_p closein_m1_p closein_m1_n closein_m3_n {g_p closein_m1_p} {s_n closein_m3_n} {t_p s_p} 37 37}

test closein-2.2 {a device whose gate is not on the stepped net fails} -body {
    lassign [netlist closein_flat.spice] ports elements
    closein::core $ports $elements {{m1 threshold {pwl(0 0)} {p {g_n x10}}}}
} -returnCodes error -result {x10 has its gate on g_p, not g_n}

# staircase

# zero 0-150 ns, a 150-200, zero 200-250, b 250-330, zero 330-410
set segments [closein::schedule {{a 2e-3 50e-9} {b 1e-6 80e-9}} 150e-9]

test closein-3.1 {schedule and the staircase of one source} -body {
    list [llength $segments] [format %.6g [lindex $segments end 1]] [closein::pwl $segments b {{closein_b}}]
} -result {5 4.1e-07 {pwl(0 0 2.5e-07 0 2.55e-07 {closein_b} 3.3e-07 {closein_b} 3.35e-07 0)}}

test closein-3.2 {a staircase that does not follow its schedule fails} -body {
    set t {0 100e-9 175e-9 225e-9 290e-9 370e-9 410e-9}
    closein::applied $t {0 0 2e-3 0 0 0 0} $segments a
    closein::applied $t {0 0 0 0 1.1e-6 0 0} $segments b
} -returnCodes error -match glob -result {the staircase of b reads 1.1e-06 at 290.0 ns, not 1e-06}

# levels are {source level frequency drift}; zeros at f0 + 0, 300, -200, 500 Hz, so the
# spread is 700 Hz, a's shift is 50 kHz against the mean of 0 and 300 Hz, and b's 350 Hz
# against the mean of 300 and -200 Hz, under 700 Hz
set f0 2.5e9
set levels [list [list zero 0 $f0 0] [list a 5e-3 [expr {$f0 + 50150}] 20] [list zero 0 [expr {$f0 + 300}] 10] \
    [list b 1e-6 [expr {$f0 + 400}] 5] [list zero 0 [expr {$f0 - 200}] 30] [list zero 0 [expr {$f0 + 500}] 0]]

test closein-3.3 {shift per unit against the zero levels on either side} -body {
    set a [dict get [closein::shifts $levels {a b}] shifts a]
    gen::all [gen::near [dict get $a k] 1e7 1e-3] [gen::near [dict get $a resolution] 1.4e5 1e-6] \
        [gen::near [dict get $a bound] 0 0] [gen::near [dict get $a floored] 1e7 1e-3]
} -result ok

test closein-3.4 {a shift under the resolution is floored at it and marked} -body {
    set b [dict get [closein::shifts $levels {a b}] shifts b]
    gen::all [gen::near [dict get $b k] 3.5e8 1e-3] [gen::near [dict get $b resolution] 7e8 1e-3] \
        [gen::near [dict get $b bound] 1 0] [gen::near [dict get $b floored] 7e8 1e-3]
} -result ok

test closein-3.5 {a missing source fails} -body {
    closein::shifts $levels {a b rail}
} -returnCodes error -result {no step of rail in the record}

test closein-3.6 {a step still moving at its end fails} -body {
    closein::shifts [lreplace $levels 1 1 [list a 5e-3 [expr {$f0 + 50150}] 3000]] {a b}
} -returnCodes error -match glob -result {a has not settled*}

# a's tail of 2 kHz in the zero after it is within 5% of a's 50 kHz, though over 5% of b's shift
test closein-3.7 {a zero level is held to the larger shift beside it} -body {
    set moved [lreplace $levels 2 2 [list zero 0 [expr {$f0 + 300}] 2000]]
    list [dict exists [closein::shifts $moved {a b}] shifts b] \
        [catch {closein::shifts [lreplace $moved 2 2 [list zero 0 [expr {$f0 + 300}] 3000]] {a b}} message] $message
} -result {1 1 {the zero after a has not settled: 3000 Hz between the last two windows against 2500 Hz allowed}}

test closein-3.8 {the first zero level must have settled} -body {
    closein::shifts [lreplace $levels 0 0 [list zero 0 $f0 3000]] {a b}
} -returnCodes error -match glob -result {the first zero level has not settled*}

# a tank that steps from 2.5 GHz to 2.5 GHz + 200 kHz and back, 40 ns each
test closein-3.9 {frequency over the last window of each segment} -body {
    set pieces {{0.0 40e-9 zero 0.0 2.5e9} {40e-9 80e-9 a 1.0 2.5002e9} {80e-9 120e-9 zero 0.0 2.5e9}}
    set t {}
    set p {}
    set n {}
    set phase 0.0
    set x 0.0
    foreach piece $pieces {
        lassign $piece start end source level f
        while {$x < $end} {
            lappend t $x
            lappend p [expr {1.8 + 0.5 * sin($phase)}]
            lappend n [expr {1.8 - 0.5 * sin($phase)}]
            set phase [expr {$phase + 2.0 * acos(-1) * $f * 4e-12}]
            set x [expr {$x + 4e-12}]
        }
    }
    set measured [closein::levels $t $p $n [lmap piece $pieces {lrange $piece 0 3}]]
    gen::all [gen::near [expr {[lindex $measured 1 2] - [lindex $measured 0 2]}] 2e5 1e3] \
        [gen::near [lindex $measured 2 2] 2.5e9 1e3] [gen::near [lindex $measured 1 3] 0 1e3]
} -result ok

# phase noise sum, worked by hand at 10 kHz, 2 df^2 = 2e8:
#   m1:   2 halves x (5e6 Hz/V)^2 x 4e-15 V^2/Hz      = 2e-1  / 2e8 = 1e-9
#   var:  2 halves x (4e11 Hz/A)^2 x 1.6e-23 A^2/Hz   = 5.12  / 2e8 = 2.56e-8
#   rail: 1 x (1.3e8 Hz/V)^2 x 5e-19 V^2/Hz           = 8.45e-3 / 2e8 = 4.225e-11
#   total 2.664225e-8, 10 log10 = -75.7442; shares 3.7534%, 96.0880%, 0.1586%
test closein-4.1 {known sensitivities and densities give the known sum} -body {
    set sum [closein::sum {m1 {5e6 2 4e-15} var {4e11 2 1.6e-23} rail {1.3e8 1 5e-19}} 1e4]
    gen::all [gen::near [dict get $sum dbchz] -75.7442 1e-3] \
        [gen::near [dict get $sum shares m1] 0.037534 1e-5] [gen::near [dict get $sum shares var] 0.960880 1e-5] \
        [gen::near [dict get $sum shares rail] 0.001586 1e-5]
} -result ok

test closein-4.2 {a source without a density fails} -body {
    closein::sum {m1 {5e6 2 {}}} 1e4
} -returnCodes error -result {m1 has no sensitivity or density}

# share of one source below a group's, from the sum above: 10 log10((1e-9 + 4.225e-11) / 2.56e-8)
test closein-4.3 {a source's share below the core's} -body {
    set sum [closein::sum {m1 {5e6 2 4e-15} var {4e11 2 1.6e-23} rail {1.3e8 1 5e-19}} 1e4]
    gen::near [closein::below [dict get $sum shares] {m1 rail} var] -13.9027 1e-3
} -result ok

test closein-4.4 {a core source missing from the sum fails} -body {
    closein::below {m1 0.5 var 0.5} {m1 m3} var
} -returnCodes error -result {no share of m3}

# carrier part, worked by hand at 2.44 GHz, where the coil gives gll = 1.61444 mS and
# ql = 10.1006 (noise-1.3):
#   carrier band 4 k 300 K gll = 2.67477e-23 A^2/Hz, so the thermal factor is 2
#   1 V across gll: P = gll / 2 = 8.0722e-4 W, and 2 F k T / P = 2.05245e-17
#   10 kHz:  (2.44e9 / (2 * 10.1006 * 1e4))^2 = 12078.5^2 = 1.45889e8
#            2.05245e-17 * 1.45889e8 = 2.99430e-9, 10 log10 = -85.237
#   100 kHz: a hundredth of that, -105.237
proc carrier_band {density} {
    set freqs {2.3e9 2.4e9 2.5e9}
    list $freqs [lrepeat 3 [expr {2.0 * sqrt($density)}]]
}

test closein-6.1 {known carrier band and amplitude give the known 1/f^2 part} -body {
    set part [closein::carrier {*}[carrier_band 2.67477e-23] 2.44e9 1.0 300.0 {1e4 1e5}]
    gen::all [gen::near [dict get $part factor] 2.0 1e-5] [gen::near [dict get $part 1e4] -85.237 1e-3] \
        [gen::near [dict get $part 1e5] -105.237 1e-3]
} -result ok

# with a carrier band a millionth of the thermal noise, the part moves with the temperature
# alone, by 10 log10(358.15 / 300.15) = 0.76727 dB from 27 to 85 C
test closein-6.2 {the temperature reaches the carrier part} -body {
    set band [carrier_band 2.67477e-29]
    set room [closein::carrier {*}$band 2.44e9 1.0 300.15 1e4]
    set hot [closein::carrier {*}$band 2.44e9 1.0 358.15 1e4]
    gen::near [expr {[dict get $hot 1e4] - [dict get $room 1e4]}] 0.76727 1e-4
} -result ok

test closein-6.3 {a dead carrier fails} -body {
    closein::carrier {*}[carrier_band 2.67477e-23] 2.44e9 0.0 300.0 1e4
} -returnCodes error -result {no carrier power at 0 V}

test closein-6.4 {a carrier band outside the sweep fails} -body {
    closein::carrier {*}[carrier_band 2.67477e-23] 2.0e9 1.0 300.0 1e4
} -returnCodes error -match glob -result {no noise point within 10% of*}

# total, worked by hand: 10^-7.65 + 10^-8.49 = 2.23872e-8 + 3.23594e-9 = 2.56232e-8,
# 10 log10 = -75.9137
test closein-6.5 {known carrier part and sum give the known total} -body {
    gen::all [gen::near [closein::total -76.5 -84.9] -75.9137 1e-4] \
        [gen::near [closein::total -84.9 -76.5] -75.9137 1e-4] [gen::near [closein::total -80.0 -80.0] -76.9897 1e-4]
} -result ok

foreach {case part} {empty {} text abc nan NaN infinite Inf negative -Inf} {
    test closein-6.6-$case "a $case part fails" -body {
        closein::total -76.5 $part
    } -returnCodes error -result "phase noise part \"$part\" is not a finite number"
}

test closein-6.7 {a total without parts fails} -body {
    closein::total
} -returnCodes error -result {no phase noise part to add}

# records

proc record {path {drop {}}} {
    set freqs {}
    for {set k 0} {$k <= 30} {incr k} {
        lappend freqs [expr {1e3 * 10 ** ($k / 10.0)}]
    }
    set names {frequency inoise_spectrum onoise_spectrum}
    set vectors [list $freqs [lrepeat 31 10e-9] [lrepeat 31 1e-12]]
    set keep [lsearch -all -not -exact $names $drop]
    gen::raw $path {Noise Spectral Density Curves} [lmap k $keep {lindex $names $k}] [lmap k $keep {lindex $vectors $k}]
}

test closein-5.1 {gate-referred density of a device alone} -body {
    set dir [gen::tempdir]
    set density [closein::density [record [file join $dir m1.raw]] inoise_spectrum]
    file delete -force $dir
    gen::all [gen::near [dict get $density 1e4] 1e-16 1e-22] [gen::near [dict get $density 1e5] 1e-16 1e-22]
} -result ok

test closein-5.2 {a truncated record fails} -body {
    set dir [gen::tempdir]
    set path [record [file join $dir m1.raw]]
    gen::store $path [string range [gen::bytes $path] 0 end-40]
    set status [catch {closein::density $path inoise_spectrum} message]
    file delete -force $dir
    list $status [string match "*truncated*" $message]
} -result {1 1}

test closein-5.3 {a garbled record fails} -body {
    set dir [gen::tempdir]
    set path [record [file join $dir m1.raw]]
    gen::store $path [string map {{No. Points: 31} {No. Points: x1}} [gen::bytes $path]]
    set status [catch {closein::density $path inoise_spectrum} message]
    file delete -force $dir
    list $status [string match "*bad No. Points*" $message]
} -result {1 1}

test closein-5.4 {a record without its vector fails} -body {
    set dir [gen::tempdir]
    set status [catch {closein::density [record [file join $dir m1.raw] inoise_spectrum] inoise_spectrum} message]
    file delete -force $dir
    list $status [string match "*no vector inoise_spectrum*" $message]
} -result {1 1}

cleanupTests
