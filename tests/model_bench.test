package require tcltest
namespace import ::tcltest::*

set tests [file dirname [file normalize [info script]]]
source [file join $tests cases gen.tcl]
source [file join $tests cases model_gen.tcl]
source [file join [file dirname $tests] meas model_analysis.tcl]
source [file join [file dirname $tests] meas channel_analysis.tcl]

set dir [gen::tempdir]
set pi [expr {acos(-1)}]

# resonance of 4 nH with 6.132 ohm in series across c, written out here rather than taken from the library
proc resonance {c} {
    expr {sqrt(1.0 / (4e-9 * $c) - (6.132 / 4e-9) ** 2) / (2.0 * acos(-1))}
}

# capacitance from a settled tank

test model-cap-1 {1.1 pF reads back within 0.1% from a settled differential sine} -body {
    set f [resonance 1.1e-12]
    set run [model::block [gen::model_tank [file join $dir tank.raw] $f {expr {0.45}}]]
    gen::all [gen::near [dict get $run cap] 1.1e-12 1.1e-15] \
        [gen::near [dict get $run f] $f [expr {1e-4 * $f}]] \
        [gen::near [dict get $run amplitude] 0.9 1e-3]
} -result ok

# the lossless formula reads 0.9 pF as 7.7 fF more, and the loss with the wrong sign as 7.7 fF less
test model-cap-2 {the coil loss enters with its sign} -body {
    set f [resonance 0.9e-12]
    set lossless [expr {1.0 / (4e-9 * (2.0 * acos(-1) * $f) ** 2)}]
    gen::all [gen::near [model::cap $f] 0.9e-12 1e-18] \
        [gen::near [expr {$lossless - [model::cap $f]}] 7.7e-15 0.1e-15]
} -result ok

test model-cap-3 {capacitance and frequency invert each other} -body {
    gen::all [gen::near [model::frequency [model::cap 2.4e9]] 2.4e9 1.0] \
        [gen::near [model::frequency 1.1e-12] [resonance 1.1e-12] 1.0]
} -result ok

test model-cap-4 {a capacitance too large for the coil loss has no resonance} -body {
    model::frequency 200e-12
} -returnCodes error -match glob -result {no resonance*}

# block results that must fail

test model-block-1 {a missing block result fails} -body {
    model::block [file join $dir none.raw]
} -returnCodes error -match glob -result {missing file*}

test model-block-2 {a truncated block result fails} -body {
    set data [gen::bytes [file join $dir tank.raw]]
    model::block [gen::store [file join $dir short.raw] [string range $data 0 end-500]]
} -returnCodes error -match glob -result {*truncated*}

test model-block-3 {an amplitude still growing 1% over a window fails the settle check} -body {
    model::block [gen::model_tank [file join $dir growing.raw] 2.4e9 {expr {0.45 * (1.0 + 1e6 * $x)}}]
} -returnCodes error -match glob -result {growing.raw: not settled: amplitude moves 0.98% between the last two windows}

test model-block-4 {an amplitude growing 0.2% over a window passes} -body {
    set run [model::block [gen::model_tank [file join $dir slow.raw] 2.4e9 {expr {0.45 * (1.0 + 0.2e6 * $x)}}]]
    gen::near [dict get $run f] 2.4e9 2.4e5
} -result ok

test model-block-5 {a decaying amplitude fails as well} -body {
    model::block [gen::model_tank [file join $dir decay.raw] 2.4e9 {expr {0.45 * exp(-$x / 2e-6)}}]
} -returnCodes error -match glob -result {decay.raw: not settled: amplitude moves *}

test model-block-6 {a tank that is not running fails} -body {
    model::block [gen::model_tank [file join $dir dead.raw] 2.4e9 {expr {0.01}}]
} -returnCodes error -match glob -result {dead.raw: not settled: *}

# start-up

# the envelope reaches 90% at 25 + 2 ln 9 ns; vdd_en crosses half its level at 5.05 ns
test model-startup-1 {start-up from the enable edge to 90% of the settled amplitude} -body {
    set path [gen::model_tank [file join $dir startup.raw] 2.4e9 \
        {expr {0.45 / (1.0 + exp(-($x - 25e-9) / 2e-9))}} enable 5e-9 length 70e-9]
    gen::near [model::startup $path] [expr {(25.0 + 2.0 * log(9) - 5.05) * 1e-9}] 0.3e-9
} -result ok

test model-startup-2 {a start-up that never settles fails} -body {
    set path [gen::model_tank [file join $dir late.raw] 2.4e9 \
        {expr {0.45 / (1.0 + exp(-($x - 45e-9) / 4e-9))}} enable 5e-9 length 60e-9]
    model::startup $path
} -returnCodes error -match glob -result {late.raw: not settled*}

# admittance

test model-ac-1 {capacitance from the admittance at the oscillation frequency} -body {
    set path [gen::model_admittance [file join $dir ac.raw] 0.93e-12]
    gen::near [model::ac $path 2.389e9] 0.93e-12 1e-18
} -result ok

test model-ac-2 {a frequency outside the sweep fails} -body {
    model::ac [file join $dir ac.raw] 6e9
} -returnCodes error -match glob -result {*outside the sweep}

# coefficients, steps and interpolation

test model-slope-1 {slope keeps the sign of a downward step} -body {
    gen::all [gen::near [model::slope 1.0e-12 1.01e-12 0.1] 1e-13 1e-20] \
        [gen::near [model::slope 1.0e-12 1.01e-12 -0.1] -1e-13 1e-20]
} -result ok

test model-step-1 {steps go up unless they would pass the top of the range} -body {
    list [model::step 1.8 0.1 1.9] [model::step 1.7 0.1 1.9] [model::step 1.9 0.1 1.9] \
        [model::step -20 20 85] [model::step 85 20 85]
} -result {0.1 0.1 -0.1 20 -20}

# C = 1 pF - 0.1 pF/V^2 v^2 at 0.2 V steps: second differences of 8 fF, a bound of 1 fF
test model-interp-1 {interpolation bound from the second differences} -body {
    set caps [lmap v {0.2 0.4 0.6 0.8} {expr {1e-12 - 0.1e-12 * $v * $v}}]
    set c [lindex $caps 2]
    set expected [expr {100.0 * abs([resonance [expr {$c + 1e-15}]] / [resonance $c] - 1.0)}]
    gen::all [gen::near [model::interp $caps] $expected [expr {1e-3 * $expected}]] \
        [gen::near $expected 0.052 0.002]
} -result ok

test model-interp-2 {a linear table needs no interpolation margin} -body {
    gen::near [model::interp {1.0e-12 0.98e-12 0.96e-12 0.94e-12}] 0.0 1e-9
} -result ok

# worst error

test model-error-1 {the worst error wins, worst first} -body {
    set model {b0_lo 2.412e9 b0_hi 2.6026e9 b1_lo 2.25e9 b1_hi 2.44e9}
    set reference {b0_lo 2.4e9 b0_hi 2.6e9 b1_lo 2.25e9 b1_hi 2.44e9}
    gen::near [model::mismatch $model $reference] 0.5 1e-9
} -result ok

test model-error-2 {the worst error wins, worst last and below the reference} -body {
    set model {b0_lo 2.4024e9 b0_hi 2.6e9 b1_lo 2.25e9 b1_hi 2.4278e9}
    set reference {b0_lo 2.4e9 b0_hi 2.6e9 b1_lo 2.25e9 b1_hi 2.44e9}
    gen::near [model::mismatch $model $reference] 0.5 1e-9
} -result ok

test model-error-3 {a band end without a model value fails} -body {
    model::mismatch {b0_lo 2.4e9} {b0_lo 2.4e9 b0_hi 2.6e9}
} -returnCodes error -result {no model value for b0_hi}

# parameter file

set params [dict create corner tt inductance 4e-9 resistance 6.132 vdd0 1.8 temp0 27 \
    vtune {0.2 0.4 0.6 0.8 1.0 1.2 1.4 1.6} \
    cap0 {1.098e-12 1.083e-12 1.028e-12 0.956e-12 0.921e-12 0.913e-12 0.911e-12 0.911e-12} \
    cap1 {1.241e-12 1.227e-12 1.172e-12 1.098e-12 1.064e-12 1.057e-12 1.056e-12 1.056e-12} \
    amp0 {0.864 0.875 0.911 0.923 0.921 0.921 0.921 0.921} \
    amp1 {0.771 0.779 0.809 0.824 0.824 0.824 0.824 0.824} \
    dcap_dvdd0 {1.09e-14 -1.59e-14} dcap_dvdd1 {1.26e-14 -1.35e-14} \
    dcap_dtemp0 {1.23e-16 1.19e-16} dcap_dtemp1 {1.35e-16 1.29e-16} \
    damp_dvdd0 {0.1635 0.1972} damp_dvdd1 {0.1613 0.1901} \
    damp_dtemp0 {-0.00133 -0.00132} damp_dtemp1 {-0.00134 -0.00135} \
    startup0 {13.3e-9 12.1e-9} startup1 {14.0e-9 13.1e-9} lo_gain 0.3495 lo_cm 1.404]
set order [list corner inductance resistance vdd0 temp0 points vtune cap0 cap1 amp0 amp1 \
    dcap_dvdd0 dcap_dvdd1 dcap_dtemp0 dcap_dtemp1 damp_dvdd0 damp_dvdd1 damp_dtemp0 damp_dtemp1 \
    startup0 startup1 lo_gain lo_cm]

proc lines {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    split [string trimright $text] \n
}

test model-params-1 {the written file has its title and the keys in order} -body {
    set path [model::write [file join $dir written.par] $params]
    set keys [lmap line [lrange [lines $path] 1 end] {lindex $line 0}]
    list [lindex [lines $path] 0] [expr {$keys eq $order}]
} -result {{tetlo_vco_params 1} 1}

test model-params-2 {the written file reads back with its values} -body {
    set back [model::read [file join $dir written.par]]
    set misses {}
    dict for {key value} $params {
        foreach a $value b [dict get $back $key] {
            if {$key eq "corner" ? $a ne $b : abs($a - $b) > 1e-8 * abs($a)} {
                lappend misses $key
            }
        }
    }
    list [dict keys $back] [dict get $back points] [lsort -unique $misses]
} -result [list $order 8 {}]

test model-params-3 {a hand-written file with comments and blank lines reads} -body {
    set back [model::read [file join $tests cases model_params.par]]
    list [dict get $back corner] [dict get $back points] [dict get $back cap1] [dict get $back lo_cm]
} -result {ss_cold 3 {1.24e-12 1.14e-12 1.06e-12} 1.4}

test model-params-4 {two rows out of order fail} -body {
    set text [lines [file join $dir written.par]]
    set swapped [lreplace $text 10 11 [lindex $text 11] [lindex $text 10]]
    set path [gen::store [file join $dir swapped.par] [join $swapped \n]]
    model::read $path
} -returnCodes error -match glob -result {*"amp1" where amp0 was expected}

test model-params-5 {a truncated file fails} -body {
    set path [gen::store [file join $dir cut.par] [join [lrange [lines [file join $dir written.par]] 0 end-2] \n]]
    model::read $path
} -returnCodes error -match glob -result {*truncated, no lo_gain row}

test model-params-6 {a row one value short fails} -body {
    set text [lines [file join $dir written.par]]
    set path [gen::store [file join $dir short.par] [join [lreplace $text 8 8 [lrange [lindex $text 8] 0 end-1]] \n]]
    model::read $path
} -returnCodes error -match glob -result {*cap0 has 7 values, not 8}

test model-params-7 {a non-positive capacitance fails} -body {
    set text [lines [file join $dir written.par]]
    set path [gen::store [file join $dir negative.par] [join [lreplace $text 9 9 [lreplace [lindex $text 9] 3 3 -1e-12]] \n]]
    model::read $path
} -returnCodes error -match glob -result {*cap1 value -1e-12 is not positive}

test model-params-8 {a missing file fails} -body {
    model::read [file join $dir none.par]
} -returnCodes error -match glob -result {missing file*}

test model-params-9 {the writer refuses a table of the wrong length} -body {
    model::write [file join $dir bad.par] [dict set params amp1 {0.7 0.8}]
} -returnCodes error -result {amp1 has 2 values, not 8}

# harness results, headers and decks

test model-results-1 {harness lines keyed by band and vtune} -body {
    set path [gen::store [file join $dir freq.txt] \
        "0 0.2000 1.8000 27.0000 2.388602365e+09 8.639026e-01 2.388602365e+09\n1 1.0000 1.8000 27.0000 2.427156525e+09 8.236768e-01 2.427156525e+09\n"]
    set result [model::results $path]
    list [dict get $result 0 0.2] [dict get $result 1 1.0]
} -result {2.388602365e+09 2.427156525e+09}

test model-results-2 {a garbled harness line fails} -body {
    model::results [gen::store [file join $dir garbled.txt] "0 0.2000 1.8000 27.0000 2.3886e+09\n"]
} -returnCodes error -match glob -result {*unparsable line*}

test model-results-3 {the model's own freq column} -body {
    set path [gen::store [file join $dir freq.txt] \
        "0 0.3000 1.8000 27.0000 2.398000012e+09 8.6e-01 2.397983712e+09\n1 1.5000 1.8000 27.0000 2.435360004e+09 7.4e-01 2.435363712e+09\n"]
    set result [model::results $path 6]
    list [dict get $result 0 0.3] [dict get $result 1 1.5]
} -result {2.397983712e+09 2.435363712e+09}

# hold levels

test model-hold-1 {hold level tokens} -body {
    lmap v {0.3 1.5} {model::hold $v}
} -result {h0p3 h1p5}

test model-hold-2 {the hold error is the worst of the four, as at the band ends} -body {
    set model {b0_h0p3 2.3976e9 b0_h1p5 2.6052e9 b1_h0p3 2.256e9 b1_h1p5 2.435e9}
    set reference {b0_h0p3 2.4e9 b0_h1p5 2.6e9 b1_h0p3 2.256e9 b1_h1p5 2.435e9}
    gen::near [model::mismatch $model $reference] 0.2 1e-9
} -result ok

# With band 0 at 2398 to 2617 MHz and band 1 at 2256 to 2435 MHz, band 1 takes the channels up to
# 2416 MHz and band 0 the rest. At 2416 MHz the margins are 19 (band 1) and 18 MHz, at 2417 MHz
# 18 and 19 MHz, and every other channel has more, so the coverage is 19 MHz. The overlap is
# 2435 - 2398 = 37 MHz.
test model-hold-3 {overlap and coverage at the hold levels} -body {
    set reach {0 {2398e6 2617e6} 1 {2256e6 2435e6}}
    list [expr {1e-6 * [channel::overlap $reach]}] [expr {1e-6 * [channel::coverage $reach]}]
} -result {37.0 19.0}

# a 10 MHz gap from 2420 to 2430 MHz: 2425 MHz lies 5 MHz outside both bands
test model-hold-4 {a gap between the bands gives a negative overlap and coverage} -body {
    set reach {0 {2430e6 2600e6} 1 {2300e6 2420e6}}
    list [expr {1e-6 * [channel::overlap $reach]}] [expr {1e-6 * [channel::coverage $reach]}]
} -result {-10.0 -5.0}

# 2480 MHz is 3 MHz above band 0's top and 2402 MHz 2 MHz below band 1's bottom
test model-hold-5 {the coverage runs from 2402 to 2480 MHz} -body {
    list [expr {1e-6 * [channel::coverage {0 {2420e6 2477e6} 1 {2404e6 2450e6}}]}] \
        [expr {1e-6 * [channel::coverage {0 {2420e6 2490e6} 1 {2404e6 2450e6}}]}]
} -result {-3.0 -2.0}

test model-retemp-1 {the header copy has its temperature changed and nothing else} -body {
    set header [gen::store [file join $dir header.spice] ".option seed=1\n.temp 27\n.param vdd=1.8\n"]
    set copy [model::retemp $header [file join $dir warm.spice] 47]
    gen::bytes $copy
} -result ".option seed=1\n.temp 47\n.param vdd=1.8\n"

test model-retemp-2 {a header without its temperature line fails} -body {
    set header [gen::store [file join $dir plain.spice] ".option seed=1\n"]
    model::retemp $header [file join $dir warm.spice] 47
} -returnCodes error -result {plain.spice has 0 .temp lines, not one}

test model-deck-1 {a template field left unfilled fails} -body {
    set template [gen::store [file join $dir template.spice] "title\n.include @header@\n@control@\n.end\n"]
    model::deck $template {header h.spice}
} -returnCodes error -result {template.spice: field @control@ is not filled}

test model-token-1 {tuning point tokens} -body {
    lmap v {0.2 1.0 1.6 0.3} {model::token $v}
} -result {v0p2 v1p0 v1p6 v0p3}

file delete -force $dir
cleanupTests
