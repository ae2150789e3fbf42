# loop responses with the hold runs: the ideal hold is g = 0.5 / (1 + j f / 1 GHz), the free
# loop T = t0 / ((1 + j f / p1) (1 + j f / p2)), and the hold network's loop gain is
# j T share f / 10 kHz, so that its ratio to the free one is 100 share % at 10 kHz only

proc gen::holdresponses {freqs t0 p1 p2 share} {
    foreach mode {free ideal hold} {
        set h($mode) {{} {}}
    }
    foreach f $freqs {
        set g [gen::Cdiv {0.5 0.0} [list 1.0 [expr {$f / 1e9}]]]
        set loop [gen::Cdiv [list $t0 0.0] [gen::Cmul [list 1.0 [expr {$f / $p1}]] [list 1.0 [expr {$f / $p2}]]]]
        set held [gen::Cmul $loop [list 0.0 [expr {$share * $f / 1e4}]]]
        foreach mode {free ideal hold} response [list \
                [gen::Cdiv $g [list [expr {1.0 + [lindex $loop 0]}] [lindex $loop 1]]] $g \
                [gen::Cdiv $g [list [expr {1.0 + [lindex $held 0]}] [lindex $held 1]]]] {
            lset h($mode) 0 end+1 [lindex $response 0]
            lset h($mode) 1 end+1 [lindex $response 1]
        }
    }
    dict create free $h(free) ideal $h(ideal) hold $h(hold)
}

# the three files of the loop bench, each with the tail at 0.1 + 0.05j under s
proc gen::loophold {dir t0 p1 p2 share {fmin 1e3} {fmax 1e10}} {
    set freqs [gen::sweep $fmin $fmax]
    set responses [gen::holdresponses $freqs $t0 $p1 $p2 $share]
    set tail [list [lrepeat [llength $freqs] 0.1] [lrepeat [llength $freqs] 0.05]]
    foreach mode {free held hold} key {free ideal hold} {
        lassign [dict get $responses $key] re im
        set s [list [lmap x $re {expr {$x + 0.1}}] [lmap x $im {expr {$x + 0.05}}]]
        gen::raw [file join $dir loop_$mode.raw] {AC Analysis} {frequency v(s_p) v(t_p)} \
            [list [list $freqs [lrepeat [llength $freqs] 0.0]] $s $tail] binary 1
    }
}
