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
} -result {tran 0.2e-12 3.60002222222e-09 2.5e-9 0.2e-12}

test window-1.2 {a free-running run counts from 1 ns and ends at 1.8 ns} -setup {
    set ::decks {}
} -body {
    sim::free_running 0
    dict get $::decks free_c0
} -result {tran 0.2e-12 1.80002222222e-09 1.0e-9 0.2e-12}

cleanupTests
