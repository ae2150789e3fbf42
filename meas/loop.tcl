source [file join [file dirname [info script]] bench.tcl]
source [file join [file dirname [info script]] raw.tcl]
source [file join [file dirname [info script]] loop_analysis.tcl]

meas::run loop {
    set modes {free held hold}
    foreach mode $modes {
        set data [raw::load [meas::path loop_$mode.raw]]
        set freqs($mode) [raw::vector $data frequency]
        set h($mode) [list \
            [wave::diff [raw::vector $data v(s_p)] [raw::vector $data v(t_p)]] \
            [wave::diff [raw::imag $data v(s_p)] [raw::imag $data v(t_p)]]]
    }
    foreach mode [lrange $modes 1 end] {
        if {[llength $freqs(free)] != [llength $freqs($mode)]} {
            error "loop_free.raw and loop_$mode.raw have different sweeps"
        }
        foreach a $freqs(free) b $freqs($mode) {
            if {abs($a - $b) > 1e-9 * abs($a)} {
                error "loop_free.raw and loop_$mode.raw have different sweeps"
            }
        }
    }

    set loop [loop::analyse $freqs(free) $h(free) $h(held)]
    meas::print t_dc_db [dict get $loop dc]
    meas::print crossover_mhz [expr {1e-6 * [dict get $loop crossover]}]
    meas::print pm_deg [dict get $loop margin]
    meas::print hold_gain_pct [loop::hold_gain $freqs(free) $h(free) $h(held) $h(hold)]
    meas::print hold_gain_max_pct [loop::hold_gain_max $freqs(free) $h(free) $h(held) $h(hold)]
}
