source [file join [file dirname [info script]] lib.tcl]

meas::run loop {
    foreach mode {free held} {
        set data [raw::load [meas::path loop_$mode.raw]]
        set freqs($mode) [raw::vector $data frequency]
        set h($mode) [list \
            [osc::diff [raw::vector $data v(s_p)] [raw::vector $data v(t_p)]] \
            [osc::diff [raw::imag $data v(s_p)] [raw::imag $data v(t_p)]]]
    }
    if {[llength $freqs(free)] != [llength $freqs(held)]} {
        error "loop_free.raw and loop_held.raw have different sweeps"
    }
    foreach a $freqs(free) b $freqs(held) {
        if {abs($a - $b) > 1e-9 * abs($a)} {
            error "loop_free.raw and loop_held.raw have different sweeps"
        }
    }

    set loop [loop::analyse $freqs(free) $h(free) $h(held)]
    meas::print t_dc_db [dict get $loop dc]
    meas::print crossover_mhz [expr {1e-6 * [dict get $loop crossover]}]
    meas::print pm_deg [dict get $loop margin]
}
