# synthetic block runs for the model bench: a differential tank about vdd whose peak
# (per side) follows envelope, and an optional vdd_en edge
proc gen::model_tank {path f envelope args} {
    set options [dict merge {vdd 1.8 length 40e-9 step 4e-12 seed 3 enable {}} $args]
    dict with options {}

    set t [gen::grid 0.0 $length $step $seed]
    set swing [gen::product [lmap x $t {apply [list x $envelope] $x}] [gen::wave $t $f 1.0]]
    set names {time v(tank_p) v(tank_n)}
    set vectors [list $t [gen::offset $swing $vdd] [gen::offset $swing $vdd -1.0]]
    if {$enable ne {}} {
        lappend names v(vdd_en)
        lappend vectors [lmap x $t {
            expr {$x < $enable ? 0.0 : ($x < $enable + 100e-12 ? $vdd * ($x - $enable) / 100e-12 : $vdd)}
        }]
    }
    gen::raw $path {Transient Analysis} $names $vectors
}

# differential admittance of a capacitance c with a conductance g, swept like the ac deck
proc gen::model_admittance {path c {g -5e-3} {fmin 1e9} {fmax 5e9}} {
    variable pi
    set freqs {}
    for {set k 0} {$k <= 400} {incr k} {
        lappend freqs [expr {$fmin + ($fmax - $fmin) * $k / 400.0}]
    }
    set y [list [lrepeat [llength $freqs] $g] [lmap f $freqs {expr {2.0 * $pi * $f * $c}}]]
    gen::raw $path {AC Analysis} {frequency ydiff} [list [list $freqs [lrepeat [llength $freqs] 0.0]] $y] binary 1
}
