set here [file dirname [file normalize [info script]]]

# each file runs in its own interpreter, so that globals cannot leak between files
set setup {
    package require tcltest
    set ::missed {}

    # files call cleanupTests for standalone runs, which would print and reset the counts
    proc ::tcltest::cleanupTests {args} {}

    rename ::tcltest::test ::tcltest::Test
    proc ::tcltest::test {name args} {
        set before $::tcltest::numTests(Failed)
        uplevel 1 [list ::tcltest::Test $name {*}$args]
        if {$::tcltest::numTests(Failed) > $before} {
            lappend ::missed $name
        }
    }
}

set passed 0
set failed 0
set missed {}
foreach file [lsort [glob -nocomplain -directory $here *.test]] {
    set child [interp create]
    $child eval $setup
    if {[catch {$child eval [list source $file]} message]} {
        puts "cannot load [file tail $file]: $message"
        exit 2
    }
    array set counts [$child eval {array get ::tcltest::numTests}]
    incr passed $counts(Passed)
    incr failed [expr {$counts(Failed) + $counts(Skipped)}]
    lappend missed {*}[$child eval {set ::missed}]
    if {$counts(Skipped)} {
        lappend missed "[file tail $file]: $counts(Skipped) skipped, counted as failed"
    }
    interp delete $child
}

foreach name $missed {
    puts "missed: $name"
}
puts "$passed passed, $failed failed"
exit 0
