source [file join [file dirname [info script]] bench.tcl]
source [file join [file dirname [info script]] raw.tcl]
source [file join [file dirname [info script]] ccnf_analysis.tcl]

proc ccnf::probes {data} {
    foreach half {p n} {
        foreach node {s t g} {
            set v($node$half) [raw::vector $data v(xdut.xcore.${node}_$half)]
        }
    }
    dict create \
        rr [lmap sp $v(sp) tp $v(tp) sn $v(sn) tn $v(tn) {expr {0.5 * ($sp - $tp + $sn - $tn)}}] \
        s [lmap sp $v(sp) sn $v(sn) {expr {0.5 * ($sp + $sn)}}] \
        g [lmap gp $v(gp) gn $v(gn) {expr {0.5 * ($gp + $gn)}}]
}

meas::run ccnf {
    # the sources are the judged site; the tail is printed beside it and gates nothing
    foreach site {s t} {
        set body {
            foreach mode {free held} {
                set name ccnf_${site}_$mode
                set data [raw::load [meas::path $name.raw]]
                if {[catch {
                    ccnf::analyse [raw::vector $data time] [raw::vector $data v(tank_p)] \
                        [raw::vector $data v(tank_n)] [raw::vector $data v(inj)] [ccnf::probes $data]
                } result($mode)]} {
                    error "$name: $result($mode)"
                }
                dict for {quantity shift} [dict get $result($mode) shifts] {
                    set label [expr {$quantity eq "amplitude" ? "amp" : $quantity}]
                    meas::print ${label}_uv_per_ua_${site}_$mode [expr {1e6 * $shift}]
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
            meas::print upper_bound_$site [dict get $figures upper]
            if {$site eq "s"} {
                meas::print suppression_db [dict get $figures suppression]
            }
        }
        if {$site eq "s"} {
            meas::attempt $body
        } elseif {[catch $body message]} {
            puts "note: tail site not judged, $message"
        }
    }
}
