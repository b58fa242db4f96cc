# Lock power bench

source [file join [file dirname [file normalize [info script]]] lib sim.tcl]
sim::init
set code 3

# Search from 0 dBm down to the floor, to the resolution
set floor -30.0
set resolution 2.0

# Check the input frequencies, GHz
if {$argc == 0} {
    error "no input frequency given; name them in GHz, for example 61.5"
}
foreach word $argv {
    if {![lock::finite $word] || $word < 40 || $word > 80} {
        error "input frequency '$word' is not a number of GHz between 40 and 80"
    }
}

# Name a frequency for a figure, 61.5 as 61p5
proc label {fin} {
    return [string map {. p} [format %g $fin]]
}

# Run one lock at fin GHz and an available power in dBm
proc locks_at {code fin dbm} {
    set vpeak [expr {0.632 * pow(10.0, $dbm / 20.0)}]
    set name [format "f%s_%.2f" [label $fin] $dbm]
    set result [sim::judge $name [expr {$fin * 1e9}] code $code vpeak $vpeak]
    return [dict get $result locked]
}

# Search each frequency in turn
foreach fin $argv {
    set name [label $fin]
    puts [format "%.2f GHz, code %d" $fin $code]

    # Skip a frequency that 0 dBm does not lock
    if {![locks_at $code $fin 0.0]} {
        puts [format "  %.2f GHz: no lock at 0 dBm" $fin]
        continue
    }

    # Halve the power bracket
    set bracket [lock::narrow [list locks_at $code $fin] 0.0 $floor $resolution]
    set weakest [dict get $bracket locked]

    # Run the floor when the search ends beside it
    # The bisection assumes that the floor does not lock, so a last locked point
    # within a step of it must be checked before it is reported as the edge.
    if {$weakest - $floor <= $resolution + $lock::slack} {
        if {[locks_at $code $fin $floor]} {
            puts [format "  %.2f GHz: locks at %.0f dBm, the floor of the search" $fin $floor]
            set weakest $floor
        }
    }
    lock::figure lock_${name}_dbm $weakest
}
puts [format "  %d runs, %.0f s of ngspice" $sim::runs $sim::seconds]
