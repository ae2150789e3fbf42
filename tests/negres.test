package require tcltest
namespace import ::tcltest::*

set tests [file dirname [file normalize [info script]]]
source [file join $tests cases gen.tcl]
source [file join [file dirname $tests] meas raw.tcl]
source [file join [file dirname $tests] meas negres_analysis.tcl]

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
