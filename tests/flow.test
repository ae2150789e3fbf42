package require tcltest
namespace import ::tcltest::*

set tests [file dirname [file normalize [info script]]]
set root [file dirname $tests]
set cases [file join $tests cases]
source [file join $root flow reports.tcl]

proc case {name} {
    flow::read_report [file join $::cases $name]
}

proc sta_section {corner name} {
    flow::section [case flow_sta_$corner.log] $name
}

set scratch [file join /tmp tetlo-flow-[pid]]
file mkdir $scratch

proc scratch_file {name text} {
    set path [file join $::scratch $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# a copy of a case with one part changed
proc altered {name from to} {
    set text [case $name]
    if {[string first $from $text] < 0} {
        error "$from is not in $name"
    }
    scratch_file $name.altered [string map [list $from $to] $text]
}

# sections of the sta log

test flow-1.1 {a section ends at the next marker} -body {
    lindex [split [string trim [sta_section slow area]] \n] end
} -result {core area 16583.405 um^2}

test flow-1.2 {an empty section is read as empty} -body {
    sta_section slow unconstrained
} -result {}

test flow-1.3 {a missing section fails} -body {
    sta_section slow power
} -returnCodes error -result {no section power}

test flow-1.4 {a section cut off before the next marker fails} -body {
    flow::section "==== setup\nmax_delay/setup group clk_ref" setup
} -returnCodes error -result {section setup is not closed}

# worst slack over groups and paths

test flow-2.1 {worst setup slack of several groups} -body {
    flow::worst_slack [sta_section slow setup] max
} -result 11.8017

test flow-2.2 {worst hold slack is a violated path} -body {
    flow::worst_slack [sta_section slow hold] min
} -result -0.0312

test flow-2.3 {a violated path under met ones is the worst} -body {
    flow::worst_slack [sta_section fast setup] max
} -result -1.2500

test flow-2.4 {worst slack of positive paths only} -body {
    flow::worst_slack [sta_section fast hold] min
} -result 0.2105

test flow-2.5 {a garbled slack fails} -body {
    flow::worst_slack [string map {11.8017 11.8x17} [sta_section slow setup]] max
} -returnCodes error -match glob -result {unparsed line in the max report: div_reset*}

test flow-2.6 {a negative slack marked met fails} -body {
    flow::worst_slack [string map {{-0.0312 (VIOLATED)} {-0.0312 (MET)}} [sta_section slow hold]] min
} -returnCodes error -match glob -result {slack -0.0312 marked MET*}

test flow-2.7 {a report with no paths fails} -body {
    flow::worst_slack "No paths found.\n" max
} -returnCodes error -result {unparsed line in the max report: No paths found.}

test flow-2.8 {an empty report fails} -body {
    flow::worst_slack "\n" min
} -returnCodes error -result {no min paths}

test flow-2.9 {hold groups in a setup report fail} -body {
    flow::worst_slack [sta_section slow hold] max
} -returnCodes error -match glob -result {min_delay/hold group asynchronous in a max report}

# unconstrained endpoints

test flow-3.1 {listed unconstrained endpoints are counted} -body {
    flow::unconstrained [sta_section fast unconstrained]
} -result 2

test flow-3.2 {one unconstrained endpoint in the singular} -body {
    flow::unconstrained "Warning: There is 1 unconstrained endpoint.\n  done\n"
} -result 1

test flow-3.3 {a count that differs from the list fails} -body {
    flow::unconstrained "Warning: There are 3 unconstrained endpoints.\n  done\n  band\n"
} -returnCodes error -result {3 unconstrained endpoints counted, 2 listed}

test flow-3.4 {a garbled warning fails} -body {
    flow::unconstrained "Warning: There are two unconstrained endpoints.\n"
} -returnCodes error -match glob -result {unparsed line*}

# router markers and log counts

test flow-4.1 {markers of the drc report} -body {
    flow::drc_markers [case flow_drc.rpt]
} -result 3

test flow-4.2 {an empty drc report has no markers} -body {
    flow::drc_markers ""
} -result 0

test flow-4.3 {a garbled box fails} -body {
    flow::drc_markers [string map {{on Layer met2} {on met2}} [case flow_drc.rpt]]
} -returnCodes error -match glob -result {unparsed line in the drc report:*}

test flow-4.4 {a marker without its box fails} -body {
    flow::drc_markers "violation type: Short\n\tsrcs: net:a net:b\n"
} -returnCodes error -result {drc report has 1 markers and 0 boxes}

test flow-4.5 {the last violation count of the route log} -body {
    flow::route_violations [case flow_route.log]
} -result 3

test flow-4.6 {the last antenna net count of the route log} -body {
    flow::antenna_violations [case flow_route.log]
} -result 1

test flow-4.7 {a garbled violation count fails} -body {
    flow::route_violations [string map {{violations = 3.} {violations = three.}} [case flow_route.log]]
} -returnCodes error -match glob -result {unparsed line:*three.}

test flow-4.8 {a log without antenna counts fails} -body {
    flow::antenna_violations [string map {ANT-0002 ANT-0003 {net violations} {nets}} [case flow_route.log]]
} -returnCodes error -result {no line with "net violations"}

# cell count and area

test flow-5.1 {cells without fill and tap cells} -body {
    flow::cells [sta_section slow cells]
} -result 1046

test flow-5.2 {rows that miss the total fail} -body {
    flow::cells [string map {{1430    6576.31} {1431    6576.31}} [sta_section slow cells]]
} -returnCodes error -result {cell report rows add up to 2697, its total is 2696}

test flow-5.3 {a cell report without a total fails} -body {
    flow::cells [string map {Total Sum} [sta_section slow cells]]
} -returnCodes error -result {cell report has no total}

test flow-5.4 {core area} -body {
    flow::core_area [sta_section slow area]
} -result 16583.405

test flow-5.5 {a garbled area fails} -body {
    flow::core_area "core area 16583,405 um^2\n"
} -returnCodes error -match glob -result {unparsed line in the area section:*}

# all figures of a run

set sta_logs [dict create slow [file join $cases flow_sta_slow.log] fast [file join $cases flow_sta_fast.log]]

test flow-6.1 {figures of a run} -body {
    flow::figures [file join $cases flow_route.log] [file join $cases flow_drc.rpt] $sta_logs
} -result {violations 4 setup_slack_slow_ns 11.8017 hold_slack_slow_ns -0.0312 cells 1046 area_um2 16583.405 setup_slack_fast_ns -1.2500 hold_slack_fast_ns 0.2105 unconstrained_endpoints 2}

test flow-6.2 {a missing drc report fails} -body {
    flow::figures [file join $cases flow_route.log] [file join $cases flow_none.rpt] $sta_logs
} -returnCodes error -match glob -result {missing report */flow_none.rpt}

test flow-6.3 {a route log that disagrees with the drc report fails} -body {
    flow::figures [altered flow_route.log {violations = 3.} {violations = 0.}] [file join $cases flow_drc.rpt] $sta_logs
} -returnCodes error -result {drc report has 3 markers, the route log 0 violations}

test flow-6.4 {an sta log that stops early fails} -body {
    set cut [altered flow_sta_fast.log "==== end\n" ""]
    flow::figures [file join $cases flow_route.log] [file join $cases flow_drc.rpt] [dict replace $sta_logs fast $cut]
} -returnCodes error -match glob -result {*flow_sta_fast.log.altered stops before its end}

test flow-6.5 {an sta log without its hold section fails} -body {
    set cut [altered flow_sta_slow.log "==== hold\n" "==== hold_paths\n"]
    flow::figures [file join $cases flow_route.log] [file join $cases flow_drc.rpt] [dict replace $sta_logs slow $cut]
} -returnCodes error -result {no section hold}

# the sdc on a gate-level stand-in with the block's ports and clock domains, read by opensta

proc sdc_reports {sdc {crossings 1}} {
    set library [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib sky130_fd_sc_hd__ss_100C_1v60.lib]
    set lines [list [list read_liberty $library] [list read_verilog [file join $::cases flow_two_clocks.v]] \
        "link_design tetlo_bandcal" [list read_sdc $sdc] \
        "puts {==== unconstrained}" "check_setup -verbose -unconstrained_endpoints"]
    if {$crossings} {
        lappend lines "puts {==== into_divider}" \
            "report_checks -from \[get_clocks clk_ref\] -to \[get_clocks div_out\] -format end -digits 4" \
            "puts {==== out_of_divider}" \
            "report_checks -from \[get_clocks div_out\] -to \[get_clocks clk_ref\] -format end -digits 4" \
            "puts {==== crossing_hold}" \
            "report_checks -path_delay min -from \[get_clocks clk_ref\] -to \[get_clocks div_out\] -format end"
    }
    lappend lines "puts {==== end}"
    exec sta -no_splash -exit [scratch_file sdc_reports.tcl [join $lines \n]] 2>@1
}

test flow-8.1 {the sdc leaves no endpoint of the stand-in unconstrained} -body {
    flow::unconstrained [flow::section [sdc_reports [file join $root flow constraint.sdc]] unconstrained]
} -result 0

test flow-8.2 {both crossings are bounded by a maximum delay with no hold check} -body {
    set text [sdc_reports [file join $root flow constraint.sdc]]
    set found {}
    foreach name {into_divider out_of_divider} {
        set section [flow::section $text $name]
        flow::worst_slack $section max
        lappend found [regexp -line {^max_delay/setup group path delay$} $section]
    }
    lappend found [string trim [flow::section $text crossing_hold]]
} -result {1 1 {No paths found.}}

test flow-8.3 {a planted sdc without the div_out clock leaves the divider domain unconstrained} -body {
    file mkdir [file join $scratch planted flow]
    file copy -force [file join $root flow constraint.sdc] [file join $scratch planted flow]
    exec patch -p1 -d [file join $scratch planted] < [file join $cases flow_no_div_clock.patch]
    set sdc [file join $scratch planted flow constraint.sdc]
    set section [flow::section [sdc_reports $sdc 0] unconstrained]
    list [flow::unconstrained $section] [regexp -line {^\s+count_reg/D$} $section]
} -result {4 1}

# the script itself, on rtl that stops the flow at synthesis; its build folder is a temporary one

proc run_flow {args} {
    set status [catch {exec tclsh [file join $::root flow run.tcl] {*}$args -build [file join $::scratch build] 2>@1} output]
    list $status $output
}

test flow-7.1 {a flow that stops exits non-zero} -body {
    lassign [run_flow -rtl [scratch_file broken.sv "module tetlo_bandcal (input logic clk_ref\n"]] status output
    list $status [regexp {the flow stopped} $output]
} -result {1 1}

test flow-7.2 {missing rtl exits non-zero} -body {
    lassign [run_flow -rtl [file join $cases flow_none.sv]] status output
    list $status [regexp {no rtl at} $output]
} -result {1 1}

file delete -force $scratch
cleanupTests
