source [file join [file dirname [info script]] bench.tcl]
source [file join [file dirname [info script]] model_analysis.tcl]
source [file join [file dirname [info script]] closein_analysis.tcl]

# sources in step order: kind, step (V, or V across the resistor's network for a current),
# segment length, and for a current the nets {into from} of its half
# Every step moves the tank amplitude, which the varactor gates rectify and follow with about
# 8 ns, and the bank plates settle with about 20 ns. Each segment ends with two 20 ns windows.
set sources {
    m1 {threshold 5e-3 80e-9}
    m3 {threshold 5e-3 80e-9}
    m1_ds {current 5e-3 120e-9 {source tank}}
    gate_load {current 5e-3 80e-9 {load vdd_en}}
    rd {current 5e-3 80e-9 {load gate}}
    rr {current 5e-3 80e-9 {source t}}
    rt {current 5e-3 80e-9 {t vss}}
    plate_bias {current 5e-3 140e-9 {plate vss}}
    var_bias {current 5e-3 100e-9 {var vss}}
    rail {rail 5e-3 100e-9}
}
set core_sources {m1 m3 gate_load rd rr rt}
set settle 150e-9
set window 20e-9
set offsets {10khz 1e4 100khz 1e5}

# tank coil, cut off for .noise
set coil {xcoil tank_p tank_n vdd tetlo_coil}
set cut [join {
    "rcoil_p tank_p coil_p 1e9 noisy=0"
    "rcoil_n tank_n coil_n 1e9 noisy=0"
    "xcoil coil_p coil_n vdd tetlo_coil"
    "rshunt_p tank_p vdd 1 noisy=0"
    "rshunt_n tank_n vdd 1 noisy=0"
} \n]

proc top {net} {
    global ports
    expr {$net in $ports || $net in {0 gnd} ? $net : "xcore.$net"}
}

proc write_file {path text} {
    set channel [open $path w]
    puts $channel $text
    close $channel
    return $path
}

# the netlist with tetlo_core replaced by the copy
proc replace_core {text core} {
    set result {}
    set inside 0
    set found 0
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.subckt\s+tetlo_core\s} $line]} {
            set inside 1
            set found 1
            lappend result $core
        } elseif {$inside && [regexp -nocase {^\s*\.ends} $line]} {
            set inside 0
        } elseif {!$inside} {
            lappend result $line
        }
    }
    if {!$found || $inside} {
        error "no complete tetlo_core in the netlist"
    }
    join $result \n
}

# a threshold step sits on m1's gate and on m3's, which is s
proc stepped_gate {found half name} {
    dict get $found $half [expr {$name eq "m1" ? "gate" : "source"}]
}

proc half_nets {found half} {
    set nets [dict get $found $half]
    dict create tank [dict get $nets tank] gate [dict get $nets gate] source [dict get $nets source] \
        load [dict get $nets load] t t_$half var var_$half plate plate_$half vdd_en vdd_en vss vss
}

proc simulate {name cards control {fields {}}} {
    global dir base
    model::spice $dir $name [model::deck benches/closein/circuit.spice \
        [dict merge $base $fields [dict create cards $cards control $control]]]
}

# .noise of the tank current line to line at the operating point, with ccnf and then with the
# level nodes held at their own levels, as in the noise bench. Five points span the carrier
# band, because ngspice writes no frequency vector for a single point.
proc tank_noise {cards f0 source_nets} {
    global dir base cut
    set loads [list [dict get $base load_p] [dict get $base load_n]]
    set probes [lmap net [concat $loads $source_nets] {string cat v($net)}]
    set sweep [format "lin 5 %.6g %.6g" [expr {0.95 * $f0}] [expr {1.05 * $f0}]]
    set control [list .control]
    foreach mode {ccnf held} {
        if {$mode eq "held"} {
            lappend control "alterparam level_p = \$level_p" "alterparam level_n = \$level_n" \
                "alterparam held = 1" reset
        }
        lappend control op "write closein_carrier_op_$mode.raw [join $probes]"
        if {$mode eq "ccnf"} {
            foreach half {p n} net $loads {
                lappend control "let level = v($net)" "set level_$half = \$&level"
            }
        }
        lappend control "noise v(tank_p, tank_n) vnoise_in $sweep" "setplot previous" \
            "write closein_carrier_$mode.raw onoise_spectrum"
    }
    lappend control "quit 0" .endc
    simulate closein_carrier $cards [join $control \n] [dict create coil $cut]

    # biased, and held where it stood
    foreach mode {ccnf held} {
        set voltages($mode) [closein::voltages [file join $dir closein_carrier_op_$mode.raw] \
            [concat $loads $source_nets]]
        foreach net $source_nets {
            if {[dict get $voltages($mode) $net] < 0.1} {
                error [format "the core is not biased for .noise: %s at %.3g V" $net [dict get $voltages($mode) $net]]
            }
        }
    }
    foreach net $loads {
        set moved [expr {[dict get $voltages(held) $net] - [dict get $voltages(ccnf) $net]}]
        if {abs($moved) > 1e-3} {
            error [format "the hold moved %s by %.3g mV for .noise" $net [expr {1e3 * $moved}]]
        }
    }

    set spectra [dict create]
    foreach mode {ccnf held} {
        set data [raw::load [file join $dir closein_carrier_$mode.raw]]
        dict set spectra $mode [list [raw::vector $data frequency] [raw::vector $data onoise_spectrum]]
    }
    return $spectra
}

# each source alone: the devices of a threshold group with their drain current through a
# noiseless 1 mohm, a resistor network driven from its first net
proc alone {elements found voltages} {
    set lines {}
    set control [list .control op "ac lin 1 10k 10k"]
    set currents {}
    set noises {}
    foreach half {p n} {
        set nets [half_nets $found $half]
        foreach name {m1 m3} sense {tank load} {
            set group ${name}_$half
            set devices [dict get $found $half $name]
            set held [dict create]
            lappend lines "* $name of the $half half"
            foreach element $elements {
                if {[dict get $element name] ni $devices} {
                    continue
                }
                set nodes [lmap net [dict get $element nodes] {
                    dict set held $net [dict get $voltages [top $net]]
                    string cat ${group}_$net
                }]
                dict set element name [dict get $element name]_alone
                dict set element nodes $nodes
                lappend lines [closein::Line $element]
            }
            set drain [dict get $nets $sense]
            set gate [stepped_gate $found $half $name]
            dict for {net level} $held {
                if {$net eq $drain} {
                    lappend lines "v${group}_$net ${group}_${net}_supply 0 dc $level" \
                        "r${group}_sense ${group}_${net}_supply ${group}_$net 1m noisy=0"
                } elseif {$net eq $gate} {
                    lappend lines "v${group}_$net ${group}_$net 0 dc $level ac 1"
                } else {
                    lappend lines "v${group}_$net ${group}_$net 0 dc $level"
                }
            }
            lappend noises "noise v(${group}_${drain}_supply, ${group}_$drain) v${group}_$gate dec 10 1k 1meg" \
                "setplot previous" "write closein_noise_$group.raw inoise_spectrum onoise_spectrum"
        }
        dict for {name networks} [dict get $found $half networks] {
            set index 0
            foreach network $networks {
                lassign $network a b resistors
                set group ${name}_${half}_[incr index]
                set held [dict create]
                lappend lines "* $name of the $half half, [join $resistors {, }]"
                foreach element $elements {
                    if {[dict get $element name] ni $resistors} {
                        continue
                    }
                    set nodes {}
                    set position 0
                    foreach net [dict get $element nodes] {
                        if {$position >= 2 || $net in [list $a $b]} {
                            dict set held $net [dict get $voltages [top $net]]
                        }
                        lappend nodes ${group}_$net
                        incr position
                    }
                    dict set element name [dict get $element name]_alone
                    dict set element nodes $nodes
                    lappend lines [closein::Line $element]
                }
                dict for {net level} $held {
                    lappend lines "v${group}_$net ${group}_$net 0 dc $level[expr {$net eq $a ? " ac 1" : ""}]"
                }
                lappend currents i(v${group}_$b)
            }
        }
    }
    lappend control "write closein_resistors.raw [join $currents]" {*}$noises "quit 0" .endc
    list [join $lines \n] [join $control \n]
}

proc main {} {
    global dir base sources core_sources settle window offsets ports coil
    set dir [meas::setting SIGNOFF_DIR]
    set header [meas::setting SIGNOFF_HEADER]
    set temperature [expr {[meas::setting SIGNOFF_TEMP] + 273.15}]

    # the row's at sets band and vtune, and the header carries them to the decks
    set cards [netcheck::read $header]
    foreach name {band vtune} figure {band_used vtune_used_v} {
        set value [meas::setting SIGNOFF_[string toupper $name]]
        if {![regexp -line "^\\.param $name=(\\S+)\\s*\$" $cards -> card] || $card != $value} {
            error "the header does not set $name to $value"
        }
        meas::print $figure $value
    }

    # sources found by their nets
    set text [netcheck::read [meas::setting SIGNOFF_NETLIST]]
    set subckts [closein::parse $text]
    set ports [dict get $subckts tetlo_core ports]
    set elements [closein::flatten $subckts tetlo_core]
    set found [closein::find $elements $ports]
    set names {}
    foreach {name source} $sources {
        if {$name ne "rd" || [dict exists $found p networks rd]} {
            lappend names $name
        }
    }

    # the bench copy, every staircase scaled by its parameter closein_NAME
    set unit [closein::schedule [lmap name $names {list $name 1.0 [lindex [dict get $sources $name] 2]}] $settle]
    set steps {}
    foreach name $names {
        lassign [dict get $sources $name] kind step length into
        set pwl [closein::pwl $unit $name "{closein_$name}"]
        if {$kind eq "rail"} {
            set rail $pwl
            continue
        }
        set halves [dict create]
        foreach half {p n} {
            set nets [half_nets $found $half]
            if {$kind eq "threshold"} {
                dict set halves $half [list [stepped_gate $found $half $name] [dict get $found $half $name]]
            } else {
                dict set halves $half [lmap net $into {dict get $nets $net}]
            }
        }
        lappend steps [list $name $kind $pwl $halves]
    }
    set copy [write_file [file join $dir closein_cells.spice] \
        [replace_core $text [closein::core $ports $elements $steps]]]
    set base [dict create header $header netlist $copy rail $rail coil $coil \
        load_p [top [dict get $found p load]] load_n [top [dict get $found n load]]]

    # operating point and the enabled rail's own noise
    set nets {vdd_en}
    foreach element $elements {
        foreach net [dict get $element nodes] {
            lappend nets [top $net]
        }
    }
    set nets [lsort -unique [lsearch -all -inline -not -regexp $nets {^(0|gnd)$}]]
    set idle [join [list ".options sparse" {*}[lmap name $names {string cat ".param closein_$name=0"}]] \n]
    simulate closein_op $idle [join [list .control op \
        "write closein_op.raw [join [lmap net $nets {string cat v($net)}]]" \
        "noise v(vdd_en) vnoise_in dec 10 1k 1meg" "setplot previous" \
        "write closein_rail.raw onoise_spectrum" "quit 0" .endc] \n]
    set voltages [closein::voltages [file join $dir closein_op.raw] $nets]
    foreach half {p n} {
        set s [top [dict get $found $half source]]
        if {[dict get $voltages $s] < 0.1} {
            error [format "the core is not biased: %s at %.3g V" $s [dict get $voltages $s]]
        }
    }

    # own densities
    lassign [alone $elements $found $voltages] lines control
    model::spice $dir closein_alone [model::deck benches/closein/devices.spice \
        [dict create header $header devices $lines control $control]]
    set conductances [dict create]
    foreach name $names {
        if {[lindex [dict get $sources $name] 0] ne "current" || $name eq "m1_ds"} {
            continue
        }
        foreach half {p n} {
            set conductance 0.0
            set index 0
            foreach network [dict get $found $half networks $name] {
                set r [closein::resistance [file join $dir closein_resistors.raw] \
                    v${name}_${half}_[incr index]_[lindex $network 1]]
                set conductance [expr {$conductance + 1.0 / $r}]
            }
            dict set conductances $name $half $conductance
        }
    }
    set density [dict create]
    foreach {label offset} $offsets {
        foreach name $names {
            switch [lindex [dict get $sources $name] 0] {
                threshold {
                    set values [lmap half {p n} {
                        dict get [closein::density [file join $dir closein_noise_${name}_$half.raw] inoise_spectrum] $offset
                    }]
                }
                current {
                    if {$name eq "m1_ds"} {
                        continue
                    }
                    set values [lmap half {p n} {
                        expr {4.0 * $noise::boltzmann * $temperature * [dict get $conductances $name $half]}
                    }]
                }
                rail {
                    set values [list [dict get [closein::density [file join $dir closein_rail.raw] onoise_spectrum] $offset]]
                }
            }
            dict set density $name $label [expr {[tcl::mathop::+ {*}$values] / [llength $values]}]
        }
    }

    # steps: currents put their voltage across the mean of the halves' networks
    set levels [dict create]
    foreach name $names {
        lassign [dict get $sources $name] kind step length
        if {$kind eq "current"} {
            set network [expr {$name eq "m1_ds" ? "rr" : $name}]
            set conductance [expr {0.5 * ([dict get $conductances $network p] + [dict get $conductances $network n])}]
            set step [expr {$step * $conductance}]
        }
        dict set levels $name $step
    }
    set segments [closein::schedule [lmap name $names {
        list $name [dict get $levels $name] [lindex [dict get $sources $name] 2]
    }] $settle]
    set stop [lindex $segments end 1]

    # settled staircases with ccnf and then held
    set probes [list v(tank_p) v(tank_n) v([dict get $base load_p]) v([dict get $base load_n]) \
        v(vdd_en) v(vdd_en_bias)]
    foreach half {p n} {
        foreach name {m1 m3} {
            foreach probe [list v([top [stepped_gate $found $half $name]]) v([top closein_${name}_$half])] {
                if {$probe ni $probes} {
                    lappend probes $probe
                }
            }
        }
    }
    # 5 ps steps read the frequency about 0.1% below 2 ps in every segment alike, and the shifts
    # agree within 1% (rail step at tt), at a third of the cpu time. The step beats with the
    # carrier period into a frequency ripple of a few kHz over 20 to 30 ns, which the 20 ns
    # windows average.
    set from [expr {$settle - 30e-9}]
    set cards [join [lmap name $names {format ".param closein_%s=%.6g" $name [dict get $levels $name]}] \n]
    simulate closein_tran $cards [join [list ".save [join $probes]" [format ".tran 5p %.6g" $stop] \
        .control run \
        [format "meas tran hold_p avg v(%s) from=%.6g to=%.6g" [dict get $base load_p] $from $settle] \
        [format "meas tran hold_n avg v(%s) from=%.6g to=%.6g" [dict get $base load_n] $from $settle] \
        "write closein_ccnf.raw [join $probes]" \
        "alterparam level_p = \$&hold_p" "alterparam level_n = \$&hold_n" "alterparam held = 1" \
        reset run "write closein_held.raw [join $probes]" "quit 0" .endc] \n]

    # figures
    set results [dict create]
    foreach mode {ccnf held} {
        set path [file join $dir closein_$mode.raw]
        set data [raw::load $path]
        set t [raw::vector $data time]
        set vector [dict create]
        foreach probe $probes {
            dict set vector $probe [raw::vector $data $probe]
        }
        foreach half {p n} {
            foreach name {m1 m3} {
                set gate [stepped_gate $found $half $name]
                closein::applied $t [wave::diff [dict get $vector v([top $gate])] \
                    [dict get $vector v([top closein_${name}_$half])]] $segments $name
            }
        }
        closein::applied $t [wave::diff [dict get $vector v(vdd_en)] [dict get $vector v(vdd_en_bias)]] \
            $segments rail
        foreach half {p n} {
            set load [dict get $vector v([dict get $base load_$half])]
            set level($mode,$half) [wave::mean $t $load $from $settle]
        }
        set measured [closein::levels $t [dict get $vector v(tank_p)] [dict get $vector v(tank_n)] \
            $segments $window]
        if {[catch {closein::shifts $measured $names} result]} {
            error "[file tail $path]: $result"
        }
        dict set results $mode $result
        dict set results $mode f0 [lindex $measured 0 2]
        dict set results $mode amplitude [dict get [wave::settled $t [dict get $vector v(tank_p)] \
            [dict get $vector v(tank_n)] $window [lindex $segments 0 1]] differential]
    }
    foreach half {p n} {
        if {$level(ccnf,$half) < 0.1} {
            error [format "gate-load node of the %s half at %.3g V, not connected" $half $level(ccnf,$half)]
        }
        if {abs($level(held,$half) - $level(ccnf,$half)) > 5e-3} {
            error [format "the hold moved the %s gate-load node by %.3g mV" $half \
                [expr {1e3 * ($level(held,$half) - $level(ccnf,$half))}]]
        }
    }

    # carrier noise at the first zero level of the ccnf run
    set f0 [dict get $results ccnf f0]
    set spectra [tank_noise $idle $f0 [lmap half {p n} {top [dict get $found $half source]}]]
    foreach mode {ccnf held} {
        set part($mode) [closein::carrier {*}[dict get $spectra $mode] $f0 [dict get $results ccnf amplitude] \
            $temperature [dict values $offsets]]
    }

    meas::print freq_ghz [expr {1e-9 * $f0}]
    foreach name {m1 m3} {
        meas::print ${name}_devices [llength [concat [dict get $found p $name] [dict get $found n $name]]]
    }
    foreach name $names {
        set kind [lindex [dict get $sources $name] 0]
        if {$name eq "m1_ds"} {
            continue
        }
        set s [dict get $density $name 10khz]
        if {$kind eq "current"} {
            meas::print in_${name}_pa [expr {1e12 * sqrt($s)}]
        } else {
            meas::print vn_${name}_10khz_nv [expr {1e9 * sqrt($s)}]
            meas::print vn_${name}_100khz_nv [expr {1e9 * sqrt([dict get $density $name 100khz])}]
        }
    }

    # per half, each half its own source; the rail once
    set terms [dict create]
    foreach mode {ccnf held} suffix {{} _held} {
        set shifts [dict get $results $mode shifts]
        foreach name $names {
            set kind [lindex [dict get $sources $name] 0]
            set count [expr {$kind eq "rail" ? 1 : 2}]
            set scale [expr {$kind eq "current" ? 1e-6 : 1e-3}]
            set unit [expr {$kind eq "current" ? "ua" : "mv"}]
            meas::print k_${name}${suffix}_hz_per_$unit [expr {$scale * [dict get $shifts $name k] / $count}]
            meas::print bound_${name}$suffix [dict get $shifts $name bound]
            if {$name eq "m1_ds"} {
                continue
            }
            foreach {label offset} $offsets {
                dict set terms $mode $label $name [list [expr {[dict get $shifts $name floored] / $count}] \
                    $count [dict get $density $name $label]]
            }
        }
        meas::print resolution${suffix}_hz [dict get $results $mode spread]
        foreach {label offset} $offsets {
            set sum($mode,$label) [closein::sum [dict get $terms $mode $label] $offset]
            meas::print pn_fm_${label}${suffix}_dbchz [dict get $sum($mode,$label) dbchz]
        }
        dict for {name share} [dict get $sum($mode,10khz) shares] {
            meas::print share_${name}${suffix}_pct [expr {100.0 * $share}]
        }
    }

    # totals with the carrier's 1/f^2 part
    foreach mode {ccnf held} suffix {{} _held} {
        meas::print noise_factor$suffix [dict get $part($mode) factor]
        foreach {label offset} $offsets {
            set carrier [dict get $part($mode) $offset]
            set total($mode,$label) [closein::total $carrier [dict get $sum($mode,$label) dbchz]]
            meas::print pn_carrier_${label}${suffix}_dbchz $carrier
            meas::print pn_total_${label}${suffix}_dbchz $total($mode,$label)
        }
    }
    meas::print ccnf_total_db [expr {$total(held,10khz) - $total(ccnf,10khz)}]

    # the drain-to-source current is a cross-check and enters no sum
    foreach name {m1 m1_ds} {
        meas::print ${name}_held_over_ccnf_db [expr {20.0 * log10([dict get $results held shifts $name floored]
            / [dict get $results ccnf shifts $name floored])}]
    }
    meas::print ccnf_closein_db [expr {[dict get $sum(held,10khz) dbchz] - [dict get $sum(ccnf,10khz) dbchz]}]
    meas::print varactor_below_core_db [closein::below [dict get $sum(ccnf,10khz) shares] $core_sources var_bias]
}

if {[catch main message]} {
    puts "error: [string map {\n { }} $message]"
    exit 1
}
