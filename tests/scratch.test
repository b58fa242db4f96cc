# Scratch runner tests

package require tcltest 2
namespace import ::tcltest::*
configure -verbose {body pass error} {*}$argv

set here [file dirname [file normalize [info script]]]
source [file join $here .. records scratch.tcl]
set work [makeDirectory scratch_work]

# Write a bench log under a run folder as signoff sim lays it out
proc bench_log {out bench folder lines} {
    file mkdir [file join $out spec $bench $folder]
    set file [open [file join $out spec $bench $folder command.log] w]
    puts $file [join $lines \n]
    close $file
}

proc job {out bench output {exit 0}} {
    dict create name "$bench x" bench $bench out $out output $output exit $exit
}

test truncated-1.1 {a shortened figure line is read whole from the bench's log} -setup {
    set out [file join $work run1]
    bench_log $out stress fast_hot_temp_-20 {
        "bench at fast_hot" "  cycle_code7 103.2 s" "lv_max_v = 1.285" "pair_vbc_v = 0.881"
        "q3_vbc_v = 0.135" "sink_vce_v = 1.530"}
} -body {
    set result [scratch::judge [job $out stress {
        "stress fast_hot temp=-20: lv_max_v=1.285, pair_vbc_v=0.881 and 2 more"
        "row lv_stress, met on the schematic: 1.285 V (at most 1.32) at fast_hot temp=-20"}]]
    list [dict get $result status] [dict get $result figures]
} -result {met {{fast_hot temp=-20} {lv_max_v 1.285 pair_vbc_v 0.881 q3_vbc_v 0.135 sink_vce_v 1.530}}}

test truncated-1.2 {a log that holds fewer figures than signoff counted fails the point} -setup {
    set out [file join $work run2]
    bench_log $out stress typ_temp_85 {"lv_max_v = 1.2" "pair_vbc_v = 0.8" "q3_vbc_v = 0.1"}
} -body {
    set result [scratch::judge [job $out stress {"stress typ temp=85: lv_max_v=1.2 and 3 more"}]]
    list [dict get $result status] [dict get $result errors]
} -match glob -result {failed {{typ temp=85: * prints 3 figures, against the 4 that signoff counted}}}

test truncated-1.3 {a shortened line without a log fails the point} -body {
    set result [scratch::judge [job [file join $work none] trim {"trim slow_hot: drift_deg=0.17 and 9 more"}]]
    list [dict get $result status] [dict get $result errors]
} -match glob -result {failed {{slow_hot: signoff shortened its figure line, and there is no log * to read them from}}}

test truncated-1.4 {a figure that signoff showed must be in the log} -setup {
    set out [file join $work run4]
    bench_log $out divide typ {"fixed_drift_deg = 0.02" "f0_ghz = 30.9"}
} -body {
    set result [scratch::judge [job $out divide {"divide typ: centred_drift_deg=0.2 and 1 more"}]]
    dict get $result errors
} -match glob -result {{typ: * does not print centred_drift_deg, which signoff showed}}

test truncated-1.5 {a logged figure that is not a number fails the point} -setup {
    set out [file join $work run5]
    bench_log $out divide typ {"fixed_drift_deg = 0.02" "f0_ghz = nan"}
} -body {
    set result [scratch::judge [job $out divide {"divide typ: fixed_drift_deg=0.02 and 1 more"}]]
    dict get $result errors
} -match glob -result {{typ: * prints f0_ghz as 'nan', not a number}}

test truncated-1.6 {a whole line is taken as printed} -body {
    set result [scratch::judge [job [file join $work none] model {"model typ: q=4.122, edge_error_ghz=0.375"}]]
    list [dict get $result status] [dict get $result figures]
} -result {met {typ {q 4.122 edge_error_ghz 0.375}}}

test summary-1.1 {the run summary gives the job count} -body {
    set scratch::wall 120.0
    set scratch::width 8
    regexp -inline {at most \d+ at a time} [scratch::run_summary {a 1 b 2} 600.0]
} -cleanup {
    set scratch::width 3
} -result {{at most 8 at a time}}

test silent-1.1 {a silent bench that exits cleanly without figures reads as met} -body {
    set job [job [file join $work none] lock_power {"Not a sign-off."}]
    dict set job silent 1
    dict get [scratch::judge $job] status
} -result met

test silent-1.2 {a bench without figures that is not silent fails} -body {
    dict get [scratch::judge [job [file join $work none] lock_power {"Not a sign-off."}]] errors
} -result {{signoff sim printed no figures (exit 0): Not a sign-off.}}

test silent-1.3 {a silent bench that exits with an error still fails} -body {
    set job [job [file join $work none] lock_power {"ngspice failed"} 1]
    dict set job silent 1
    dict get [scratch::judge $job] status
} -result failed

cleanupTests
