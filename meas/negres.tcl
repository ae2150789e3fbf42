source [file join [file dirname [info script]] bench.tcl]
source [file join [file dirname [info script]] raw.tcl]
source [file join [file dirname [info script]] pick.tcl]
source [file join [file dirname [info script]] negres_analysis.tcl]

meas::run negres {
    set ratios {}
    set conductances {}
    foreach band {0 1} {
        foreach vtune {0.2 1.6} {
            meas::attempt {
                set tag b${band}_v$vtune
                set data [raw::load [meas::path negres_$tag.raw]]
                foreach name {ydiff_ip ydiff_pass ycm_ip} {
                    set y($name) [list [raw::vector $data $name] [raw::imag $data $name]]
                }
                if {[catch {
                    negres::analyse [raw::vector $data frequency] $y(ydiff_ip) $y(ydiff_pass) $y(ycm_ip)
                } result]} {
                    error "negres_$tag.raw: $result"
                }
                meas::print ratio_$tag [dict get $result ratio]
                meas::print fd_${tag}_ghz [expr {1e-9 * [dict get $result fd]}]
                meas::print gcm_${tag}_ms [expr {1e3 * [dict get $result gcm]}]
                dict set ratios $tag [dict get $result ratio]
                dict set conductances $tag [dict get $result gcm]
            }
        }
    }

    if {[dict size $ratios] == 4} {
        meas::print ratio [lindex [pick::lowest $ratios] 1]
        meas::print gcm_ms [expr {1e3 * [lindex [pick::lowest $conductances] 1]}]
    }
}
