# Lock range bench

source [file join [file dirname [file normalize [info script]]] lib sim.tcl]
source [file join [file dirname [file normalize [info script]]] lib model.tcl]
sim::init
set code 3

# Seed the edge searches from the model's edges at this corner
set model [model::seeds $code]

# Walk each edge to 0.25 GHz from the model's
foreach side {lower upper} outward {-1 1} {
    set bracket [lock::seeded [list sim::locks $code] [dict get $model $side] $outward 0.25]
    set edge($side) [dict get $bracket locked]
    lock::figure ${side}_ghz $edge($side)
}

# Range against the middle of the edges
lock::figure range_pct [expr {100.0 * [model::width [array get edge]]}]
puts [format "  %d runs, %.0f s of ngspice" $sim::runs $sim::seconds]
