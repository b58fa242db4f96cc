# Lock range bench

source [file join [file dirname [file normalize [info script]]] lib sim.tcl]
sim::init
set code 3

# Centre on twice the free-running frequency
set centre [sim::centre $code]

# Search both edges from the centre, which the divide bench shows locked
# The outer bracket ends at 12 % of the centre are taken as unlocked.
set reach [expr {0.12 * $centre}]
set lower [lock::bisect {sim::locks 3} $centre [expr {$centre - $reach}] 0.25]
set upper [lock::bisect {sim::locks 3} $centre [expr {$centre + $reach}] 0.25]
lock::figure lower_ghz $lower
lock::figure upper_ghz $upper

# Range against the middle of the edges
set range [expr {200.0 * ($upper - $lower) / ($upper + $lower)}]
lock::figure range_pct $range
puts [format "  %d runs, %.0f s of ngspice" $sim::runs $sim::seconds]
