# noise bench inputs: a settled carrier and two spectra of the form a (1 + corner / f)

proc gen::spectrum {path level corner {fmin 1e3} {fmax 1e10}} {
    set freqs [gen::sweep $fmin $fmax]
    set onoise [lmap f $freqs {expr {2.0 * sqrt($level * (1.0 + $corner / $f))}}]
    gen::raw $path {Noise Spectral Density Curves} {frequency onoise_spectrum} [list $freqs $onoise]
}

proc gen::noisefiles {dir args} {
    set options [dict merge {f0 2.44e9 amplitude 0.5 ccnf 2.67e-23 held 8.01e-23 corner 1e5
        drop {}} $args]
    dict with options {}
    if {"carrier" ni $drop} {
        gen::tank [file join $dir noise_carrier.raw] $f0 $amplitude 30e-9
    }
    foreach mode {ccnf held} {
        if {$mode ni $drop} {
            gen::spectrum [file join $dir noise_$mode.raw] [set $mode] $corner
        }
    }
}
