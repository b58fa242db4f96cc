# Power bench

source [file join [file dirname [file normalize [info script]]] lib sim.tcl]
sim::init

# Run locked at 61.5 GHz, 0 dBm, middle code
lassign [sim::divider power code 3 fin 61.5e9] wave text
set result [lock::drift $wave 61.5e9 2.5e-9]
lock::figure locked_drift_deg [dict get $result drift_deg]

# Average the supply current over the lock window
set current [expr {-[sim::value $text supply_a]}]
lock::figure supply_ma [expr {$current * 1e3}]
lock::figure power_mw [expr {$current * $::env(SIGNOFF_VDD) * 1e3}]
