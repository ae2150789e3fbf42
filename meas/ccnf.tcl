source [file join [file dirname [info script]] lib.tcl]

meas::run ccnf {
    set suppressions {}
    foreach site {t s} {
        meas::attempt {
            foreach mode {free held} {
                set name ccnf_${site}_$mode
                set data [raw::load [meas::path $name.raw]]
                if {[catch {
                    ccnf::analyse [raw::vector $data time] [raw::vector $data v(tank_p)] \
                        [raw::vector $data v(tank_n)] [raw::vector $data v(inj)]
                } result($mode)]} {
                    error "$name: $result($mode)"
                }
            }
            if {[catch {ccnf::site $result(held) $result(free)} figures]} {
                error "site $site: $figures"
            }
            meas::print held_hz_per_ua_$site [dict get $figures held]
            meas::print ccnf_hz_per_ua_$site [dict get $figures ccnf]
            meas::print resolution_hz_per_ua_$site [dict get $figures resolution]
            meas::print suppression_${site}_db [dict get $figures suppression]
            meas::print bound_$site [dict get $figures bound]
            dict set suppressions $site [dict get $figures suppression]
        }
    }

    if {[dict size $suppressions] == 2} {
        meas::print suppression_db [lindex [pick::lowest $suppressions] 1]
    }
}
