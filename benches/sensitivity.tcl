# Sensitivity bench

source [file join [file dirname [file normalize [info script]]] lib sim.tcl]
sim::init

# Trim, then take the code for 61.5 GHz
set trim [trim_part]
if {[dict get $trim status] eq "rejected"} {
    puts "  the trim procedure rejected this part, so 61.5 GHz has no code"
    lock::figure sens_dbm 0
    exit 0
}
set code [trim_code $trim 61.5]

# Search the weakest input that locks, from 0 dBm down to the floor, to 4 dB
# The search reports the weakest power that locked, so a coarse step can only
# understate the sensitivity. The 0 dBm end is not run here, because the trim bench
# locks the same code at 61.5 GHz and 0 dBm at every corner (trimmed_lock). Where no
# weaker power locks, the figure is that end, 0 dBm, which fails the row.
set floor -30.0
proc locks_at {code dbm} {
    set vpeak [expr {0.632 * pow(10.0, $dbm / 20.0)}]
    set result [sim::judge [format "power_%.2f" $dbm] 61.5e9 code $code vpeak $vpeak {*}[sim::test_window]]
    return [dict get $result locked]
}

# Run the floor before the bisection
# The bisection takes its unlocked end as given, so an input that locked at the floor
# would otherwise be reported within 4 dB of it.
if {[locks_at $code $floor]} {
    error [format "61.5 GHz still locks at %.0f dBm with code %d, so the search floor was reached and the sensitivity lies below it" \
        $floor $code]
}
set sensitivity [lock::bisect [list locks_at $code] 0.0 $floor 4.0]
lock::figure sens_dbm $sensitivity
puts [format "  %d runs, %.0f s of ngspice" $sim::runs $sim::seconds]
