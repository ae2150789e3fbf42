package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root scripts merge_fingers.tcl]

proc merged {name} {
    set channel [open [file join $::here cases $name] r]
    set text [read $channel]
    close $channel
    merge::fingers $text
}

proc device {text name} {
    foreach line [split $text \n] {
        if {[lindex $line 0] eq $name} {
            return $line
        }
    }
    return {}
}

test merge-numbers {spice suffixes} -body {
    lmap text {1.2k 3meg 2.5f 7 -4e-3} {format %.6g [merge::number $text]}
} -result {1200 3e+06 2.5e-15 7 -0.004}

test merge-bad-number {an unreadable number fails} -body {
    merge::number 1.2x
} -returnCodes error -result {unreadable number "1.2x"}

# X1 is drawn the other way round, so its drain area is added to the source
test merge-swapped {fingers in both orientations become one device} -body {
    device [merged extracted_fingers.spice] X0
} -result {X0 d g s vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=3 ad=2.5 as=3.5 pd=18.3 ps=1212}

test merge-apart {other lengths and finger widths stay apart} -body {
    set text [merged extracted_fingers.spice]
    list [device $text X3] [device $text X4]
} -result {{X3 d g s vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=1 ad=1 as=1 pd=8 ps=8} {X4 d g s vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1 as=1 pd=8 ps=8}}

test merge-kept {capacitors and other devices are kept, devices placed before .ends} -body {
    set lines [split [merged extracted_fingers.spice] \n]
    list [lsearch -inline $lines C0*] [lsearch -inline $lines X5*] \
        [expr {[lsearch $lines X0*] < [lsearch $lines .ends*]}] [llength [lsearch -all $lines X*]]
} -result {{C0 d vss 12.5f} {X5 d s sky130_fd_pr__cap_mim_m3_1 l=20 w=20} 1 4}

test merge-multiplied {a device that already has nf fails} -body {
    merge::fingers ".subckt a d g s b\nX0 d g s b sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2\n.ends\n"
} -returnCodes error -result {X0: already a multi-finger or multiplied device}

test merge-garbled {an unreadable parameter fails} -body {
    merge::fingers ".subckt a d g s b\nX0 d g s b sky130_fd_pr__nfet_01v8 w=2 l\n.ends\n"
} -returnCodes error -result {X0: unreadable parameter "l"}

test merge-truncated {a netlist cut before .ends fails} -body {
    merge::fingers ".subckt a d g s b\nX0 d g s b sky130_fd_pr__nfet_01v8 w=2 l=0.15\n"
} -returnCodes error -result {no .ends line}

test merge-missing {a missing file fails} -body {
    merge::main [list [file join $here cases nofile.spice] /tmp/tetlo-merged-[pid].spice]
} -result 1 -match glob -errorOutput {merge_fingers: *nofile.spice*}

cleanupTests
