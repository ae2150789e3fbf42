package require Tcl 8.6

namespace eval meas {
    variable failures {}
}

proc meas::setting {name} {
    if {![info exists ::env($name)] || $::env($name) eq {}} {
        error "$name is not set"
    }
    return $::env($name)
}

proc meas::path {name} {
    file join [meas::setting SIGNOFF_DIR] $name
}

proc meas::print {name value} {
    if {![string is double -strict $value] || $value != $value || abs($value) > 1e300} {
        error "$name is not a finite number ($value)"
    }
    puts "$name = [format %.6g $value]"
}

# runs body, keeping its error so that later figures can still be printed
proc meas::attempt {body} {
    variable failures
    if {[catch {uplevel 1 $body} message]} {
        lappend failures $message
        return 0
    }
    return 1
}

proc meas::run {bench body} {
    variable failures
    if {[catch {uplevel 1 $body} message]} {
        lappend failures $message
    }
    flush stdout
    if {[llength $failures]} {
        puts stderr [string map {\n " "} "$bench: [join $failures {; }]"]
        exit 1
    }
    exit 0
}
