# Lock range bench

source [file join [file dirname [file normalize [info script]]] lib sim.tcl]
sim::init
set code 3

# Centre on twice the free-running frequency
set centre [sim::centre $code]

# Search both edges from the centre, which must lock, to outer ends that must not
lassign [sim::bracket $centre] low high
set edges [lock::edges [list sim::locks $code] $centre $low $high 0.25]
set lower [dict get $edges lower locked]
set upper [dict get $edges upper locked]
lock::figure lower_ghz $lower
lock::figure upper_ghz $upper

# Range against the middle of the edges
set range [expr {200.0 * ($upper - $lower) / ($upper + $lower)}]
lock::figure range_pct $range
puts [format "  %d runs, %.0f s of ngspice" $sim::runs $sim::seconds]
