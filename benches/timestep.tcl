# Timestep bench

source [file join [file dirname [file normalize [info script]]] lib sim.tcl]
sim::init
set code 3

# Centre on twice the free-running frequency
set centre [sim::centre $code]

# Find both edges at 0.2 ps to 0.05 GHz, from run bracket ends
lassign [sim::bracket $centre] low high
set coarse [list sim::locks $code step 0.2e-12]
set fine [list sim::locks $code step 0.1e-12]
set edges [lock::edges $coarse $centre $low $high 0.05]

# Move each edge at 0.1 ps
# The coarse bracket is already at the resolution, so edge_shift runs only the fine test.
set shift 0.0
foreach side {lower upper} {
    set bracket [dict get $edges $side]
    set result [lock::edge_shift $coarse $fine [dict get $bracket locked] [dict get $bracket unlocked] 0.05 0.05]
    puts [format "  %s edge: %.3f GHz at 0.2 ps, %.3f GHz at 0.1 ps" $side \
        [dict get $result coarse] [dict get $result fine]]
    lock::figure ${side}_coarse_ghz [dict get $result coarse]
    lock::figure ${side}_fine_ghz [dict get $result fine]
    set shift [expr {max($shift, [dict get $result shift])}]
}
lock::figure edge_shift_ghz $shift
puts [format "  %d runs, %.0f s of ngspice" $sim::runs $sim::seconds]
