package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root scripts check_netlist.tcl]

proc case_faults {name} {
    set text [netcheck::read [file join $::here cases $name]]
    return [netcheck::faults $text [netcheck::defined [list $text]]]
}

test netlist-clean {kit devices and own subcircuits pass} -body {
    case_faults netlist_ok.spice
} -result {}

test netlist-ideal {an ideal resistor is refused} -body {
    string match "ideal element:*" [lindex [case_faults netlist_ideal.spice] 0]
} -result 1

test netlist-nokit {a device of another kit is refused} -body {
    string match "not a kit device*nokit__nfet*" [lindex [case_faults netlist_nokit.spice] 0]
} -result 1

test netlist-noarea {a mosfet without perimeters is refused} -body {
    llength [case_faults netlist_noarea.spice]
} -result 2

test netlist-mult {m= on an own subcircuit is refused} -body {
    string match "m= on a project subcircuit*" [lindex [case_faults netlist_mult.spice] 0]
} -result 1

test netlist-empty {no netlist is a failure} -body {
    netcheck::main {}
} -result 1 -errorOutput "check_netlist: no netlist given\n"

test netlist-ip {the ip netlists hold only kit devices and project subcircuits} -body {
    set paths [lsort [glob -directory [file join $root netlist] *.spice]]
    set texts {}
    foreach path $paths {
        lappend texts [netcheck::read $path]
    }
    set own [netcheck::defined $texts]
    set found {}
    foreach path $paths text $texts {
        lappend found {*}[netcheck::faults $text $own]
    }
    list [expr {[llength $paths] >= 6}] $found
} -result {1 {}}

test netlist-cells {every listed cell and the top level are defined} -body {
    set texts {}
    foreach path [glob -directory [file join $root netlist] *.spice] {
        lappend texts [netcheck::read $path]
    }
    set own [netcheck::defined $texts]
    set missing {}
    foreach cell {tetlo tetlo_core tetlo_ccnf_half tetlo_tune tetlo_bias tetlo_buffer} {
        if {$cell ni $own} {
            lappend missing $cell
        }
    }
    set missing
} -result {}

# probed core nets

proc listed {} {
    set channel [open [file join $::root netlist tetlo_core_probes.txt] r]
    set names [string tolower [regexp -all -inline {\S+} [read $channel]]]
    close $channel
    return $names
}

test probes-case {an unlisted probe and a net deeper than the core are refused} -body {
    set benches [dict create case [netcheck::read [file join $here cases bench_unlisted.spice]]]
    set core ".subckt tetlo_core vss g_p s_n\nxm a g_p s_n b\n.ends\n"
    netcheck::probe_faults $benches {g_p s_n} $core
} -result {{case: probe xdut.xcore.xhalf_p is not in the list of probed nets}}

test probes-listed-net {a listed net that the core lacks is refused} -body {
    netcheck::probe_faults {} {g_p t_x} ".subckt tetlo_core vss g_p\n.ends\n"
} -result {{listed probe t_x is no net of tetlo_core}}

test probes-benches {every bench probes only listed nets of tetlo_core} -body {
    set benches [dict create]
    foreach path [glob -directory [file join $root benches] *.spice] {
        dict set benches [file tail $path] [netcheck::read $path]
    }
    set core {}
    foreach path [glob -directory [file join $root netlist] *.spice] {
        append core [netcheck::read $path] \n
    }
    list [expr {[llength [listed]] >= 6}] [netcheck::probe_faults $benches [listed] $core]
} -result {1 {}}

cleanupTests
