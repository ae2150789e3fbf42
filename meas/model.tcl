source [file join [file dirname [info script]] bench.tcl]
source [file join [file dirname [info script]] model_analysis.tcl]
source [file join [file dirname [info script]] channel_analysis.tcl]
source [file join [file dirname [info script]] bandcal_analysis.tcl]

set points {0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0 1.1 1.2 1.3 1.4 1.5 1.6}
set ends {lo 0.2 hi 1.6}
set holds [list $channel::low $channel::high]
set bands {0 1}

proc transient {length live limit} {
    join [list "tran 2p $length" [model::live $live $limit]] \n
}

proc simulate {name template fields bands vtunes body vectors} {
    global dir base
    dict set fields control [model::control $name $bands $vtunes $body $vectors]
    model::spice $dir $name [model::deck benches/model/$template.spice [dict merge $base $fields]]
}

proc record {name band vtune} {
    global dir
    file join $dir ${name}_b${band}_v$vtune.raw
}

proc main {} {
    global dir base points ends holds bands
    set dir [meas::setting SIGNOFF_DIR]
    set corner [meas::setting SIGNOFF_CORNER]
    set vdd [meas::setting SIGNOFF_VDD]
    set temp [meas::setting SIGNOFF_TEMP]
    set header [meas::setting SIGNOFF_HEADER]
    set base [dict create header $header netlist [meas::setting SIGNOFF_NETLIST] params {}]
    set vtunes [dict values $ends]

    # capacitance and amplitude tables
    simulate block block {} $bands $points [transient 100n i(vdd) 1m] {v(tank_p) v(tank_n)}
    foreach band $bands {
        foreach vtune $points {
            set block($band,$vtune) [model::block [record block $band $vtune]]
        }
    }

    # supply and temperature steps toward the inside of the corner range
    set vdd_step [model::step $vdd 0.1 1.9]
    set temp_step [model::step $temp 20 85]
    simulate supply block [dict create params [format ".param vdd=%.4g" [expr {$vdd + $vdd_step}]]] \
        $bands $vtunes [transient 100n i(vdd) 1m] {v(tank_p) v(tank_n)}
    set warm [model::retemp $header [file join $dir header_temp.spice] [format %.4g [expr {$temp + $temp_step}]]]
    simulate temperature block [dict create header $warm] \
        $bands $vtunes [transient 100n i(vdd) 1m] {v(tank_p) v(tank_n)}

    # start-up and core admittance at the band ends, whole circuit at the band ends and hold levels
    simulate startup startup {} $bands $vtunes [transient 160n i(vdd) 1m] {v(vdd_en) v(tank_p) v(tank_n)}
    set admittance [join [list op [model::live i(vtp) 1m] "ac lin 401 1g 5g" \
        "let ydiff = (i(vtn) - i(vtp)) / 2" "settype notype ydiff"] \n]
    simulate ac ac {} $bands $vtunes $admittance ydiff
    simulate circuit circuit {} $bands [concat $vtunes $holds] [transient 100n i(vref) 100u] {v(tank_p) v(tank_n)}

    set params [dict create corner $corner inductance $model::inductance resistance $model::resistance \
        vdd0 $vdd temp0 $temp vtune $points]
    foreach band $bands {
        dict set params cap$band [lmap vtune $points {dict get $block($band,$vtune) cap}]
        dict set params amp$band [lmap vtune $points {dict get $block($band,$vtune) amplitude}]
        foreach {end vtune} $ends {
            set base_run $block($band,$vtune)
            set c [dict get $base_run cap]
            set a [dict get $base_run amplitude]
            set f [model::frequency $c]
            set name b${band}_$end
            foreach kind {supply temperature} step [list $vdd_step $temp_step] key {dvdd dtemp} {
                set stepped [model::block [record $kind $band $vtune]]
                set dc [model::slope $c [dict get $stepped cap] $step]
                set slope($key,$name) [model::slope $f [model::frequency [expr {$c + $dc * $step}]] $step]
                dict lappend params dcap_$key$band $dc
                dict lappend params damp_$key$band [model::slope $a [dict get $stepped amplitude] $step]
            }
            set startup($name) [model::startup [record startup $band $vtune]]
            dict lappend params startup$band $startup($name)
            set c_ac($name) [model::ac [record ac $band $vtune] [dict get $base_run f]]
            set circuit($name) [dict get [model::block [record circuit $band $vtune]] f]
        }
        foreach vtune $holds {
            set circuit(b${band}_[model::hold $vtune]) [dict get [model::block [record circuit $band $vtune]] f]
        }
    }

    # buffer driven by the band 0 oscillation at vtune 0.9
    set drive {}
    foreach key {f amplitude} {
        set values [lmap vtune $points {dict get $block(0,$vtune) $key}]
        lappend drive [wave::at $points $values 0.9]
    }
    lassign $drive frequency amplitude
    set fields [dict merge $base [dict create frequency $frequency amplitude $amplitude length 15n]]
    model::spice $dir buffer [model::deck benches/model/buffer.spice $fields]
    set buffer [model::buffer [file join $dir buffer.raw]]
    dict set params lo_gain [dict get $buffer gain]
    dict set params lo_cm [dict get $buffer cm]

    # the model in icarus, every 0.1 V
    set parameter_file [model::write [file join $dir tetlo_vco.par] $params]
    set written [model::read $parameter_file]
    set lines {}
    set steps {}
    for {set k 2} {$k <= 16} {incr k} {
        lappend steps [format %.1f [expr {$k / 10.0}]]
    }
    foreach band $bands {
        foreach vtune $steps {
            lappend lines "$vdd $temp $band $vtune"
        }
    }
    set channel [open [file join $dir model_points.txt] w]
    puts $channel [join $lines \n]
    close $channel
    set log [file join $dir icarus.log]
    if {[catch {exec iverilog -g2012 -o [file join $dir model.vvp] benches/model/run.sv model/tetlo_vco.sv \
            > $log 2>@1}]} {
        error "iverilog failed, see icarus.log"
    }
    set here [pwd]
    cd $dir
    try {
        set status [catch {exec vvp -n model.vvp >> $log 2>@1}]
    } finally {
        cd $here
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    if {$status || [regexp -nocase -line {^.*(error|fatal).*$} $text line]} {
        error "the model run failed, see icarus.log[expr {[info exists line] ? ": [string trim $line]" : ""}]"
    }
    set model [model::results [file join $dir model_freq.txt]]

    # figures
    set model_ends {}
    foreach band $bands {
        foreach {end vtune} $ends {
            if {![dict exists $model $band $vtune]} {
                error "no model result at band $band, vtune $vtune"
            }
            dict set model_ends b${band}_$end [dict get $model $band $vtune]
        }
    }
    set reference [dict create]
    foreach name [dict keys $model_ends] {
        dict set reference $name $circuit($name)
    }
    meas::print error_pct [model::mismatch $model_ends $reference]

    foreach band $bands {
        foreach {end vtune} $ends {
            set name b${band}_$end
            set run $block($band,$vtune)
            meas::print f_model_${name}_ghz [expr {1e-9 * [dict get $model_ends $name]}]
            meas::print f_circuit_${name}_ghz [expr {1e-9 * $circuit($name)}]
            meas::print c_ac_${name}_ff [expr {1e15 * $c_ac($name)}]
            meas::print c_tran_${name}_ff [expr {1e15 * ([dict get $run cap] - $model::loads)}]
            meas::print amp_${name}_v [dict get $run amplitude]
            meas::print startup_${name}_ns [expr {1e9 * $startup($name)}]
            meas::print fvdd_${name}_mhz_per_v [expr {1e-6 * $slope(dvdd,$name)}]
            meas::print ftemp_${name}_khz_per_c [expr {1e-3 * $slope(dtemp,$name)}]
        }
    }
    foreach band $bands {
        foreach vtune $points {
            meas::print f_block_b${band}_[model::token $vtune]_ghz [expr {1e-9 * [dict get $block($band,$vtune) f]}]
        }
        foreach vtune $steps {
            if {![dict exists $model $band $vtune]} {
                error "no model result at band $band, vtune $vtune"
            }
            meas::print f_model_b${band}_[model::token $vtune]_ghz [expr {1e-9 * [dict get $model $band $vtune]}]
        }
    }
    meas::print interp_pct [pick::max [list [model::interp [dict get $params cap0]] [model::interp [dict get $params cap1]]]]
    meas::print lo_gain [dict get $params lo_gain]

    # hold levels, model against the transistors
    set model_holds [dict create]
    set circuit_holds [dict create]
    foreach band $bands {
        foreach vtune $holds {
            if {![dict exists $model $band $vtune]} {
                error "no model result at band $band, vtune $vtune"
            }
            set name b${band}_[model::hold $vtune]
            dict set model_holds $name [dict get $model $band $vtune]
            dict set circuit_holds $name $circuit($name)
        }
    }
    foreach name [dict keys $circuit_holds] {
        meas::print f_circuit_${name}_ghz [expr {1e-9 * [dict get $circuit_holds $name]}]
        meas::print f_model_${name}_ghz [expr {1e-9 * [dict get $model_holds $name]}]
    }
    meas::print hold_error_pct [model::mismatch $model_holds $circuit_holds]

    # reach of the transistors at the hold levels
    set reach [dict create]
    foreach band $bands {
        dict set reach $band [lmap vtune $holds {dict get $circuit_holds b${band}_[model::hold $vtune]}]
    }
    meas::print hold_overlap_mhz [expr {1e-6 * [channel::overlap $reach]}]
    meas::print hold_coverage_mhz [expr {1e-6 * [channel::coverage $reach]}]

    # The tcl evaluation is checked against the model's freq output at every step first,
    # because the channel table inverts that evaluation.
    set outputs [model::results [file join $dir model_freq.txt] 6]
    foreach band $bands {
        foreach vtune $steps {
            set own [channel::at $written $band $vtune]
            set expected [dict get $outputs $band $vtune]
            if {abs($own - $expected) > 1e-8 * $expected} {
                error [format "channel table reads %.9e Hz at band %d, vtune %s, the model %.9e Hz" \
                    $own $band $vtune $expected]
            }
        }
    }

    # the calibration logic over every channel on this corner's parameters, and the channel table
    # in the band that it picks
    set folder [file join $dir calibration]
    file mkdir $folder
    set sweep [bandcal::run_sweep $parameter_file $folder]
    set table [channel::table $written]
    set differs 0
    foreach record [dict get $sweep records] {
        set mhz [dict get $record channel]
        set band [dict get $record band]
        if {![dict exists $table $mhz]} {
            error "the calibration sweep ran channel $mhz, which the channel table lacks"
        }
        if {$band != [dict get $table $mhz band]} {
            incr differs
            set vtune [channel::tune $written $band [expr {1e6 * $mhz}]]
            dict set table $mhz [dict create band $band vtune $vtune gain [channel::gain $written $band $vtune]]
        }
    }
    if {[llength [dict get $sweep records]] != [dict size $table]} {
        error "the calibration sweep ran [llength [dict get $sweep records]] channels, the table holds [dict size $table]"
    }
    meas::print cal_failures [dict get $sweep figures failures]
    meas::print cal_channels [dict get $sweep figures channels]
    meas::print cal_band_differs $differs
    dict for {mhz row} $table {
        meas::print channel_${mhz}_band [dict get $row band]
        meas::print channel_${mhz}_vtune_v [dict get $row vtune]
        meas::print channel_${mhz}_gain_mhz_per_v [expr {1e-6 * [dict get $row gain]}]
    }
    set summary [channel::summary $table]
    meas::print channel_vtune_min_v [dict get $summary vtune_min]
    meas::print channel_vtune_max_v [dict get $summary vtune_max]
    meas::print channel_vtune_margin_v [dict get $summary vtune_margin]
    meas::print channel_gain_min_mhz_per_v [expr {1e-6 * [dict get $summary gain_min]}]
    meas::print channel_gain_max_mhz_per_v [expr {1e-6 * [dict get $summary gain_max]}]
    meas::print channel_gain_spread [dict get $summary gain_spread]
}

if {[catch main message]} {
    puts "error: [string map {\n { }} $message]"
    exit 1
}
