# Quadrature bench

source [file join [file dirname [file normalize [info script]]] lib sim.tcl]
sim::init

# Lock 61.5 GHz with the middle code in quadrature mode
set result [sim::judge quad 61.5e9 code 3 quad 1]

# Print the I and Q figures and the normal output's drift
sim::quadrature_print "" [dict get $result quad]
puts [format "  %d runs, %.0f s of ngspice" $sim::runs $sim::seconds]
