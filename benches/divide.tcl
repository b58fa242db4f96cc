# Divide bench

source [file join [file dirname [file normalize [info script]]] lib sim.tcl]
sim::init
set code 3

# Measure the free-running frequency
lassign [sim::divider free code $code] wave
set f0 [lock::frequency $wave 2.5e-9]
lock::figure f0_ghz [expr {$f0 / 1e9}]

# Lock 61.5 GHz with the middle code
lassign [sim::divider fixed code $code fin 61.5e9] wave
set result [lock::drift $wave 61.5e9 2.5e-9]
puts "  61.5 GHz: [dict get $result reason]"
lock::figure fixed_drift_deg [dict get $result drift_deg]
lock::figure fixed_swing_mv [dict get $result peak_mv]

# Lock twice the free-running frequency
set fin [expr {2.0 * $f0}]
lassign [sim::divider centred code $code fin $fin] wave
set result [lock::drift $wave $fin 2.5e-9]
puts "  [format %.3f [expr {$fin / 1e9}]] GHz: [dict get $result reason]"
lock::figure centred_drift_deg [dict get $result drift_deg]
lock::figure centred_swing_mv [dict get $result peak_mv]
puts [format "  %d runs, %.0f s of ngspice" $sim::runs $sim::seconds]
