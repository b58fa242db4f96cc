# Idle bench

source [file join [file dirname [file normalize [info script]]] lib sim.tcl]
sim::init

# Current that each source delivers into the macro, as pin {vector sign}
# A voltage source's branch current flows into its plus node, so it is negated. The
# drivers' resistors are the bench's source impedance, so each source element is measured.
set sources {
    vcc {vcc#branch -1}
    en {v.xen.vlevel#branch -1}
    code2 {v.xc2.vlevel#branch -1}
    code1 {v.xc1.vlevel#branch -1}
    code0 {v.xc0.vlevel#branch -1}
    quad {v.xquad.vlevel#branch -1}
    vfine {vfine#branch -1}
    iref {@i.xiref.iref[current] 1}
}
set save {}
set measures {}
dict for {pin source} $sources {
    lassign $source vector sign
    if {$pin ne "vcc"} {
        lappend save $vector
    }
    lappend measures "meas tran idle_$pin avg $vector from=15e-9 to=20e-9"
}

# Hold en low with the reference gated, every code bit set, vfine at 1.2 V and quad high
# Every bank switch gate is then high, the worst case for a path to vss, and the
# quadrature feed's own switch is on, so only the enable switch blocks that leg.
lassign [sim::divider idle code 7 enable off vfine 1.2 quad 1 step 10e-12 from 15e-9 stop 20e-9 \
    save [join $save " "] measure [join $measures \n]] wave text

# Print each pin and the sum of magnitudes
set total 0.0
dict for {pin source} $sources {
    set current [expr {[lindex $source 1] * [sim::value $text idle_$pin] * 1e6}]
    lock::figure idle_${pin}_ua $current
    set total [expr {$total + abs($current)}]
}
lock::figure idle_ua $total
