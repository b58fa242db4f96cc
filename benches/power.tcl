# Power bench

source [file join [file dirname [file normalize [info script]]] lib sim.tcl]
sim::init

# Average the injector's collector current over the lock window
# The probe names the kit's VBIC device inside the npn13G2 subcircuit.
set probe "@q.[sim::inner xinj.xq3].qnpn13g2\[ic\]"
set measure "let tail = $probe\nmeas tran tail_a avg tail from=$sim::from to=$sim::stop"

# Run locked at 61.5 GHz, 0 dBm, middle code
lassign [sim::divider power code 3 fin 61.5e9 save $probe measure $measure] wave text
set result [lock::drift $wave 61.5e9 $sim::from]
lock::figure locked_drift_deg [dict get $result drift_deg]
set driven [sim::value $text tail_a]

# Average the supply current over the lock window
set current [expr {-[sim::value $text supply_a]}]
lock::figure supply_ma [expr {$current * 1e3}]
lock::figure power_mw [expr {$current * $::env(SIGNOFF_VDD) * 1e3}]

# Run locked in quadrature mode, with the I and Q latch loads
lassign [sim::divider power_quad code 3 fin 61.5e9 quad 1] wave text
set result [lock::drift $wave 61.5e9 $sim::from]
lock::figure quad_drift_deg [dict get $result drift_deg]
set current [expr {-[sim::value $text supply_a]}]
lock::figure quad_supply_ma [expr {$current * 1e3}]
lock::figure quad_power_mw [expr {$current * $::env(SIGNOFF_VDD) * 1e3}]

# Run the same code without drive
lassign [sim::divider power_undriven code 3 fin 61.5e9 vpeak 0 save $probe measure $measure] wave text
set undriven [sim::value $text tail_a]
puts [format "  tail current %.3f mA driven, %.3f mA without drive" [expr {$driven * 1e3}] [expr {$undriven * 1e3}]]
lock::figure tail_driven_ma [expr {$driven * 1e3}]
lock::figure tail_undriven_ma [expr {$undriven * 1e3}]
lock::figure tail_ratio_pct [expr {100.0 * $driven / $undriven}]
