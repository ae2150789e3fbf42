source [file join [file dirname [info script]] lib.tcl]

meas::run tune {
    set complete 1
    foreach band {0 1} {
        set ends($band) {}
        foreach vtune {0.2 1.6} {
            set ok [meas::attempt {
                set name tune_b${band}_v$vtune
                set data [raw::load [meas::path $name.raw]]
                set t [raw::vector $data time]
                set p [raw::vector $data v(tank_p)]
                set n [raw::vector $data v(tank_n)]
                if {[catch {osc::settled $t $p $n} gate]} {
                    error "$name: $gate"
                }
                set f [osc::frequency $t [osc::diff $p $n] [dict get $gate middle] [dict get $gate end]]
                meas::print f_b${band}_v${vtune}_ghz [expr {1e-9 * $f}]
                lappend ends($band) $f
            }]
            set complete [expr {$complete && $ok}]
        }
    }

    if {$complete} {
        meas::print bottom_ghz [expr {1e-9 * [band::bottom $ends(0) $ends(1)]}]
        meas::print top_ghz [expr {1e-9 * [band::top $ends(0) $ends(1)]}]
        meas::print overlap_mhz [expr {1e-6 * [band::overlap $ends(0) $ends(1)]}]
    }
}
