source [file join [file dirname [info script]] bench.tcl]
source [file join [file dirname [info script]] bandcal_analysis.tcl]

set corners {tt ss_cold ff_hot}

# tt with its band ends moved, for the overlap at the hold levels
set scales {tt_minus4 0.96 tt_minus2 0.98 tt_plus2 1.02 tt_plus4 1.04}

proc main {} {
    global corners scales
    set dir [meas::setting SIGNOFF_DIR]
    set params [file join $bandcal::root benches bandcal params]

    foreach name {sweep sequence reset} {
        set image($name) [bandcal::compile $dir $name]
    }

    set sets {}
    foreach corner $corners {
        dict set sets $corner [file join $params $corner.par]
    }
    file mkdir [file join $dir params]
    foreach {name factor} $scales {
        dict set sets $name [bandcal::scaled [file join $params tt.par] $factor [file join $dir params $name.par]]
    }

    # sweeps
    set cpu [bandcal::child_cpu]
    set sweep_failures 0
    set channels 0
    set misses {}
    set counter_error 0.0
    set settle_error 0.0
    dict for {name path} $sets {
        set result [bandcal::run_sweep $path [file join $dir sweep_$name] -image $image(sweep)]
        set figures [dict get $result figures]
        incr sweep_failures [dict get $figures failures]
        incr channels [dict get $figures channels]
        dict set misses $name [list [dict get $figures failures] [dict get $figures run_misses]]
        set counter_error [expr {max($counter_error, [dict get $figures counter_error_max])}]
        set settle_error [expr {max($settle_error, [dict get $figures settle_error_max])}]
    }
    set sweep_cpu [expr {[bandcal::child_cpu] - $cpu}]

    set sequence [bandcal::run_bench sequence [file join $params tt.par] [file join $dir sequence] \
        -image $image(sequence)]
    set reset [bandcal::run_bench reset [file join $params tt.par] [file join $dir reset] -image $image(reset)]

    set sequence_failures [dict get $sequence failures]
    meas::print failures [expr {$sweep_failures + $sequence_failures}]
    meas::print sweep_failures $sweep_failures
    meas::print sequence_failures $sequence_failures
    meas::print unknown_outputs [dict get $reset unknown_outputs]
    meas::print channels $channels
    meas::print sweep_cpu_s $sweep_cpu
    meas::print counter_error_max $counter_error
    meas::print settle_error_max $settle_error
    dict for {name counts} $misses {
        meas::print sweep_failures_$name [lindex $counts 0]
        meas::print run_misses_$name [lindex $counts 1]
    }

    if {[dict get $reset failures] != [dict get $reset unknown_outputs]} {
        error "reset bench: [dict get $reset failures] failures, [dict get $reset unknown_outputs] of them unknown outputs"
    }
    if {$channels != 79 * [dict size $sets]} {
        error "$channels channels run, [expr {79 * [dict size $sets]}] expected"
    }
}

meas::run bandcal main
