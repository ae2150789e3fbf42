source [file join [file dirname [info script]] bench.tcl]
source [file join [file dirname [info script]] raw.tcl]
source [file join [file dirname [info script]] wave.tcl]
source [file join [file dirname [info script]] pick.tcl]

meas::run osc {
    set vdd [meas::setting SIGNOFF_VDD]
    set data [raw::load [meas::path osc.raw]]
    set t [raw::vector $data time]
    foreach node {en tank_p tank_n lo_p lo_n ibias} {
        set v($node) [raw::vector $data v($node)]
    }
    foreach node {g_p g_n s_p s_n} {
        set v($node) [raw::vector $data v(xdut.xcore.$node)]
    }
    set supply [wave::scale [raw::vector $data i(vdd)] -1.0]
    set iref [raw::vector $data i(vref)]

    # off state
    set off [wave::rise $t $v(en) [expr {0.1 * $vdd}]]
    if {$off <= 0.5e-9} {
        error "en reaches 10% of vdd before 0.5 ns, no off-state window"
    }
    set leakage [wave::diff $supply $iref]
    meas::print idd_off_ua [expr {1e6 * [wave::mean $t $leakage 0.5e-9 $off]}]
    meas::print ibias_off_v [wave::mean $t $v(ibias) 0.5e-9 $off]
    meas::print iref_ua [expr {1e6 * [wave::mean $t $iref 0.5e-9 $off]}]

    set enable [wave::rise $t $v(en) [expr {0.5 * $vdd}]]
    meas::print en_ns [expr {1e9 * $enable}]

    # running
    set gate [wave::settled $t $v(tank_p) $v(tank_n)]
    set middle [dict get $gate middle]
    set end [dict get $gate end]
    set tank [wave::diff $v(tank_p) $v(tank_n)]
    set lo [wave::diff $v(lo_p) $v(lo_n)]

    meas::print freq_ghz [expr {1e-9 * [wave::frequency $t $tank $middle $end]}]
    meas::print tank_amp_v [expr {min([dict get $gate amplitude_p], [dict get $gate amplitude_n])}]
    meas::print tank_phase_deg [dict get $gate phase]

    set final [wave::envelope $t $lo $middle $end]
    if {[llength $final] == 0} {
        error "no lo cycles in the last window"
    }
    set amplitude [expr {[tcl::mathop::+ {*}[lmap cycle $final {lindex $cycle 1}]] / [llength $final]}]
    meas::print lo_vpp [expr {2.0 * $amplitude}]
    lassign [wave::harmonics $t $lo $middle $end {2 3}] h2 h3
    meas::print h2_dbc $h2
    meas::print h3_dbc $h3

    # gate ramp, to 90% of the gate mean over whole periods of the last window
    lassign [wave::whole $t $tank $middle $end] ta tb
    foreach side {p n} {
        set ramp($side) [wave::ramp $t $v(g_$side) $enable $ta $tb]
    }
    meas::print gate_ramp_ns [expr {1e9 * ([pick::max [list $ramp(p) $ramp(n)]] - $enable)}]

    # switching-device stress
    # Each half is read from the end of its own gate ramp. Before that the drain sits at vdd
    # over a gate that is still low, which is the off-state stress and never exceeds vdd.
    set vdg {}
    set vds {}
    foreach side {p n} {
        lappend vdg [wave::largest $t $v(tank_$side) $v(g_$side) $ramp($side)]
        lappend vds [wave::largest $t $v(tank_$side) $v(s_$side) $ramp($side)]
    }
    meas::print m1_vdg_max_v [pick::max $vdg]
    meas::print m1_vds_max_v [pick::max $vds]

    meas::print idd_ma [expr {1e3 * [wave::mean $t $supply $ta $tb]}]

    # start-up from the lo envelope, crossings about the settled lo level
    lassign [wave::whole $t $lo $middle $end] ta tb
    set level [wave::mean $t $lo $ta $tb]
    set growth [wave::envelope $t $lo $enable $end $level [expr {0.1 * $amplitude}]]
    meas::print startup_ns [expr {1e9 * ([wave::reach $growth [expr {0.9 * $amplitude}]] - $enable)}]
}
