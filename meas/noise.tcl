source [file join [file dirname [info script]] bench.tcl]
source [file join [file dirname [info script]] raw.tcl]
source [file join [file dirname [info script]] noise_analysis.tcl]

meas::run noise {
    set temperature [expr {[meas::setting SIGNOFF_TEMP] + 273.15}]
    set data [raw::load [meas::path noise_carrier.raw]]
    set t [raw::vector $data time]
    set p [raw::vector $data v(tank_p)]
    set n [raw::vector $data v(tank_n)]

    # settled carrier
    set gate [wave::settled $t $p $n]
    set f0 [wave::frequency $t [wave::diff $p $n] [dict get $gate middle] [dict get $gate end]]
    set tank [noise::tank $f0]
    set gll [dict get $tank gll]
    set ql [dict get $tank ql]
    set power [expr {[dict get $gate differential] ** 2 * $gll / 2.0}]

    foreach mode {ccnf held} {
        set data [raw::load [meas::path noise_$mode.raw]]
        set spectrum($mode) [noise::spectrum [raw::vector $data frequency] \
            [raw::vector $data onoise_spectrum] $f0 $gll $temperature]
    }

    foreach mode {ccnf held} suffix {{} _held} {
        set corner [dict get $spectrum($mode) corner]
        foreach {label offset} {1mhz 1e6 10khz 1e4} {
            meas::print pn_${label}${suffix}_dbchz \
                [noise::leeson $offset $f0 $ql $power [dict get $spectrum($mode) factor] $corner $temperature]
        }
        meas::print pn_1mhz_nofloor${suffix}_dbchz \
            [noise::leeson 1e6 $f0 $ql $power [dict get $spectrum($mode) thermal] $corner $temperature]
        meas::print flicker_corner${suffix}_khz [expr {1e-3 * $corner}]
        meas::print white_floor${suffix}_db \
            [expr {10.0 * log10(1.0 + [dict get $spectrum($mode) white] / [dict get $spectrum($mode) carrier])}]
    }
    meas::print ccnf_noise_db \
        [noise::ratio [dict get $spectrum(held) s_10k] [dict get $spectrum(ccnf) s_10k]]
    meas::print estimate 1
}
