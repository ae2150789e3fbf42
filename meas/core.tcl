source [file join [file dirname [info script]] bench.tcl]
source [file join [file dirname [info script]] raw.tcl]
source [file join [file dirname [info script]] pick.tcl]
source [file join [file dirname [info script]] negres_analysis.tcl]

# worst of both bands and both vtune ends
meas::run core {
    set ratios {}
    foreach tag {b0_v0.2 b0_v1.6 b1_v0.2 b1_v1.6} {
        meas::attempt {
            set data [raw::load [meas::path core_$tag.raw]]
            set y [dict create]
            foreach name {ydiff_ip ydiff_pass ycm_ip} {
                dict set y $name [list [raw::vector $data $name] [raw::imag $data $name]]
            }
            if {[catch {negres::analyse [raw::vector $data frequency] {*}[dict values $y]} result]} {
                error "core_$tag.raw: $result"
            }
            meas::print ratio_$tag [dict get $result ratio]
            meas::print gcm_${tag}_ms [expr {1e3 * [dict get $result gcm]}]
            dict set ratios $tag [dict get $result ratio]
        }
    }

    if {[dict size $ratios] == 4} {
        meas::print negres_ratio [lindex [pick::lowest $ratios] 1]
    }
}
