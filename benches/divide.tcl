# Divide bench

source [file join [file dirname [file normalize [info script]]] lib sim.tcl]
sim::init
set code 3

# Lock 61.5 GHz with the middle code
set result [sim::judge fixed 61.5e9 code $code {*}[sim::test_window]]
lock::figure fixed_drift_deg [dict get $result drift_deg]
lock::figure fixed_swing_mv [dict get $result peak_mv]

# Lock twice the free-running frequency
# A tank that does not oscillate has no f0, so it counts as unlocked.
set f0 [sim::free_running $code]
if {$f0 > 0.0} {
    lock::figure f0_ghz [expr {$f0 / 1e9}]
    set result [sim::judge centred [expr {2.0 * $f0}] code $code {*}[sim::test_window]]
    lock::figure centred_drift_deg [dict get $result drift_deg]
    lock::figure centred_swing_mv [dict get $result peak_mv]
} else {
    puts "  no free-running output, so twice f0 is not run"
    lock::figure centred_drift_deg 360
    lock::figure centred_swing_mv 0
}

# Drive 1 A of common-mode current into the tank, half into each node, without input
# The ratio of the common-mode voltage to it is the impedance that the tail's fin current sees.
set body [sim::macro 0 0 $code on 0.6]
append body {
icmp 0 xdut.tankp dc 0 ac 0.5
icmn 0 xdut.tankn dc 0 ac 0.5
.control
ac lin 401 40e9 80e9
let zcm = mag((v(xdut.tankp) + v(xdut.tankn)) / 2)
meas ac cm_57 find zcm at=57e9
meas ac cm_61p5 find zcm at=61.5e9
meas ac cm_66 find zcm at=66e9
meas ac cm_peak max zcm from=40e9 to=80e9
.endc
}
set text [sim::run common_mode $body]
foreach name {57 61p5 66} {
    lock::figure cm_${name}_ohm [sim::value $text cm_$name]
}
if {![regexp -line {^cm_peak\s*=\s*(\S+)\s+at=\s*(\S+)} $text -> peak frequency]} {
    error "no peak of the common-mode impedance in the ngspice log"
}
lock::figure cm_peak_ohm $peak
lock::figure cm_peak_ghz [expr {$frequency / 1e9}]
puts [format "  %d runs, %.0f s of ngspice" $sim::runs $sim::seconds]
