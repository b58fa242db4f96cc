# Quadrature block phase

set lib [file join [file dirname [file normalize [info script]]] lib]
source [file join $lib lock.tcl]
source [file join $lib quad.tcl]

# Judge from 0.4 ns, over whole periods of 0.12 ns
# The cases run in the deck's order, from case 1.
set settle 0.4e-9
set window 0.12e-9
cd $::env(SIGNOFF_DIR)

set index 0
set worst 0.0
set drive_worst 0.0
foreach swing {0.5 1.3} {
    foreach phase {0 90 180 270} {
        foreach fin {28.5e9 30.75e9 33e9} {
            incr index

            # Measure I against Q as the macro's quadrature runs do
            # quad::measure takes the divider's input frequency, twice the tank's.
            set wave_i [lock::read_wave i$index]
            set wave_q [lock::read_wave q$index]
            set result [quad::measure $wave_i $wave_q [expr {2.0 * $fin}] $settle $window]
            set drive [quad::harmonic [lock::read_wave drive$index] $fin $settle $window]

            puts [format "  %.1f V, third harmonic at %3d deg, %.2f GHz: Q lags I by %.2f deg, I %.1f mV, Q %.1f mV, H3 at the filter input %.2f %%" \
                $swing $phase [expr {$fin / 1e9}] [dict get $result delay_deg] \
                [dict get $result peak_i_mv] [dict get $result peak_q_mv] $drive]
            set worst [expr {max($worst, [dict get $result phase_error_deg])}]
            set drive_worst [expr {max($drive_worst, $drive)}]
        }
    }
}

lock::figure phase_error_deg $worst
lock::figure h3_drive_pct $drive_worst
