# Idle bench

source [file join [file dirname [file normalize [info script]]] lib sim.tcl]
sim::init

# Hold en low with the reference gated and every code bit set
# Every bank switch gate is then high, the worst case for a path to vss.
lassign [sim::divider idle code 7 enable off step 10e-12 from 15e-9 stop 20e-9] wave text
set current [expr {-[sim::value $text supply_a]}]
lock::figure idle_ua [expr {$current * 1e6}]
