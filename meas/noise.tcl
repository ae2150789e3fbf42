source [file join [file dirname [info script]] lib.tcl]

meas::run noise {
    set path [meas::path noise.txt]
    if {![file isfile $path]} {
        error "missing file $path"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel

    set fields [dict create]
    foreach line $lines {
        if {[string trim $line] eq {}} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 2} {
            error "noise.txt: bad line \"$line\""
        }
        dict set fields {*}$words
    }
    foreach name {f0_hz ql ps_w s_10k_a2hz f_noise fc_hz s_10k_held_a2hz f_noise_held fc_held_hz} {
        if {![dict exists $fields $name]} {
            error "noise.txt: no $name"
        }
        set value [dict get $fields $name]
        if {![string is double -strict $value] || $value != $value || abs($value) > 1e300} {
            error "noise.txt: $name \"$value\" is not a number"
        }
        if {$value <= 0 && $name ni {fc_hz fc_held_hz}} {
            error "noise.txt: $name $value is not positive"
        }
        if {$value < 0} {
            error "noise.txt: $name $value is negative"
        }
        set $name $value
    }

    foreach {label offset} {1mhz 1e6 10khz 1e4} {
        meas::print pn_${label}_dbchz [noise::leeson $offset $f0_hz $ql $ps_w $f_noise $fc_hz]
        meas::print pn_${label}_held_dbchz \
            [noise::leeson $offset $f0_hz $ql $ps_w $f_noise_held $fc_held_hz]
    }
    meas::print ccnf_noise_db [noise::ratio $s_10k_held_a2hz $s_10k_a2hz]
    meas::print estimate 1
}
