package require tcltest
namespace import ::tcltest::*

set tests [file dirname [file normalize [info script]]]
set root [file dirname $tests]
set case [file join $tests cases datasheet]
source [file join $root scripts datasheet.tcl]

set scratch 0

proc copied {} {
    global case scratch
    set dir [file join /tmp tetlo-datasheet-[pid]-[incr scratch]]
    file delete -force $dir
    file mkdir $dir
    file copy [file join $case signoff] $dir
    sheet::use [file join $dir signoff]
    return $dir
}

# a copy of the case's build folder, with one file rewritten by a string map
proc altered {path map} {
    set dir [copied]
    set file [file join $dir signoff $path]
    set channel [open $file r]
    set text [read $channel]
    close $channel
    set changed [string map $map $text]
    if {$changed eq $text} {
        error "the map changed nothing in $path"
    }
    set channel [open $file w]
    puts -nonewline $channel $changed
    close $channel
    return $dir
}

proc fresh {} {
    sheet::use [file join $::case signoff]
}

# numbers and picks

test datasheet-number {significant digits without exponents} -body {
    lmap value {2.38906 -74.9172 30155.18 0.000382916 95 0} {sheet::number $value}
} -result {2.389 -74.92 30155 0.0003829 95.00 0}

test datasheet-number-decade {a value that rounds up to the next decade keeps its digits} -body {
    list [sheet::number 0.09999 3] [sheet::number 9.9996 4] [sheet::number 0.1004 3]
} -result {0.100 10.00 0.100}

test datasheet-number-bad {a figure that is not a number fails} -body {
    sheet::number 2.3x
} -returnCodes error -result {not a finite number: "2.3x"}

test datasheet-span {least and greatest in both orders} -body {
    list [sheet::span {2.437 2.246 2.389}] [sheet::span {2.246 2.437 2.389}] [sheet::span {-3.06 7.47}] \
        [sheet::span {7.47 -3.06}]
} -result {{2.246 2.437} {2.246 2.437} {-3.06 7.47} {-3.06 7.47}}

test datasheet-range {a range reads low to high in both orders} -body {
    list [sheet::range {2.625 2.246} 4] [sheet::range {2.246 2.625} 4] [sheet::range {7.1 7.1} 3]
} -result {{2.246 to 2.625} {2.246 to 2.625} 7.10}

test datasheet-span-empty {no values fail} -body {
    sheet::span {}
} -returnCodes error -result {no values to span}

# placeholders

test datasheet-fill {a placeholder takes the value that its run printed} -setup fresh -body {
    sheet::expand "f = {{fig osc tt_band_0_vtune_0.2 freq_ghz 4}} GHz, {{fig model tt error_pct 2}}%"
} -result {f = 2.389 GHz, 0.044%}

test datasheet-corners {corner cells in the order tt, ss_cold, ff_hot} -setup fresh -body {
    sheet::expand "| {{corners osc band_1_vtune_1.6 freq_ghz 4}} |"
} -result {| 2.437 | 2.352 | 2.529 |}

test datasheet-noted {a figure left out with a note reads as not judged} -setup fresh -body {
    list [sheet::expand "{{corners ccnf - suppression_t_db 3 noted}}"] [sheet::expand "{{notes ccnf}}"]
} -result {{16.3 | not judged, see note | 17.0} {- ss_cold: tail site not judged, site t: held shift below 8 x resolution}}

test datasheet-bound {a figure that its run marks as a bound reads as at most} -setup fresh -body {
    sheet::expand "{{corners ccnf - suppression_s_db 3 upper_bound_s}}"
} -result {7.47 | at most -3.06 | 0.263}

test datasheet-bound-missing {a bound marker that a run did not print fails} -body {
    set dir [altered tetlo/spec/ccnf/ff_hot/post.log {"upper_bound_s = 0\n" {}}]
    sheet::expand "{{corners ccnf - suppression_s_db 3 upper_bound_s}}"
} -cleanup {file delete -force $dir} -returnCodes error -match glob -result {missing marker upper_bound_s in */ccnf/ff_hot/post.log}

test datasheet-noted-missing {a figure left out without a note fails} -setup fresh -body {
    sheet::expand "{{corners ccnf - held_hz_per_ua_s 3 noted}} {{corners ccnf - ccnf_hz_per_ua_s 3 noted}}"
} -returnCodes error -match glob -result {missing figure ccnf_hz_per_ua_s in */ccnf/tt/post.log}

test datasheet-stopped {a figure of a run that stopped with its reason reads as no figure} -body {
    set dir [altered tetlo/spec/ccnf/ss_cold/post.log {"held_hz_per_ua_s = 12107.7\nsuppression_s_db = -3.06111"
        "ccnf: site s: held shift below 8 x resolution (-3533 against 631.4 Hz/uA)"}]
    list [sheet::expand "{{corners ccnf - suppression_s_db 3}}"] [sheet::expand "{{notes ccnf}}"]
} -cleanup {file delete -force $dir} -result {{7.47 | no figure, see note | 0.263} {- ss_cold: tail site not judged, site t: held shift below 8 x resolution
- ss_cold: the bench stopped: site s: held shift below 8 x resolution (-3533 against 631.4 Hz/uA)}}

test datasheet-missing-figure {a figure that the run did not print fails} -setup fresh -body {
    sheet::expand "{{fig osc tt_band_0_vtune_0.2 lo_vpp}}"
} -returnCodes error -match glob -result {missing figure lo_vpp in */osc/tt_band_0_vtune_0.2/post.log}

test datasheet-missing-run {a run that is not there fails} -setup fresh -body {
    sheet::expand "{{fig osc tt freq_ghz}}"
} -returnCodes error -match glob -result {missing run folder */spec/osc/tt}

test datasheet-missing-bench {a bench without runs fails} -setup fresh -body {
    sheet::expand "{{fig loop tt pm_deg}}"
} -returnCodes error -match glob -result {bench loop has no runs in *}

test datasheet-unknown {an unknown placeholder fails} -setup fresh -body {
    sheet::expand "{{figure osc tt freq_ghz}}"
} -returnCodes error -result {unknown placeholder {{figure osc tt freq_ghz}}}

test datasheet-arguments {a placeholder with too few arguments fails} -setup fresh -body {
    sheet::expand "{{fig osc freq_ghz}}"
} -returnCodes error -result {wrong arguments in {{fig osc freq_ghz}}}

test datasheet-unbalanced {a placeholder left open fails} -setup fresh -body {
    sheet::expand "{{label}} and \{\{fig osc tt_band_0_vtune_0.2 freq_ghz"
} -returnCodes error -match glob -result {unbalanced placeholder braces near *}

test datasheet-netlist {extracted and schematic cells are named} -setup fresh -body {
    list [sheet::expand "{{netlist tetlo}}"] [sheet::expand "{{origin tetlo}}"]
} -result {{the extracted layout of tetlo_core with the schematics of tetlo_bias and tetlo_buffer} {extracted layout}}

test datasheet-report {area, check and verdict from report.json} -setup fresh -body {
    sheet::expand "{{report tetlo_core tetlo_core.area_um2 5}} {{check tetlo_core lvs tetlo_core}} {{verdict tetlo}}"
} -result {30155 pass: 33 devices and 7 ports match OPEN}

test datasheet-report-missing {a figure that the report lacks fails} -setup fresh -body {
    sheet::expand "{{report tetlo_core tetlo_core.height_um}}"
} -returnCodes error -result {report has no figures/tetlo_core.height_um}

# logs

test datasheet-log-garbled {an unreadable figure in a post log fails} -body {
    set dir [altered tetlo/spec/osc/tt_band_0_vtune_0.2/post.log {2.389 2.3.89}]
    sheet::expand "{{fig osc tt_band_0_vtune_0.2 idd_ma}}"
} -cleanup {file delete -force $dir} -returnCodes error \
    -match glob -result {*/post.log:1: unreadable figure "freq_ghz = 2.3.89"}

test datasheet-log-unparsed {a stray line in a post log fails} -body {
    set dir [altered tetlo/spec/osc/tt_band_0_vtune_0.2/post.log {{idd_ma = 7.16} {idd_ma 7.16}}]
    sheet::expand "{{fig osc tt_band_0_vtune_0.2 freq_ghz}}"
} -cleanup {file delete -force $dir} -returnCodes error \
    -match glob -result {*/post.log:2: unparsed line "idd_ma 7.16"}

test datasheet-log-stray-reason {a reason line under another name than the bench's fails} -body {
    set dir [altered tetlo/spec/ccnf/ss_cold/post.log {"suppression_s_db = -3.06111"
        "suppression_s_db = -3.06111\nwarning: the hold moved"}]
    sheet::expand "{{corners ccnf - suppression_s_db 3}}"
} -cleanup {file delete -force $dir} -returnCodes error \
    -match glob -result {*/post.log:3: unparsed line "warning: the hold moved"}

test datasheet-log-command {tool output in a command log is passed over, figures are not} -body {
    set dir [altered tetlo/spec/model/tt/command.log {"lo_gain = 0.68" "lo_gain = high"}]
    sheet::expand "{{fig model tt error_pct}}"
} -cleanup {file delete -force $dir} -returnCodes error \
    -match glob -result {*/command.log:*: unreadable figure "lo_gain = high"}

test datasheet-log-twice {a figure printed twice fails} -body {
    set dir [altered tetlo/spec/model/tt/command.log {"lo_gain = 0.68" "lo_gain = 0.68\nlo_gain = 0.7"}]
    sheet::expand "{{fig model tt error_pct}}"
} -cleanup {file delete -force $dir} -returnCodes error -match glob -result {*: lo_gain printed twice}

# values.csv and table.md

test datasheet-results {the results table from values.csv and table.md} -setup fresh -body {
    lrange [sheet::results] 2 end
} -result [list \
    {| osc_corners | at least 2, at most 3 GHz | 2.246 to 2.625 GHz | 2.167 GHz at ss_cold band=1 vtune=0.2 | met |} \
    {| ccnf_suppression_mismatch | at least 6 dB | -16.60 to -12.30 dB, 3 samples, 1 an upper bound | at most -16.60 dB at tt sample 2 | unmet, out of reach |} \
    {| model_agreement | at most 1 % | not measured | not measured | not measured |} \
    {| phase_noise_1mhz | at most -112 dBc/Hz | -114.2 dBc/Hz | -111.1 dBc/Hz at ss_cold | missed (stretch) |} \
    {| ccnf_noise | at least 6 dB | 1.983 dB | 1.043 dB at ff_hot | unmet |} \
    {| core_negative_resistance (tetlo_core) | at least 2 | 3.051 | 2.979 at ss_cold | met |}]

test datasheet-results-reach {a failing row is out of reach only where the report lets it stand} -body {
    set dir [altered tetlo/report.json {{, "may_stand": true} {}}]
    lindex [sheet::results] 3
} -cleanup {file delete -force $dir} \
    -result {| ccnf_suppression_mismatch | at least 6 dB | -16.60 to -12.30 dB, 3 samples, 1 an upper bound | at most -16.60 dB at tt sample 2 | unmet |}

test datasheet-results-marker {a bounded figure whose run lacks the marker fails} -body {
    set dir [altered tetlo/spec/ccnf/tt_sample_3/post.log {"upper_bound_s = 0\n" {}}]
    sheet::results
} -cleanup {file delete -force $dir} -returnCodes error \
    -match glob -result {missing marker upper_bound_s in */ccnf/tt_sample_3/post.log}

test datasheet-runname {run folders of values.csv places} -body {
    lmap where {tt {tt sample 2} {ss_cold band=1 vtune=0.2}} {sheet::runname $where}
} -result {tt tt_sample_2 ss_cold_band_1_vtune_0.2}

test datasheet-values-garbled {a garbled values.csv line fails} -body {
    set dir [altered tetlo/spec/values.csv {ccnf_noise,tt,1.98337 ccnf_noise,tt,1.98x37}]
    sheet::results
} -cleanup {file delete -force $dir} -returnCodes error \
    -match glob -result {*/values.csv:11: garbled line "ccnf_noise,tt,1.98x37,dB,schematic"}

test datasheet-values-short {a values.csv line with a field missing fails} -body {
    set dir [altered tetlo/spec/values.csv {{,ss_cold band=1 vtune=0.2,2.167,GHz} {,ss_cold band=1 vtune=0.2,2.167}}]
    sheet::results
} -cleanup {file delete -force $dir} -returnCodes error \
    -match glob -result {*/values.csv:6: garbled line "osc_corners,ss_cold band=1 vtune=0.2,2.167,schematic"}

test datasheet-values-header {a values.csv with another header fails} -body {
    set dir [altered tetlo/spec/values.csv {row,where,value,unit,netlist row,where,value,unit}]
    sheet::results
} -cleanup {file delete -force $dir} -returnCodes error -match glob -result {*/values.csv:1: unexpected header *}

test datasheet-values-tt {a row with no tt value fails} -body {
    set dir [altered tetlo/spec/values.csv {ccnf_noise,tt, ccnf_noise,ss_cold,}]
    sheet::results
} -cleanup {file delete -force $dir} -returnCodes error -result {values.csv of tetlo holds no tt value of ccnf_noise}

test datasheet-table-garbled {a table.md line with a cell missing fails} -body {
    set dir [altered tetlo/spec/table.md {{| 2.167 | GHz |} {| 2.167 |}}]
    sheet::results
} -cleanup {file delete -force $dir} -returnCodes error -match glob -result {*/table.md:3: garbled line *}

test datasheet-status {signoff's status words} -body {
    lmap text {"met on the schematic" "missed on the schematic" "missed on the schematic (stretch)"
        "met (stretch)" "not measured"} {sheet::status $text}
} -result {met unmet {missed (stretch)} {met (stretch)} {not measured}}

test datasheet-status-unknown {an unknown status fails} -body {
    sheet::status "waived"
} -returnCodes error -result {unknown status "waived"}

test datasheet-status-row {a row's status by name, stretch left to the sentence} -setup fresh -body {
    sheet::expand "{{status ccnf_noise}}, {{status phase_noise_1mhz}}, {{status core_negative_resistance}}"
} -result {unmet, missed, met}

test datasheet-status-reach {a row's status names a row out of reach} -setup fresh -body {
    sheet::expand "{{status ccnf_suppression_mismatch}}, {{status ccnf_noise}}"
} -result {unmet and out of reach, unmet}

# channel table

proc channelcase {{skip {}}} {
    set dir [copied]
    set channel [open [file join $dir signoff tetlo spec model tt command.log] a]
    for {set mhz 2402} {$mhz <= 2480} {incr mhz} {
        if {$mhz == $skip} {
            continue
        }
        set band [expr {$mhz < 2417 ? 1 : 0}]
        puts $channel "channel_${mhz}_band = $band"
        puts $channel "channel_${mhz}_vtune_v = [expr {0.3 + ($mhz - 2402) * 0.01}]"
        puts $channel "channel_${mhz}_gain_mhz_per_v = [expr {100.0 + $mhz - 2402}]"
    }
    close $channel
    return $dir
}

test datasheet-channels {one line per channel with band, vtune and gain at each model corner} -body {
    set dir [channelcase]
    set lines [sheet::channeltable]
    list [llength $lines] [lindex $lines 0] [lindex $lines 2] [lindex $lines 17] [lindex $lines end]
} -cleanup {file delete -force $dir} -result [list 81 \
    {| Channel (MHz) | tt band | tt vtune (V) | tt gain (MHz/V) |} \
    {| 2402 | 1 | 0.300 | 100 |} {| 2417 | 0 | 0.450 | 115 |} {| 2480 | 0 | 1.08 | 178 |}]

test datasheet-channels-missing {a channel that the model run did not print fails} -body {
    set dir [channelcase 2440]
    sheet::channeltable
} -cleanup {file delete -force $dir} -returnCodes error -match glob -result {missing figure channel_2440_band in */model/tt/command.log}

# model bench points

test datasheet-curve {block points sorted by vtune} -setup fresh -body {
    set points [sheet::curve block 1 tt]
    list [llength $points] [lindex $points 0] [lindex $points end]
} -result {8 {0.2 2.246} {1.6 2.437}}

# 2.418 - 2.389 GHz over 0.2 V is 145 MHz/V, rising with vtune
test datasheet-gain {gain between adjacent points, in MHz/V} -body {
    set gain [sheet::gain {{0.2 2.389} {0.4 2.418} {0.6 2.452}}]
    lmap point $gain {list [format %.2f [lindex $point 0]] [format %.1f [lindex $point 1]]}
} -result {{0.30 145.0} {0.50 170.0}}

test datasheet-point {tuning point tokens} -body {
    list [sheet::point v0p2] [sheet::point v1p6] [catch {sheet::point v1.6} message] $message
} -result {0.2 1.6 1 {unreadable tuning point "v1.6"}}

test datasheet-model-tt {a model bench without a tt run fails} -body {
    set dir [copied]
    file rename [file join $dir signoff tetlo spec model tt] [file join $dir signoff tetlo spec model ss_cold]
    sheet::modelcorners
} -cleanup {file delete -force $dir} -returnCodes error -match glob -result {no model run at tt in *}

# the whole script

proc script {args} {
    exec [info nameofexecutable] [file join $::root scripts datasheet.tcl] {*}$args 2>@1
}

test datasheet-main {datasheet, results and plots from the case} -body {
    set dir [file join /tmp tetlo-datasheet-[pid]-main]
    file delete -force $dir
    script -build [file join $case signoff] -template [file join $case template.md] \
        -output $dir/sheet.md -plots $dir -results $dir/results.md -work $dir/work "test run"
    set channel [open $dir/sheet.md r]
    set first [gets $channel]
    set text [read $channel]
    close $channel
    list $first [string match "*Run: test run. Netlist: the extracted layout of tetlo_core*" $text] \
        [string match "*\{\{*" $text] [expr {[file size $dir/tuning.png] > 1000}] \
        [expr {[file size $dir/vco_gain.png] > 1000}] [expr {[file size $dir/phase_noise.png] > 1000}] \
        [string match "Run: test run\n\n| Row |*" [read [open $dir/results.md]]]
} -cleanup {file delete -force $dir} \
    -result {{<!-- generated by scripts/datasheet.tcl from tests/cases/datasheet/template.md; edit the template, not this file -->} 1 0 1 1 1 1}

test datasheet-main-closein {a datasheet without the closein run stops at its phase-noise plot} -body {
    set dir [copied]
    file delete -force [file join $dir signoff tetlo spec closein]
    script -build [file join $dir signoff] -template [file join $case template.md] \
        -output $dir/sheet.md -plots $dir -results $dir/results.md -work $dir/work "test run"
} -cleanup {file delete -force $dir} -returnCodes error -match glob -result {datasheet: bench closein has no runs in *}

test datasheet-main-label {the run label is required} -body {
    script -build [file join $case signoff]
} -returnCodes error -match glob -result {datasheet: usage: *}

test datasheet-main-report {a missing report.json stops the script} -body {
    set dir [copied]
    file delete [file join $dir signoff tetlo_core report.json]
    script -build [file join $dir signoff] -template [file join $case template.md] \
        -output $dir/sheet.md -plots $dir -results $dir/results.md -work $dir/work "test run"
} -cleanup {file delete -force $dir} -returnCodes error -match glob -result {datasheet: missing file */tetlo_core/report.json*}

# the table lines of a markdown file from a heading to the next heading of the same level
proc tablelines {path heading} {
    set lines {}
    set inside 0
    foreach line [split [sheet::load $path] \n] {
        if {[string match "## *" $line]} {
            set inside [expr {$line eq "## $heading"}]
        } elseif {$inside && [string match "|*" $line]} {
            lappend lines $line
        }
    }
    if {![llength $lines]} {
        error "no table under $heading in [file tail $path]"
    }
    return $lines
}

# the commit named by the first "on commit" of a file
proc runcommit {path} {
    if {![regexp {on\s+commit\s+([0-9a-f]{7,40})} [sheet::load $path] -> commit]} {
        error "no run named in [file tail $path]"
    }
    return $commit
}

test datasheet-readme {the README's results table is the datasheet's, from the same run} -body {
    list [expr {[tablelines [file join $root README.md] Results] eq \
                [tablelines [file join $root doc datasheet.md] "Specification rows"]}] \
        [expr {[runcommit [file join $root README.md]] eq \
               [runcommit [file join $root doc datasheet.md]]}]
} -result {1 1}

cleanupTests
