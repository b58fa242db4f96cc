# Timestep bench

source [file join [file dirname [file normalize [info script]]] lib sim.tcl]
sim::init
set code 3

# Centre on twice the free-running frequency
set centre [sim::centre $code]

# Find each edge at 0.2 ps to 0.05 GHz, then move it at 0.1 ps
# The outer bracket ends at 12 % of the centre are taken as unlocked.
set reach [expr {0.12 * $centre}]
set coarse [list sim::locks $code step 0.2e-12]
set fine [list sim::locks $code step 0.1e-12]
set shift 0.0
foreach {side sign} {lower -1 upper 1} {
    set result [lock::edge_shift $coarse $fine $centre [expr {$centre + $sign * $reach}] 0.05 0.05]
    puts [format "  %s edge: %.3f GHz at 0.2 ps, %.3f GHz at 0.1 ps" $side \
        [dict get $result coarse] [dict get $result fine]]
    lock::figure ${side}_coarse_ghz [dict get $result coarse]
    lock::figure ${side}_fine_ghz [dict get $result fine]
    set shift [expr {max($shift, [dict get $result shift])}]
}
lock::figure edge_shift_ghz $shift
puts [format "  %d runs, %.0f s of ngspice" $sim::runs $sim::seconds]
