# Core bench

source [file join [file dirname [file normalize [info script]]] lib sim.tcl]

# Take the coil, bias, buffer and quadrature stage from their schematics
# signoff/gonlock_core.toml lists the core alone, so $SIGNOFF_NETLIST holds only its extraction.
set sim::blocks {spice/gonlock_coil.sp spice/gonlock_bias.sp spice/gonlock_buffer.sp spice/gonlock_quad.sp}
sim::init
set code 3

# Lock twice the free-running frequency of the middle code, from noise
set centre [expr {[sim::centre $code] * 1e9}]
set result [sim::judge centred $centre code $code {*}[sim::test_window]]
lock::figure centred_drift_deg [dict get $result drift_deg]
lock::figure centred_swing_mv [dict get $result peak_mv]
puts [format "  %d runs, %.0f s of ngspice" $sim::runs $sim::seconds]
