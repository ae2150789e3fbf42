package require Tcl 8.6

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root meas bench.tcl]
source [file join $root flow reports.tcl]

proc tail {path} {
    set lines [split [string trimright [flow::read_report $path]] \n]
    join [lrange $lines end-15 end] \n
}

meas::run flow {
    set rtl [file join $root rtl tetlo_bandcal.sv]
    set build [file join $root build flow]
    foreach {option value} $argv {
        switch -- $option {
            -rtl {set rtl [file normalize $value]}
            -build {set build [file normalize $value]}
            default {error "usage: tclsh flow/run.tcl ?-rtl FILE? ?-build FOLDER?"}
        }
    }
    if {[llength $argv] % 2} {
        error "usage: tclsh flow/run.tcl ?-rtl FILE? ?-build FOLDER?"
    }
    if {![file isfile $rtl]} {
        error "no rtl at $rtl"
    }

    set flow_home [meas::setting FLOW_HOME]
    set pdk_root [meas::setting PDK_ROOT]
    set work [file join $build work]
    file delete -force $work
    file mkdir $work

    # a make above this script would hand its own flags and variables down to the flow
    foreach name {MAKEFLAGS MFLAGS MAKELEVEL} {
        unset -nocomplain ::env($name)
    }
    set make [list make -C $flow_home DESIGN_CONFIG=[file join $root flow config.mk] \
        WORK_HOME=$work BANDCAL_RTL=$rtl]

    # placed and routed
    set log [file join $build flow.log]
    if {[catch {exec {*}$make finish >& $log}]} {
        error "the flow stopped:\n[tail $log]"
    }
    set libraries [exec {*}$make --no-print-directory print-SLOW_LIB_FILES print-FAST_LIB_FILES]

    # one corner at a time, each with its own extraction
    set results [file join $work results sky130hd tetlo_bandcal base]
    set rules [file join $pdk_root sky130A libs.tech openlane rules.openrcx.sky130A]
    set sta_logs {}
    foreach {corner extreme} {slow max fast min} {
        set key [string toupper $corner]_LIB_FILES
        if {![regexp -line "^$key: (\\S+)$" $libraries -> library]} {
            error "the flow names no single $key"
        }
        set ::env(BANDCAL_LIB) $library
        set ::env(BANDCAL_ODB) [file join $results 6_final.odb]
        set ::env(BANDCAL_RC_RULES) $rules.$extreme.calibre
        set ::env(BANDCAL_SPEF) [file join $build $corner.spef]
        set ::env(BANDCAL_SDC) [file join $root flow constraint.sdc]
        set sta_log [file join $build sta_$corner.log]
        if {[catch {exec openroad -no_splash -no_init -threads 2 -exit [file join $root flow sta.tcl] >& $sta_log}]} {
            error "timing at the $corner corner stopped:\n[tail $sta_log]"
        }
        dict set sta_logs $corner $sta_log
    }

    set figures [flow::figures [file join $work logs sky130hd tetlo_bandcal base 5_2_route.log] \
        [file join $work reports sky130hd tetlo_bandcal base 5_route_drc.rpt] $sta_logs]
    foreach name {violations setup_slack_slow_ns hold_slack_slow_ns setup_slack_fast_ns hold_slack_fast_ns
                  unconstrained_endpoints cells area_um2} {
        meas::print $name [dict get $figures $name]
    }
}
