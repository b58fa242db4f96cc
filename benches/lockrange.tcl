# Lock range bench

set here [file dirname [file normalize [info script]]]
source [file join $here lib lock.tcl]
source [file join $here lib sim.tcl]
sim::init
set code 3

# Measure the free-running frequency
set f0 [sim::free_running $code]
set centre [expr {2.0 * $f0 / 1e9}]
lock::figure f0_ghz [expr {$f0 / 1e9}]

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
