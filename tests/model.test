# Model measurement tests

package require tcltest 2
namespace import ::tcltest::*
configure -verbose {body pass error} {*}$argv

set here [file dirname [file normalize [info script]]]
source [file join $here .. benches lib sim.tcl]
source [file join $here .. benches lib model.tcl]
set work [makeDirectory model_work]
set sim::dir $work

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# Run a deck in ngspice and return its log
proc spice {name text} {
    set deck [file join $::work $name.sp]
    set log [file join $::work $name.log]
    set file [open $deck w]
    puts $file "* $name\n$text\n.end"
    close $file
    exec ngspice -b -o $log $deck > /dev/null 2>@1
    set file [open $log r]
    set result [read $file]
    close $file
    return $result
}

# Tank Q

test q-1.1 {a parallel RLC of 150 ohm, 200 pH and 140.72 fF has Q 3.979 at 30 GHz} -body {
    set text [spice rlc "
iq a b dc 0 ac 1
r a b 150
l a b 200p
c a b 140.72f
rga a 0 1e12
rgb b 0 1e12
[model::q_measure a b]"]
    set tank [model::q_read $text]
    list [near [dict get $tank q] 3.9788 0.01] [near [dict get $tank resonance] 30.0 0.02] \
        [near [dict get $tank peak_ohm] 150.0 0.5]
} -result {1 1 1}

test q-1.2 {twice the resistance doubles Q} -body {
    set text [spice rlc2 "
iq a b dc 0 ac 1
r a b 300
l a b 200p
c a b 140.72f
rga a 0 1e12
rgb b 0 1e12
[model::q_measure a b]"]
    near [dict get [model::q_read $text] q] 7.9576 0.02
} -result 1

test q-1.3 {a log without the lower 3 dB point fails} -body {
    list [catch {model::q_read "z_peak = 1.5e+02 at= 3.0e+10\nf_high = 3.4e+10\n"} message] $message
} -result {1 {no value for f_low in the ngspice log}}

test q-1.4 {3 dB points that do not enclose the peak fail} -body {
    catch {model::q_read "z_peak = 1.5e+02 at= 3.0e+10\nf_low = 3.1e+10\nf_high = 3.4e+10\n"}
} -result 1

# Injection ratio and swing

test injection-1.1 {5 mA mean and 7 mA at 61.5 GHz give a ratio of 1.4, and 0.4 V a side a swing of 0.8 V} -body {
    lassign [model::injection_measure i(vsense) p m 61.5e9 2.5e-9 3.6e-9] measure to
    set text [spice injection "
bt 0 n i = 5e-3 + 7e-3 * cos(2 * 3.141592653589793 * 61.5e9 * time + 0.7)
vsense n 0 dc 0
bp p 0 v = 0.4 * sin(2 * 3.141592653589793 * 30.75e9 * time)
bm m 0 v = -0.4 * sin(2 * 3.141592653589793 * 30.75e9 * time)
.control
tran 0.2p 3.6n 0 0.2p
$measure
.endc"]
    set result [model::injection_read $text 2.5e-9 $to]
    list [near [dict get $result iosc] 5e-3 1e-5] [near [dict get $result iinj] 7e-3 3e-5] \
        [near [dict get $result eta] 1.4 0.007] [near [dict get $result tank_v] 0.8 0.002]
} -result {1 1 1 1}

test injection-1.2 {a component at fin/2 is not counted at fin} -body {
    lassign [model::injection_measure i(vsense) p m 61.5e9 2.5e-9 3.6e-9] measure to
    set text [spice half "
bt 0 n i = 5e-3 + 7e-3 * cos(2 * 3.141592653589793 * 30.75e9 * time)
vsense n 0 dc 0
bp p 0 v = 0.4
bm m 0 v = 0
.control
tran 0.2p 3.6n 0 0.2p
$measure
.endc"]
    set result [model::injection_read $text 2.5e-9 $to]
    expr {[dict get $result eta] < 0.02}
} -result 1

test injection-1.3 {the window is cut to 67 whole periods of 61.5 GHz} -body {
    lassign [model::injection_measure i(v) p m 61.5e9 2.5e-9 3.6e-9] measure to
    list [near $to [expr {2.5e-9 + 67 / 61.5e9}] 1e-18] [string match "*from=2.5e-9 to=$to*" $measure]
} -result {1 1}

test injection-1.4 {a window shorter than one period fails} -body {
    catch {model::injection_measure i(v) p m 61.5e9 2.5e-9 2.51e-9}
} -result 1

test injection-1.5 {a log without the sine integral fails} -body {
    list [catch {model::injection_read "tail_dc = 5e-3\ntail_c = 1e-12\ntank_max = 0.8\ntank_min = -0.8\n" 0 1e-9} message] $message
} -result {1 {no value for tail_s in the ngspice log}}

test injection-1.6 {a mean current of zero fails} -body {
    catch {model::injection_read "tail_dc = 0\ntail_c = 1e-12\ntail_s = 0\ntank_max = 0.8\ntank_min = -0.8\n" 0 1e-9}
} -result 1

# Model edges in Icarus

test edges-1.1 {the model's edges at code 3 lie at 2 f0 (1 -+ w/2)} -body {
    set parameters [dict create f0_ghz 31.0 q 3.5 eta 0.9 swing_v 0.7 shift 0.0]
    set edges [model::edges $parameters]
    set w [expr {(0.23 + 0.73 * 0.7) * (2.0 / acos(-1)) * 0.9 / 3.5}]
    list [near [dict get $edges lower] [expr {62.0 * (1 - $w / 2)}] 0.02] \
        [near [dict get $edges upper] [expr {62.0 * (1 + $w / 2)}] 0.02] \
        [near [model::width $edges] $w 0.001]
} -result {1 1 1}

test edges-1.2 {a model with no injection has no window and fails} -body {
    catch {model::edges [dict create f0_ghz 31.0 q 3.5 eta 0.0 swing_v 0.7 shift 0.0]}
} -result 1

test edges-1.3 {a code's own edge search keeps its own image and log beside the middle code's} -body {
    set middle [model::edges [dict create f0_ghz 31.0 q 3.5 eta 0.9 swing_v 0.7 shift 0.0]]
    set own [model::edges [dict create f0_ghz 29.0 q 7.0 eta 0.9 swing_v 0.7 shift 0.0] edges_c5]
    set file [open [file join $work model edges.log] r]
    set text [read $file]
    close $file
    set w [expr {(0.23 + 0.73 * 0.7) * (2.0 / acos(-1)) * 0.9 / 7.0}]
    list [file exists [file join $work model edges_c5.vvp]] [file exists [file join $work model edges_c5.log]] \
        [expr {[sim::value $text lower_ghz] == [dict get $middle lower]}] \
        [near [dict get $own lower] [expr {58.0 * (1 - $w / 2)}] 0.02] \
        [near [dict get $own upper] [expr {58.0 * (1 + $w / 2)}] 0.02]
} -result {1 1 1 1 1}

# Run names of each code

test names-1.1 {the middle code keeps its bare run names and every other code adds its own} -body {
    lmap code {3 0 5 7} {list [model::run_name centre $code] [model::run_name edges $code]}
} -result {{centre edges} {centre_c0 edges_c0} {centre_c5 edges_c5} {centre_c7 edges_c7}}

# Stand in for the tank's ac run and the locked run, recording each locked run's name
proc stub_runs {locked} {
    set ::runs_seen {}
    rename model::q q_saved
    rename model::injection injection_saved
    proc model::q {code} {
        return [dict create q [expr {3.0 + $code / 10.0}]]
    }
    proc model::injection {name fin code} [string map [list @LOCKED@ $locked] {
        lappend ::runs_seen [list $name [expr {$fin / 1e9}] $code]
        return [dict create locked @LOCKED@ eta [expr {1.0 + $code / 100.0}] tank_v 0.8 peak_mv 700.0]
    }]
}
proc unstub_runs {} {
    rename model::q {}
    rename model::injection {}
    rename q_saved model::q
    rename injection_saved model::injection
}

test names-1.2 {each code's locked run at twice f0 takes its own name} -setup {
    stub_runs 1
} -body {
    set middle [model::characterise 3 30.9e9]
    set own [model::characterise 5 29.0e9]
    list $::runs_seen [dict get $own q] [dict get $own eta] [dict get $own swing_v] [dict get $own f0_ghz] \
        [dict get $middle q]
} -cleanup {
    unstub_runs
} -result {{{centre 61.8 3} {centre_c5 58.0 5}} 3.5 1.05 0.8 29.0 3.3}

test characterise-1.1 {a code whose twice f0 does not lock fails} -setup {
    stub_runs 0
} -body {
    model::characterise 6 28.0e9
} -cleanup {
    unstub_runs
} -returnCodes error -result {model: twice f0 (56.000 GHz) does not lock at code 6}

# Figures of every code

# Stand in for the characterisation and the edge finder, recording what each was given
proc stub_codes {failing} {
    set ::calls {}
    rename model::characterise characterise_saved
    rename model::edges edges_saved
    proc model::characterise {code f0} [string map [list @FAILING@ $failing] {
        lappend ::calls [list characterise $code $f0]
        if {$code == @FAILING@} {
            error "model: twice f0 does not lock at code $code"
        }
        return [dict create f0_ghz [expr {$f0 / 1e9}] q [expr {4.0 + $code / 10.0}] eta 1.1 swing_v 0.8 shift 0.0]
    }]
    proc model::edges {parameters name} {
        lappend ::calls [list edges $name]
        set centre [expr {2.0 * [dict get $parameters f0_ghz]}]
        set half [expr {$centre / [dict get $parameters q] / 20.0}]
        return [dict create lower [expr {$centre - $half}] upper [expr {$centre + $half}]]
    }
}
proc unstub_codes {} {
    rename model::characterise {}
    rename model::edges {}
    rename characterise_saved model::characterise
    rename edges_saved model::edges
}
set middle_parameters [dict create f0_ghz 31.0 q 4.1 eta 1.1 swing_v 0.82 shift 0.0]
set middle_edges [dict create lower 57.5 upper 66.2]

test codes-1.1 {each other code is characterised at its own f0 and prints its own figures} -setup {
    stub_codes -1
} -body {
    model::code_figures {5 29.0e9 3 31.0e9} $middle_parameters $middle_edges
    set ::calls
} -cleanup {
    unstub_codes
} -result {{characterise 5 29.0e9} {edges edges_c5}} -output "q_code3 = 4.100
eta_code3 = 1.100
swing_v_code3 = 0.820
width_code3 = 0.14066
code 5
q_code5 = 4.500
eta_code5 = 1.100
swing_v_code5 = 0.800
width_code5 = 0.02222
"

test codes-1.2 {a code that does not free-run prints why and gets no figures} -setup {
    stub_codes -1
} -body {
    model::code_figures {7 0.0 3 31.0e9} $middle_parameters $middle_edges
    set ::calls
} -cleanup {
    unstub_codes
} -result {} -match glob -output "q_code3 = 4.100
*width_code3 = 0.14066
  code 7 does not free-run at this corner, so it has no Q, Iinj/Iosc, swing or width
"

test codes-1.3 {a code whose locked run fails stops the figures} -setup {
    stub_codes 4
} -body {
    model::code_figures {3 31.0e9 4 30.0e9 5 29.0e9} $middle_parameters $middle_edges
} -cleanup {
    unstub_codes
} -returnCodes error -match glob -output "*width_code3 = 0.14066
code 4
" -result {model: twice f0 does not lock at code 4}

# Seeds of the edge searches from a parameter file
proc write_parameters {text} {
    set root [makeDirectory seeds_root]
    file mkdir [file join $root model]
    set file [open [file join $root model parameters.txt] w]
    puts -nonewline $file $text
    close $file
    return $root
}
set parameters "# header\ncorner  q  model_lower_ghz  model_upper_ghz\ntyp  4.1  57.508  66.225\nslow_hot  3.5  55.707  -\n"

test seeds-1.1 {a corner takes its row's model edges} -setup {
    set saved $sim::root
    set sim::root [write_parameters $parameters]
    set ::env(SIGNOFF_CORNER) typ
} -body {
    model::seeds 3
} -cleanup {
    set sim::root $saved
} -result {lower 57.508 upper 66.225}

test seeds-1.2 {a mismatch sample takes its corner's row} -setup {
    set saved $sim::root
    set sim::root [write_parameters $parameters]
    set ::env(SIGNOFF_CORNER) typ_sample_3
} -body {
    model::seeds 3
} -cleanup {
    set sim::root $saved
} -result {lower 57.508 upper 66.225}

test seeds-1.3 {a dash in place of an edge fails} -setup {
    set saved $sim::root
    set sim::root [write_parameters $parameters]
    set ::env(SIGNOFF_CORNER) slow_hot
} -body {
    model::seeds 3
} -cleanup {
    set sim::root $saved
} -returnCodes error -match glob -result {model_upper_ghz of slow_hot in * is not a number: '-'}

test seeds-1.4 {a corner without a row characterises the model} -setup {
    set saved $sim::root
    set sim::root [write_parameters $parameters]
    set ::env(SIGNOFF_CORNER) ss_cold_crossed
    rename model::characterise characterise_saved
    rename model::edges edges_saved
    proc model::characterise {code} { return [list code $code] }
    proc model::edges {parameters} { return [list lower 50.0 upper 60.0 from $parameters] }
} -body {
    model::seeds 3
} -cleanup {
    set sim::root $saved
    rename model::characterise {}
    rename model::edges {}
    rename characterise_saved model::characterise
    rename edges_saved model::edges
} -result {lower 50.0 upper 60.0 from {code 3}}

test seeds-1.5 {a file without a header line fails} -setup {
    set saved $sim::root
    set sim::root [write_parameters "typ 4.1 57.5 66.2\n"]
    set ::env(SIGNOFF_CORNER) typ
} -body {
    model::seeds 3
} -cleanup {
    set sim::root $saved
} -returnCodes error -match glob -result {no header line in *}

test seeds-1.6 {a file without the model's edge columns fails} -setup {
    set saved $sim::root
    set sim::root [write_parameters "corner  q  model_lower_ghz\ntyp  4.1  57.5\n"]
    set ::env(SIGNOFF_CORNER) typ
} -body {
    model::seeds 3
} -cleanup {
    set sim::root $saved
} -returnCodes error -match glob -result {no column model_upper_ghz in *}

cleanupTests
