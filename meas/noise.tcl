source [file join [file dirname [info script]] lib.tcl]

meas::run noise {
    set data [raw::load [meas::path noise_carrier.raw]]
    set t [raw::vector $data time]
    set p [raw::vector $data v(tank_p)]
    set n [raw::vector $data v(tank_n)]

    # settled carrier
    set gate [osc::settled $t $p $n]
    set f0 [osc::frequency $t [osc::diff $p $n] [dict get $gate middle] [dict get $gate end]]
    set tank [noise::tank $f0]
    set gll [dict get $tank gll]
    set ql [dict get $tank ql]
    set power [expr {[dict get $gate differential] ** 2 * $gll / 2.0}]

    foreach mode {ccnf held} {
        set data [raw::load [meas::path noise_$mode.raw]]
        set spectrum($mode) [noise::spectrum [raw::vector $data frequency] \
            [raw::vector $data onoise_spectrum] $f0 $gll]
    }

    foreach {label offset} {1mhz 1e6 10khz 1e4} {
        foreach mode {ccnf held} suffix {{} _held} {
            meas::print pn_${label}${suffix}_dbchz [noise::leeson $offset $f0 $ql $power \
                [dict get $spectrum($mode) factor] [dict get $spectrum($mode) corner]]
        }
    }
    meas::print ccnf_noise_db \
        [noise::ratio [dict get $spectrum(held) s_10k] [dict get $spectrum(ccnf) s_10k]]
    meas::print estimate 1
}
