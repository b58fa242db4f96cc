# Simulation runner tests

package require tcltest 2
namespace import ::tcltest::*
configure -verbose {body pass error} {*}$argv

set here [file dirname [file normalize [info script]]]
source [file join $here .. benches lib sim.tcl]

# Stand in for ngspice and the noise source, keeping each deck's transient line
proc sim::noise_source {} {
    return "* noise"
}
proc sim::run {name body {production 0}} {
    regexp -line {^tran .*$} $body line
    lappend ::decks $name $line
    dict set ::bodies $name $body
    return ""
}
proc lock::read_wave {path} {
    set wave {}
    for {set i 0} {$i < 400} {incr i} {
        lappend wave [expr {$i * 1e-11}] [expr {sin($i * 0.5)}]
    }
    return $wave
}

test window-1.1 {a free-running run leaves the lock window of later runs alone} -setup {
    set ::decks {}
} -body {
    sim::free_running 3
    sim::divider fixed fin 61.5e9
    dict get $::decks fixed
} -result {tran 0.2e-12 3.10002222222e-09 2.0e-9 0.2e-12}

test window-1.2 {a free-running run counts from 1 ns and ends at 1.5 ns} -setup {
    set ::decks {}
} -body {
    sim::free_running 0
    dict get $::decks free_c0
} -result {tran 0.2e-12 1.50002222222e-09 1.0e-9 0.2e-12}

test window-1.3 {an edge search's lock test ends at 2.6 ns and is judged from 1.5 ns} -setup {
    set ::decks {}
    set sim::runs 0
} -body {
    set locked [sim::locks 3 step 0.1e-12 61.5]
    list $locked [dict get $::decks lock_00_c3_61.500]
} -result {0 {tran 0.1e-12 2.60001111111e-09 1.5e-9 0.1e-12}}

test window-1.4 {a steady-state judgement keeps the window from 2 ns} -setup {
    set ::decks {}
} -body {
    sim::judge pick 61.5e9 code 3
    dict get $::decks pick
} -result {tran 0.2e-12 3.10002222222e-09 2.0e-9 0.2e-12}

test window-1.5 {the lock test window is judged from its own start} -setup {
    set ::decks {}
} -body {
    set result [sim::judge probe 61.5e9 code 3 {*}[sim::test_window]]
    set t1 [dict get $result t1]
    list [dict get $::decks probe] [expr {$t1 >= 1.5e-9 && $t1 < 2.0e-9}]
} -result {{tran 0.2e-12 2.60002222222e-09 1.5e-9 0.2e-12} 1}

# Sample sin(2 pi f t - lag) from 0 to 4 ns
proc tone {frequency lag} {
    set wave {}
    for {set i 0} {$i <= 20000} {incr i} {
        set t [expr {$i * 2e-13}]
        lappend wave $t [expr {0.3 * sin(2.0 * acos(-1.0) * ($frequency * $t - $lag / 360.0))}]
    }
    return $wave
}

test quad-1.1 {a normal-mode run returns its wave and log and saves no I or Q node} -setup {
    set ::bodies {}
} -body {
    set returned [sim::divider fixed fin 61.5e9]
    set body [dict get $::bodies fixed]
    list [llength $returned] [regexp -line {^save .*out[iq]} $body] [regexp {xload[iq]|linearize vout v} $body] \
        [regexp -line {^xquad quad bench_level level=0$} $body]
} -result {2 0 0 1}

test quad-1.2 {a quadrature-mode run saves the four I and Q nodes and returns their waves} -setup {
    set ::bodies {}
} -body {
    lassign [sim::divider fixed fin 61.5e9 quad 1] wave text outputs
    set body [dict get $::bodies fixed]
    list [dict keys $outputs] \
        [regexp -line {^save v\(outp\) v\(outn\) vcc#branch\s+v\(outip\) v\(outin\) v\(outqp\) v\(outqn\) v\(xdut\.xquad\.drivep\) v\(xdut\.xquad\.driven\)$} $body] \
        [regexp -line {^xquad quad bench_level level=1$} $body] \
        [regexp -line {^linearize vout vi vq vdrive$} $body]
} -result {{i q drive} 1 1 1}

test quad-1.3 {a quad option other than 0 or 1 is refused} -body {
    sim::divider fixed fin 61.5e9 quad yes
} -returnCodes error -result {quad must be 0 or 1, not 'yes'}

test quad-1.4 {an unlocked window gets failing figures without a measurement} -body {
    set figures [sim::quadrature {locked 0 drift_deg 200.0} {} {} 61.5e9 2.5e-9]
    lmap key {phase_error_deg imbalance_db swing_mv drift_deg} {dict get $figures $key}
} -result {180.0 99.0 0.0 200.0}

test quad-1.5 {a silent I output in a locked window gives failing figures} -body {
    set flat {}
    foreach {t v} [tone 30.75e9 0] {
        lappend flat $t 0.0
    }
    set figures [sim::quadrature {locked 1 drift_deg 0.1} [tone 30.75e9 0] [dict create i $flat q [tone 30.75e9 90]] \
        61.5e9 2.5e-9]
    dict with figures {
        list $phase_error_deg $swing_mv $imbalance_db
    }
} -result {180.0 0.0 99.0}

test quad-1.10 {a garbled I output in a locked window stops the bench} -body {
    set garbled [lreplace [tone 30.75e9 0] 101 101 nan]
    sim::quadrature {locked 1 drift_deg 0.1} [tone 30.75e9 0] [dict create i $garbled q [tone 30.75e9 90]] \
        61.5e9 2.5e-9
} -returnCodes error -match glob -result {quad: *not a finite number*}

test quad-1.11 {the quadrature figures print under their prefix in a fixed order} -body {
    sim::quadrature_print quad_ [dict merge $sim::quadrature_failing {drift_deg 360}]
} -output "quad_phase_error_deg = 180.00\nquad_imbalance_db = 99.000\nquad_swing_mv = 0.0\nquad_drift_deg = 360.00\nquad_h3_pct = 100.00\nquad_h3_drive_pct = 100.00\n"

test quad-1.6 {a locked window with Q 93 deg behind I reads 3 deg and its swing} -body {
    set figures [sim::quadrature {locked 1 drift_deg 0.1} [tone 30.75e9 0] \
        [dict create i [tone 30.75e9 0] q [tone 30.75e9 93] drive [tone 30.75e9 0]] 61.5e9 2.5e-9]
    list [format %.2f [dict get $figures phase_error_deg]] [format %.1f [dict get $figures swing_mv]] \
        [format %.2f [dict get $figures h3_pct]] [format %.2f [dict get $figures h3_drive_pct]]
} -result {3.00 300.0 0.00 0.00}

test quad-1.7 {the worst of several sets takes each figure's worst} -body {
    set worst [sim::quadrature_worst {
        {locked 1 drift_deg 0.5 phase_error_deg 2.0 delay_deg 92.0 imbalance_db 0.1 peak_i_mv 300.0 peak_q_mv 280.0 swing_mv 280.0 h3_pct 1.0 h3_drive_pct 3.0}
        {locked 1 drift_deg 0.2 phase_error_deg 4.0 delay_deg 86.0 imbalance_db 0.3 peak_i_mv 260.0 peak_q_mv 290.0 swing_mv 260.0 h3_pct 0.5 h3_drive_pct 4.0}
    }]
    lmap key {locked drift_deg phase_error_deg imbalance_db swing_mv h3_pct h3_drive_pct} {dict get $worst $key}
} -result {1 0.5 4.0 0.3 260.0 1.0 4.0}

test quad-1.8 {an unlocked set makes the worst unlocked with failing figures} -body {
    set worst [sim::quadrature_worst [list \
        {locked 1 drift_deg 0.5 phase_error_deg 2.0 delay_deg 92.0 imbalance_db 0.1 peak_i_mv 300.0 peak_q_mv 280.0 swing_mv 280.0 h3_pct 1.0 h3_drive_pct 3.0} \
        [sim::quadrature {locked 0 drift_deg 200.0} {} {} 61.5e9 2.5e-9]]]
    lmap key {locked drift_deg phase_error_deg imbalance_db swing_mv} {dict get $worst $key}
} -result {0 200.0 180.0 99.0 0.0}

test quad-1.9 {judge adds the quadrature figures of its window in quadrature mode alone} -body {
    # The stub's waves all run at 7.96 GHz in phase, so Q lags I by a whole period
    set fin [expr {2.0 * 0.5 / (2.0 * acos(-1.0) * 1e-11)}]
    set normal [sim::judge fixed $fin]
    set result [sim::judge fixed $fin quad 1]
    list [dict exists $normal quad] [dict get $result locked] \
        [format %.1f [dict get $result quad phase_error_deg]]
} -result {0 1 90.0}

# Log lines of an operating point search and a transient
set op_found {Note: Starting dynamic gmin stepping
Warning: singular matrix:  check nodes q.xloadq.xholdp.qnpn13g2#emitter and xloadq.xtail.dt

Warning: Dynamic gmin stepping failed
Note: Starting true gmin stepping
Note: True gmin stepping completed

Initial Transient Solution
--------------------------}
set op_lost {Note: Starting dynamic gmin stepping
Warning: singular matrix:  check nodes a and b

Warning: Dynamic gmin stepping failed

Initial Transient Solution
--------------------------}

test failure-1.1 {a clean log reports nothing} -body {
    sim::failure "Initial Transient Solution\nsupply_a = -1.3e-02"
} -result {}

test failure-1.2 {a singular matrix that gmin stepping got past is passed over} -body {
    sim::failure "$op_found\nsupply_a = -1.3e-02"
} -result {}

test failure-1.3 {a singular matrix with no stepping completed after it fails} -body {
    sim::failure $op_lost
} -result {Warning: singular matrix:  check nodes a and b}

test failure-1.4 {a singular matrix in the transient fails} -body {
    sim::failure "$op_found\nWarning: singular matrix:  check nodes c and d\nsupply_a = -1.3e-02"
} -result {Warning: singular matrix:  check nodes c and d}

test failure-1.5 {a singular matrix in a run without a transient fails unless stepping completes} -body {
    list [sim::failure "Warning: singular matrix:  check nodes a and b\ndensity = 1e-11"] \
        [sim::failure "Warning: singular matrix:  check nodes a and b\nNote: True gmin stepping completed"]
} -result {{Warning: singular matrix:  check nodes a and b} {}}

test failure-1.6 {errors and a lost timestep fail wherever they come} -body {
    list [sim::failure "Error: no such vector vi\n$op_found"] \
        [sim::failure "$op_found\ndoAnalyses: TRAN:  Timestep too small; time = 3.6e-09"]
} -result {{Error: no such vector vi} {doAnalyses: TRAN:  Timestep too small; time = 3.6e-09}}

test trimmed-1.1 {a locked corner takes its trimmed code from the table without a trim} -setup {
    set ::decks {}
    set ::env(SIGNOFF_CORNER) fast_hot
} -body {
    list [trimmed_61p5] $::decks
} -result {4 {}}

test trimmed-1.2 {a trim that picks the table's code passes the check} -setup {
    set ::env(SIGNOFF_CORNER) slow_hot
} -body {
    check_trimmed_61p5 {picks {{57.0 4} {61.5 2} {66.0 0}}}
} -output "  the trim picks code 2 for 61.5 GHz, as the stress bench's table gives\n"

test trimmed-1.3 {a trim that picks another code than the table stops the bench} -setup {
    set ::env(SIGNOFF_CORNER) typ
} -body {
    check_trimmed_61p5 {picks {{57.0 5} {61.5 4} {66.0 1}}}
} -returnCodes error -match glob -result {the trim picks code 4 for 61.5 GHz at typ, but *gives the stress bench code 3}

test trimmed-1.4 {a corner that the table lacks is reported and not checked} -setup {
    set ::env(SIGNOFF_CORNER) nocorner
} -body {
    check_trimmed_61p5 {picks {{61.5 6}}}
} -output "  the trim picks code 6 for 61.5 GHz, and nocorner is not in the stress bench's table\n"

test wake-1.1 {a wake run drives en and iref with the same three edges from the disabled state} -body {
    set lines [sim::macro 61.5e9 0.632 7 {wake 0.1e-9 2.2e-9 3.4e-9} 0]
    lsearch -all -inline -regexp [split $lines \n] {^x(en|iref) }
} -result {{xen en bench_wake twake=0.1e-9 toff=2.2e-9 ton=3.4e-9} {xiref iref bench_iref_wake twake=0.1e-9 toff=2.2e-9 ton=3.4e-9}}

cleanupTests
