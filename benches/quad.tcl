# Quadrature bench

source [file join [file dirname [file normalize [info script]]] lib sim.tcl]
sim::init

# Lock 61.5 GHz with the middle code in quadrature mode
set result [sim::judge quad 61.5e9 code 3 quad 1]
set figures [dict get $result quad]

# Print the I and Q figures and the normal output's
lock::figure phase_error_deg [dict get $figures phase_error_deg]
lock::figure imbalance_db [dict get $figures imbalance_db]
lock::figure swing_mv [dict get $figures swing_mv]
lock::figure drift_deg [dict get $result drift_deg]
lock::figure h3_pct [dict get $figures h3_pct]
puts [format "  %d runs, %.0f s of ngspice" $sim::runs $sim::seconds]
