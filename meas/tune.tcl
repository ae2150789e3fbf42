source [file join [file dirname [info script]] bench.tcl]
source [file join [file dirname [info script]] raw.tcl]
source [file join [file dirname [info script]] wave.tcl]
source [file join [file dirname [info script]] tune_analysis.tcl]

meas::run tune {
    set complete 1
    set oxides {}
    set plates {}
    foreach band {0 1} {
        set ends($band) {}
        foreach vtune {0.2 1.6} {
            set ok [meas::attempt {
                set name tune_b${band}_v$vtune
                set data [raw::load [meas::path $name.raw]]
                set t [raw::vector $data time]
                set p [raw::vector $data v(tank_p)]
                set n [raw::vector $data v(tank_n)]
                if {[catch {wave::settled $t $p $n} gate]} {
                    error "$name: $gate"
                }
                set f [wave::frequency $t [wave::diff $p $n] [dict get $gate middle] [dict get $gate end]]
                set stress [tune::stress $data]
                meas::print f_b${band}_v${vtune}_ghz [expr {1e-9 * $f}]
                meas::print var_oxide_b${band}_v${vtune}_v [dict get $stress oxide]
                meas::print plate_min_b${band}_v${vtune}_v [dict get $stress plate]
                lappend ends($band) $f
                lappend oxides [dict get $stress oxide]
                lappend plates [dict get $stress plate]
            }]
            set complete [expr {$complete && $ok}]
        }
    }

    if {$complete} {
        meas::print bottom_ghz [expr {1e-9 * [band::bottom $ends(0) $ends(1)]}]
        meas::print top_ghz [expr {1e-9 * [band::top $ends(0) $ends(1)]}]
        meas::print overlap_mhz [expr {1e-6 * [band::overlap $ends(0) $ends(1)]}]
        meas::print var_oxide_max_v [pick::max $oxides]
        meas::print plate_min_v [pick::min $plates]
    }
}
