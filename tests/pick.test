package require tcltest
namespace import ::tcltest::*

set tests [file dirname [file normalize [info script]]]
source [file join $tests cases gen.tcl]
source [file join [file dirname $tests] meas pick.tcl]

# worst-case picks, each with the values in both orders

test pick-1.1 {min in both orders} -body {
    list [pick::min {2.5 -1.25 7}] [pick::min {7 -1.25 2.5}]
} -result {-1.25 -1.25}

test pick-1.2 {max in both orders} -body {
    list [pick::max {2.5 -1.25 7}] [pick::max {7 -1.25 2.5}]
} -result {7 7}

test pick-1.3 {lowest named value in both orders} -body {
    list [pick::lowest {ss_cold 3.1 ff_hot 2.2 tt 2.7}] [pick::lowest {ff_hot 2.2 tt 2.7 ss_cold 3.1}]
} -result {{ff_hot 2.2} {ff_hot 2.2}}

test pick-1.4 {highest named value in both orders} -body {
    list [pick::highest {ss_cold 3.1 ff_hot 2.2 tt 2.7}] [pick::highest {ff_hot 2.2 tt 2.7 ss_cold 3.1}]
} -result {{ss_cold 3.1} {ss_cold 3.1}}

test pick-1.5 {empty pick fails} -body {
    pick::min {}
} -returnCodes error -result {nothing to pick from}

cleanupTests
