# Timestep bench

source [file join [file dirname [file normalize [info script]]] lib sim.tcl]
source [file join [file dirname [file normalize [info script]]] lib model.tcl]
sim::init
set code 3

# Seed the edge searches from the model's edges at this corner
set model [model::seeds $code]

# Find both edges at 0.2 ps to 0.0625 GHz, walking from the model's
set coarse [list sim::locks $code step 0.2e-12]
set fine [list sim::locks $code step 0.1e-12]
set shift 0.0
foreach side {lower upper} outward {-1 1} {
    set bracket [lock::seeded $coarse [dict get $model $side] $outward 0.25]

    # Move the edge at 0.1 ps
    # edge_shift halves the 0.25 GHz bracket twice at 0.2 ps first, then runs the fine test.
    set result [lock::edge_shift $coarse $fine [dict get $bracket locked] [dict get $bracket unlocked] 0.0625 0.0625]
    puts [format "  %s edge: %.3f GHz at 0.2 ps, %.3f GHz at 0.1 ps" $side \
        [dict get $result coarse] [dict get $result fine]]
    lock::figure ${side}_coarse_ghz [dict get $result coarse]
    lock::figure ${side}_fine_ghz [dict get $result fine]
    set shift [expr {max($shift, [dict get $result shift])}]
}
lock::figure edge_shift_ghz $shift
puts [format "  %d runs, %.0f s of ngspice" $sim::runs $sim::seconds]
