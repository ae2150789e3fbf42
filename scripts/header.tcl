# writes a corner header for hand runs of the block decks, with the same kit files that
# signoff loads, and an ngspice start-up file beside it
# usage: tclsh scripts/header.tcl CORNER FOLDER

set corners {
    tt      {process tt res typical cap typical temp 27  vdd 1.8 files {res_nom cap_nom} rescap res_typical__cap_typical}
    ss_cold {process ss res high    cap high    temp -20 vdd 1.7 files {res_high cap_high} rescap res_high__cap_high}
    ff_hot  {process ff res low     cap low     temp 85  vdd 1.9 files {res_low cap_low} rescap res_low__cap_low}
}

lassign $argv corner folder
if {![dict exists $corners $corner] || $folder eq ""} {
    puts stderr "usage: tclsh scripts/header.tcl tt|ss_cold|ff_hot FOLDER"
    exit 1
}
if {![info exists env(PDK_ROOT)]} {
    puts stderr "header: PDK_ROOT is not set"
    exit 1
}
set kit [file join $env(PDK_ROOT) sky130A libs.tech combined]
if {![file isdirectory $kit]} {
    puts stderr "header: no sky130A models under $kit"
    exit 1
}
set setting [dict get $corners $corner]
set process [dict get $setting process]

set lines [list "* $corner header for hand runs, written by scripts/header.tcl"]
foreach name {MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1} {
    lappend lines ".param $name"
}
lappend lines ".include $kit/continuous/parameters_fet_$process.spice"
foreach part [dict get $setting files] {
    lappend lines ".include $kit/continuous/parameters_$part.spice"
}
foreach part {global fet bjt diodes resistors capacitors} {
    lappend lines ".include $kit/continuous/models_$part.spice"
}
lappend lines ".include $kit/corners/$process.spice"
set special [file join $kit corners $process specialized_cells.spice]
if {$process eq "tt" && [file exists $special]} {
    lappend lines ".include $special"
}
set rescap [dict get $setting rescap]
lappend lines ".include $kit/rescap/$rescap.spice" ".include $kit/rescap/${rescap}__lin.spice"
lappend lines ".option seed=1" ".temp [dict get $setting temp]" ".param vdd=[dict get $setting vdd]"

file mkdir $folder
set channel [open [file join $folder header.spice] w]
puts $channel [join $lines \n]
close $channel
set channel [open [file join $folder .spiceinit] w]
puts $channel [join {"set num_threads=1" "set ng_nomodcheck" "set norefvalue" "set numdgt=10" "set ngbehavior=hsa"} \n]
close $channel
