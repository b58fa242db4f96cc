# Divide bench

source [file join [file dirname [file normalize [info script]]] lib sim.tcl]
sim::init
set code 3

# Centre on twice the free-running frequency
set centre [expr {[sim::centre $code] * 1e9}]

# Lock 61.5 GHz with the middle code
set result [sim::judge fixed 61.5e9 code $code]
lock::figure fixed_drift_deg [dict get $result drift_deg]
lock::figure fixed_swing_mv [dict get $result peak_mv]

# Lock twice the free-running frequency
set result [sim::judge centred $centre code $code]
lock::figure centred_drift_deg [dict get $result drift_deg]
lock::figure centred_swing_mv [dict get $result peak_mv]
puts [format "  %d runs, %.0f s of ngspice" $sim::runs $sim::seconds]
