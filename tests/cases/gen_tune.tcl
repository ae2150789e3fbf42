# one settled tune end: the tank, the varactor gates and the bank plates, each side a sine
# about its level, the n side in antiphase
proc gen::tune_end {path args} {
    set options [dict merge {f 2.44e9 tank 0.5 vdd 1.8 vtune 0.2 gate 1.3 gate_swing 0.35
        plate 0.9 plate_swing_p 0.38 plate_swing_n 0.38 length 30e-9 step 4e-12 seed 3} $args]
    dict with options {}

    set t [gen::grid 0.0 $length $step $seed]
    set unit [gen::wave $t $f 1.0]
    set count [llength $t]
    set names {time v(tank_p) v(tank_n) v(vtune) v(vss)
        v(xdut.xcore.var_p) v(xdut.xcore.var_n) v(xdut.xcore.plate_p) v(xdut.xcore.plate_n)}
    set vectors [list $t \
        [gen::offset [gen::scale $unit $tank] $vdd] [gen::offset [gen::scale $unit $tank] $vdd -1.0] \
        [lrepeat $count $vtune] [lrepeat $count 0.0] \
        [gen::offset [gen::scale $unit $gate_swing] $gate] \
        [gen::offset [gen::scale $unit $gate_swing] $gate -1.0] \
        [gen::offset [gen::scale $unit $plate_swing_p] $plate] \
        [gen::offset [gen::scale $unit $plate_swing_n] $plate -1.0]]
    if {[dict exists $options drop]} {
        set keep [lsearch -all -not -exact $names [dict get $options drop]]
        set names [lmap k $keep {lindex $names $k}]
        set vectors [lmap k $keep {lindex $vectors $k}]
    }
    gen::raw $path {Transient Analysis} $names $vectors
}

proc gen::scale {values factor} {
    lmap x $values {expr {$x * $factor}}
}

# four ends from a dict of end name to option lists
proc gen::tune_files {dir ends} {
    set seed 1
    dict for {name options} $ends {
        gen::tune_end [file join $dir tune_$name.raw] seed $seed {*}$options
        incr seed
    }
}
