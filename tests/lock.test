# Lock measurement tests

package require tcltest 2
namespace import ::tcltest::*
configure -verbose {body pass error} {*}$argv

set here [file dirname [file normalize [info script]]]
source [file join $here .. benches lib lock.tcl]
set cases [file join $here cases lock]

set pi [expr {acos(-1.0)}]
set step 2e-13

# Sample amplitude x sin(2 pi f (t - rising)) from 0 to stop
proc sine {frequency rising amplitude stop} {
    set wave {}
    set count [expr {int(round($stop / $::step))}]
    for {set i 0} {$i <= $count} {incr i} {
        set t [expr {$i * $::step}]
        lappend wave $t [expr {$amplitude * sin(2.0 * $::pi * $frequency * ($t - $rising))}]
    }
    return $wave
}

# Sample an output that runs at fh up to 3 ns, then at fh plus one offset in each following ns
proc stepped {fh offsets amplitudes stop} {
    set wave {}
    set phase 0.0
    set count [expr {int(round($stop / $::step))}]
    for {set i 0} {$i <= $count} {incr i} {
        set t [expr {$i * $::step}]
        set segment [expr {min(2, max(0, int(floor($t / 1e-9 + 1e-6)) - 3))}]
        set offset [expr {$t < 3e-9 ? 0.0 : [lindex $offsets $segment]}]
        set amplitude [lindex $amplitudes $segment]
        lappend wave $t [expr {$amplitude * sin($phase)}]
        set phase [expr {$phase + 2.0 * $::pi * ($fh + $offset) * $::step}]
    }
    return $wave
}

# Sample a pulled oscillator outside its lock range (Adler)
# The phase psi against fin/2 obeys dpsi/dt = 2 pi (d - dL sin psi), with d = f0 - fh.
# It is integrated by RK4 at the sample step.
proc adler {fh f0 half_range stop} {
    set wave {}
    set psi 0.0
    set detune [expr {$f0 - $fh}]
    set h $::step
    set count [expr {int(round($stop / $h))}]
    for {set i 0} {$i <= $count} {incr i} {
        set t [expr {$i * $h}]
        lappend wave $t [expr {0.3 * sin(2.0 * $::pi * $fh * $t + $psi)}]
        set k1 [expr {2.0 * $::pi * ($detune - $half_range * sin($psi))}]
        set k2 [expr {2.0 * $::pi * ($detune - $half_range * sin($psi + $h / 2.0 * $k1))}]
        set k3 [expr {2.0 * $::pi * ($detune - $half_range * sin($psi + $h / 2.0 * $k2))}]
        set k4 [expr {2.0 * $::pi * ($detune - $half_range * sin($psi + $h * $k3))}]
        set psi [expr {$psi + $h / 6.0 * ($k1 + 2.0 * $k2 + 2.0 * $k3 + $k4)}]
    }
    return $wave
}

# Lock inside a window of input frequencies (GHz), counting the calls
proc window {low high frequency} {
    incr ::tests_run
    expr {$frequency >= $low && $frequency <= $high}
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# Drift on known signals

test drift-1.1 {exactly fin/2 at 61.5 GHz is locked and t1 is the rising crossing} -body {
    # Rising crossings at 2.51 ns + k / 30.75 GHz, so the first after 2.5 ns is at
    # 2.51 ns. The nearest falling crossing is 16.26 ps away.
    set result [lock::drift [sine 30.75e9 2.51e-9 0.3 3.6e-9] 61.5e9 2.5e-9]
    list [dict get $result n] [near [dict get $result t1] 2.51e-9 1e-14] \
        [expr {[dict get $result drift_deg] < 0.1}] [dict get $result locked] \
        [dict get $result reason] [near [dict get $result peak_mv] 300.0 0.1]
} -result {31 1 1 1 {} 1}

test drift-1.2 {fin/2 + 27.8 MHz drifts by 9.76 deg} -body {
    # fh = 30.75 GHz and N - 1 = 30. The output at 30.7778 GHz covers 30 periods
    # in 30 / 30.7778 ns, so the drift is 360 x 30 x 0.0278 / 30.7778 = 9.7551 deg,
    # fast and therefore negative before the sign is dropped.
    set result [lock::drift [sine 30.7778e9 2.51e-9 0.3 3.6e-9] 61.5e9 2.5e-9]
    list [near [dict get $result drift_deg] 9.7551 0.05] \
        [expr {[dict get $result signed_deg] < 0}] [dict get $result locked]
} -result {1 1 1}

test drift-1.3 {fin/2 - 27.8 MHz drifts by the same magnitude} -body {
    # 360 x 30 x 0.0278 / 30.7222 = 9.7727 deg, slow and positive before the sign is dropped
    set fast [lock::drift [sine 30.7778e9 2.51e-9 0.3 3.6e-9] 61.5e9 2.5e-9]
    set slow [lock::drift [sine 30.7222e9 2.51e-9 0.3 3.6e-9] 61.5e9 2.5e-9]
    list [near [dict get $slow drift_deg] 9.7727 0.05] \
        [expr {[dict get $slow signed_deg] > 0}] \
        [near [dict get $slow drift_deg] [dict get $fast drift_deg] 0.05]
} -result {1 1 1}

test drift-1.4 {a pulled oscillator below the lower edge reads unlocked} -body {
    # A lock range of 59.23 to 63.81 GHz gives f0 = 30.76 GHz and dL = 1.145 GHz.
    # At 58.5 GHz, d = 1.51 GHz and the output beats sqrt(d^2 - dL^2) = 0.984 GHz
    # fast, so the window holds one phase slip. This model gives -352 deg.
    set result [lock::drift [adler 29.25e9 30.76e9 1.145e9 3.6e-9] 58.5e9 2.5e-9]
    list [expr {[dict get $result drift_deg] > 300}] \
        [expr {[dict get $result signed_deg] < -300}] [dict get $result locked] \
        [expr {[dict get $result reason] ne ""}]
} -result {1 1 0 1}

# Run length at 66 GHz

# fh = 33 GHz gives N - 1 = 33 periods of exactly 1 ns. A rising crossing at
# 2.4995 ns puts t1 a whole period later at 2.5298 ns, the latest possible, and
# tN at 3.5298 ns. A locked run cannot put tN later than 3.5303 ns, so a run
# that ends at 3.6 ns always holds one more crossing. The cut runs below stop
# 5 ps after tN (tN is then the last crossing) and at the old end of 3.5 ns.
test drift-2.1 {66 GHz in a run to 3.6 ns finds tN} -body {
    set result [lock::drift [sine 33e9 2.4995e-9 0.3 3.6e-9] 66e9 2.5e-9]
    list [dict get $result n] [near [dict get $result tn] 3.529803e-9 1e-14] \
        [expr {[dict get $result drift_deg] < 0.1}] [dict get $result locked]
} -result {34 1 1 1}

test drift-2.2 {66 GHz with tN the last crossing of the run} -body {
    set result [lock::drift [sine 33e9 2.4995e-9 0.3 3.535e-9] 66e9 2.5e-9]
    list [dict get $result n] [near [dict get $result tn] 3.529803e-9 1e-14] \
        [expr {[dict get $result drift_deg] < 0.1}] [dict get $result locked]
} -result {34 1 1 1}

test drift-2.3 {a run that ends too early is unlocked, not an error} -body {
    set result [lock::drift [sine 33e9 2.4995e-9 0.3 3.5e-9] 66e9 2.5e-9]
    list [dict get $result locked] [dict get $result drift_deg] [dict get $result reason]
} -result {0 360.0 {only 33 of 34 rising crossings after 2.500 ns}}

test drift-2.4 {66 GHz two ulps low still counts 33 periods} -body {
    set result [lock::drift [sine 33e9 2.4995e-9 0.3 3.6e-9] 65999999999.999985 2.5e-9]
    list [dict get $result n] [dict get $result locked]
} -result {34 1}

# Output level

test drift-3.1 {40 mV peak is unlocked} -body {
    set result [lock::drift [sine 30.75e9 2.51e-9 0.04 3.6e-9] 61.5e9 2.5e-9]
    list [dict get $result locked] [dict get $result drift_deg] \
        [near [dict get $result peak_mv] 40.0 0.1] [dict get $result reason]
} -result {0 360.0 1 {peak 40.0 mV is below 50 mV}}

test drift-3.2 {55 mV peak on frequency is locked} -body {
    set result [lock::drift [sine 30.75e9 2.51e-9 0.055 3.6e-9] 61.5e9 2.5e-9]
    list [dict get $result locked] [near [dict get $result peak_mv] 55.0 0.1] \
        [dict get $result reason]
} -result {1 1 {}}

test drift-3.3 {an input frequency in GHz is refused} -body {
    lock::drift [sine 30.75e9 2.51e-9 0.3 3.6e-9] 61.5 2.5e-9
} -returnCodes error -match glob -result {*must be in Hz*}

# Worst of several windows

# Offsets of 5, 15 and 25 MHz on fh = 30.75 GHz give 360 x 30 x df / (fh + df)
# = 1.76, 5.27 and 8.77 deg.
set rising [stepped 30.75e9 {5e6 15e6 25e6} {0.3 0.3 0.3} 6.1e-9]
set falling [stepped 30.75e9 {25e6 15e6 5e6} {0.3 0.3 0.3} 6.1e-9]
set quiet [stepped 30.75e9 {25e6 5e6 0} {0.3 0.3 0.03} 6.1e-9]

test worst-1.1 {worst window last, starts in rising order} -body {
    set result [lock::worst $rising 61.5e9 {3e-9 4e-9 5e-9}]
    list [dict get $result start] [near [dict get $result drift_deg] 8.77 0.2]
} -result {5e-9 1}

test worst-1.2 {worst window last, starts in falling order} -body {
    set result [lock::worst $rising 61.5e9 {5e-9 4e-9 3e-9}]
    list [dict get $result start] [near [dict get $result drift_deg] 8.77 0.2]
} -result {5e-9 1}

test worst-1.3 {worst window first, starts in rising order} -body {
    set result [lock::worst $falling 61.5e9 {3e-9 4e-9 5e-9}]
    list [dict get $result start] [near [dict get $result drift_deg] 8.77 0.2]
} -result {3e-9 1}

test worst-1.4 {worst window first, starts in falling order} -body {
    set result [lock::worst $falling 61.5e9 {5e-9 4e-9 3e-9}]
    list [dict get $result start] [near [dict get $result drift_deg] 8.77 0.2]
} -result {3e-9 1}

test worst-1.5 {a silent window beats a drifting locked one} -body {
    set result [lock::worst $quiet 61.5e9 {3e-9 4e-9 5e-9}]
    list [dict get $result start] [dict get $result locked] [dict get $result drift_deg]
} -result {5e-9 0 360.0}

test worst-1.6 {a silent window beats a drifting locked one, falling order} -body {
    set result [lock::worst $quiet 61.5e9 {5e-9 4e-9 3e-9}]
    list [dict get $result start] [dict get $result locked] [dict get $result drift_deg]
} -result {5e-9 0 360.0}

test worst-1.7 {no window is an error} -body {
    lock::worst $rising 61.5e9 {}
} -returnCodes error -result {lock: no window to judge}

# Bisection

# The bracket of 4.5 GHz halves to 0.14 GHz in ceil(log2(4.5 / 0.25)) = 5 steps.
test bisect-1.1 {lower edge, locked end above the unlocked one} -body {
    set ::tests_run 0
    set edge [lock::bisect {window 59.23 63.81} 61.5 57.0 0.25]
    list $edge [expr {$edge >= 59.23 && $edge - 59.23 <= 0.25}] $lock::calls $::tests_run
} -result {59.25 1 5 5}

test bisect-1.2 {upper edge, locked end below the unlocked one} -body {
    set ::tests_run 0
    set edge [lock::bisect {window 59.23 63.81} 61.5 66.0 0.25]
    list $edge [expr {$edge <= 63.81 && 63.81 - $edge <= 0.25}] $lock::calls $::tests_run
} -result {63.75 1 5 5}

test bisect-1.3 {a bracket already at the resolution makes no call} -body {
    set ::tests_run 0
    list [lock::bisect {window 59.23 63.81} 59.3 59.1 0.25] $lock::calls $::tests_run
} -result {59.3 0 0}

test bisect-1.4 {a test that answers neither 0 nor 1 stops the search} -body {
    lock::bisect {string cat} 61.5 57.0 0.25
} -returnCodes error -match glob -result {*instead of 0 or 1}

# Edge search from run ends

# A bracket of 4 GHz halves to 0.25 GHz in 4 steps, after the two ends.
test edge-1.1 {a lower edge from run ends} -body {
    set ::tests_run 0
    set bracket [lock::edge {window 59.23 63.81} 61.5 57.5 0.25]
    list [dict get $bracket locked] [dict get $bracket unlocked] [dict get $bracket calls] \
        $lock::calls $::tests_run
} -result {59.25 59.0 6 6 6}

test edge-1.2 {an outer end that locks is an error naming it} -body {
    set ::tests_run 0
    list [catch {lock::edge {window 59.23 63.81} 61.5 59.5 0.25} message] $message $::tests_run
} -result {1 {lock: outer end 59.500 GHz locks, so the edge lies beyond the bracket} 2}

test edge-1.3 {an inner end that does not lock is an error naming it} -body {
    set ::tests_run 0
    list [catch {lock::edge {window 59.23 63.81} 58.0 55.0 0.25} message] $message $::tests_run
} -result {1 {lock: inner end 58.000 GHz does not lock, so the edge is not inside the bracket} 1}

# The centre and both outer ends are run once, then each 8 GHz bracket takes 5 steps.
test edges-1.1 {both edges of a known window} -body {
    set ::tests_run 0
    set result [lock::edges {window 57.14 64.40} 60.5 52.5 68.5 0.25]
    list [dict get $result lower locked] [dict get $result lower unlocked] \
        [dict get $result upper locked] [dict get $result upper unlocked] \
        [dict get $result calls] $lock::calls $::tests_run
} -result {57.25 57.0 64.25 64.5 13 13 13}

test edges-1.2 {an upper outer end that locks stops the search before any bisection} -body {
    set ::tests_run 0
    list [catch {lock::edges {window 57.14 69.0} 60.5 52.5 68.5 0.25} message] $message $::tests_run
} -result {1 {lock: upper outer end 68.500 GHz locks, so the upper edge lies beyond the bracket} 3}

test edges-1.3 {a lower outer end that locks is an error naming it} -body {
    lock::edges {window 52.0 64.40} 60.5 52.5 68.5 0.25
} -returnCodes error -result {lock: lower outer end 52.500 GHz locks, so the lower edge lies beyond the bracket}

test edges-1.4 {a centre that does not lock is an error naming it} -body {
    set ::tests_run 0
    list [catch {lock::edges {window 61.0 64.40} 60.5 52.5 68.5 0.25} message] $message $::tests_run
} -result {1 {lock: inner end 60.500 GHz (the centre) does not lock} 1}

test edges-1.5 {ends on the wrong side of the centre are refused} -body {
    lock::edges {window 57.14 64.40} 60.5 68.5 52.5 0.25
} -returnCodes error -match glob -result {*do not enclose the centre*}

# Edge shift between two steps

# The ends lie 3.2 GHz = 0.05 GHz x 2^6 apart and 0.025 GHz off the 0.05 GHz
# grid of the edges, so every tested point sits 0.025 GHz from an edge. The
# coarse lower edge at 59.20 GHz is bracketed as (59.225, 59.175). A fine edge
# at 59.50 GHz is reached by walking up from 59.225 to 59.525, and one at
# 58.90 GHz by walking down from 59.175 to 58.925. Both shifts are exactly 0.30 GHz.
test shift-1.1 {fine lower edge 0.3 GHz higher} -body {
    set ::tests_run 0
    set result [lock::edge_shift {window 59.20 63.81} {window 59.50 63.81} \
        61.525 58.325 0.05 0.05]
    list {*}[lmap key {shift coarse fine} {format %.4f [dict get $result $key]}] \
        [dict get $result calls] $lock::calls $::tests_run
} -result {0.3000 59.2250 59.5250 14 14 14}

test shift-1.2 {fine lower edge 0.3 GHz lower} -body {
    set result [lock::edge_shift {window 59.20 63.81} {window 58.90 63.81} \
        61.525 58.325 0.05 0.05]
    lmap key {shift coarse fine} {format %.4f [dict get $result $key]}
} -result {0.3000 59.2250 58.9250}

test shift-1.3 {fine upper edge 0.3 GHz lower} -body {
    set result [lock::edge_shift {window 59.20 63.80} {window 59.20 63.50} \
        61.525 64.725 0.05 0.05]
    lmap key {shift coarse fine} {format %.4f [dict get $result $key]}
} -result {0.3000 63.7750 63.4750}

test shift-1.4 {an edge that does not move} -body {
    set result [lock::edge_shift {window 59.20 63.81} {window 59.20 63.81} \
        61.525 58.325 0.05 0.05]
    list [expr {[dict get $result shift] < 0.05}] [format %.4f [dict get $result fine]]
} -result {1 59.2250}

test shift-1.5 {a walk that never changes state is an error} -body {
    lock::edge_shift {window 59.20 63.81} {window 70.0 80.0} 61.525 58.325 0.05 0.05 10
} -returnCodes error -match glob -result {*did not change within 10 steps*}

test shift-1.6 {a fine test locked outside and not inside is an error} -body {
    lock::edge_shift {window 59.20 63.81} {window 59.10 59.20} 61.525 58.325 0.05 0.05
} -returnCodes error -match glob -result {*locks at 59.175* but not at 59.225*}

# Waveform files

test read-1.1 {a wrdata file with a repeated breakpoint} -body {
    lock::read_wave [file join $cases good.txt]
} -result {0.0 -0.1 2e-13 -0.02 4e-13 0.06 6e-13 0.14}

test read-1.2 {a missing file} -body {
    lock::read_wave [file join $cases absent.txt]
} -returnCodes error -match glob -result {lock: no waveform file *}

test read-1.3 {an empty file} -body {
    lock::read_wave [file join $cases empty.txt]
} -returnCodes error -match glob -result {*is empty}

test read-1.4 {a garbled number} -body {
    lock::read_wave [file join $cases garbled.txt]
} -returnCodes error -match glob -result {*line 2 is not a time and a value*}

test read-1.5 {a line cut short} -body {
    lock::read_wave [file join $cases truncated.txt]
} -returnCodes error -match glob -result {*line 2 is not a time and a value*}

test read-1.6 {a nan value} -body {
    lock::read_wave [file join $cases nan.txt]
} -returnCodes error -match glob -result {*line 2 is not a time and a value*}

test read-1.7 {a time that goes back} -body {
    lock::read_wave [file join $cases decreasing.txt]
} -returnCodes error -match glob -result {*line 3 goes back in time*}

test read-1.8 {a single sample} -body {
    lock::read_wave [file join $cases single.txt]
} -returnCodes error -match glob -result {*fewer than two samples}

test read-1.9 {a written run reads back to the same crossing} -setup {
    set lines {}
    foreach {t v} [sine 30.75e9 2.51e-9 0.3 3.6e-9] {
        lappend lines [format " %.15e\t%.15e" $t $v]
    }

    # Repeat a sample as ngspice does at a breakpoint
    set lines [linsert $lines 5000 [lindex $lines 5000]]
    set path [makeFile [join $lines \n] wave.txt]
} -body {
    set result [lock::drift [lock::read_wave $path] 61.5e9 2.5e-9]
    list [near [dict get $result t1] 2.51e-9 1e-14] [dict get $result locked]
} -cleanup {
    removeFile wave.txt
} -result {1 1}

# Printed figures

test figure-1.1 {an edge shift prints to the MHz} -body {
    lock::figure edge_shift_ghz 0.30000000000000426
} -output "edge_shift_ghz = 0.300\n"

test figure-1.2 {a drift prints to 0.01 deg} -body {
    lock::figure fixed_drift_deg 9.755083
} -output "fixed_drift_deg = 9.76\n"

test figure-1.3 {a value that rounds to zero prints without a sign} -body {
    lock::figure edge_shift_ghz -0.0001
} -output "edge_shift_ghz = 0.000\n"

test figure-1.4 {a nan figure is an error} -body {
    lock::figure fixed_drift_deg nan
} -returnCodes error -match glob -result {*not a finite number*}

test figure-1.5 {an overflowing figure is an error} -body {
    lock::figure fixed_drift_deg 1e999
} -returnCodes error -match glob -result {*not a finite number*}

test figure-1.6 {a code's own width prints to 1e-5 as the shared width does, and its Q to 1e-3} -body {
    lock::figure width 0.1234567
    lock::figure width_code5 0.1234567
    lock::figure q_code5 4.12345
} -output "width = 0.12346\nwidth_code5 = 0.12346\nq_code5 = 4.123\n"


# Free-running frequency

test frequency-1.1 {a 30.7 GHz sine reads 30.7 GHz, not twice or half} -body {
    set wave [sine 30.7e9 2.51e-9 0.3 3.6e-9]
    near [lock::frequency $wave 2.5e-9] 30.7e9 1e6
} -result 1

test frequency-1.2 {crossings before the window are not counted} -body {
    set wave [concat [sine 20e9 0 0.3 2.5e-9] ]
    catch {lock::frequency $wave 2.5e-9}
} -result 1

# Seeded edge walk

test seeded-1.1 {a guess inside the window walks out to the upper edge} -body {
    set ::tests_run 0
    set bracket [lock::seeded {window 59.23 63.81} 63.1 1 0.25]
    list [dict get $bracket locked] [dict get $bracket unlocked] [dict get $bracket calls] $::tests_run
} -result {63.6 63.85 4 4}

test seeded-1.2 {a guess outside the window walks in to the upper edge} -body {
    set ::tests_run 0
    set bracket [lock::seeded {window 59.23 63.81} 64.5 1 0.25]
    list [dict get $bracket locked] [dict get $bracket unlocked] [dict get $bracket calls] $::tests_run
} -result {63.75 64.0 4 4}

test seeded-1.3 {a guess inside the window walks down to the lower edge} -body {
    set ::tests_run 0
    set bracket [lock::seeded {window 59.23 63.81} 59.5 -1 0.25]
    list [dict get $bracket locked] [dict get $bracket unlocked] [dict get $bracket calls]
} -result {59.25 59.0 3}

test seeded-1.4 {a guess below the window walks up to the lower edge} -body {
    set bracket [lock::seeded {window 59.23 63.81} 58.6 -1 0.25]
    list [dict get $bracket locked] [dict get $bracket unlocked] [dict get $bracket calls]
} -result {59.35 59.1 4}

test seeded-1.5 {a walk that never changes state fails} -body {
    list [catch {lock::seeded {window 59.23 63.81} 61.0 1 0.25 4} message] $message
} -result {1 {lock: lock state did not change within 4 steps of 0.25 GHz from 61.0 GHz}}

test seeded-1.6 {a direction other than 1 or -1 fails} -body {
    list [catch {lock::seeded {window 59.23 63.81} 61.0 2 0.25} message] $message
} -result {1 {lock: outward direction 2 must be 1 or -1}}

test seeded-1.7 {an empty lock answer stops the walk} -body {
    catch {lock::seeded {apply {{f} {return ""}}} 61.0 1 0.25}
} -result 1

# Peak

test peak-1.1 {the peak counts only samples after ts, of either sign} -body {
    set wave [list 0.0 0.9 1e-9 -0.2 2e-9 0.1 3e-9 -0.3]
    list [lock::peak $wave 0.5e-9] [lock::peak $wave 2.5e-9] [lock::peak $wave 4e-9]
} -result {0.3 0.3 0.0}

test peak-1.2 {a sine of 0.3 peaks at 0.3} -body {
    near [lock::peak [sine 30e9 0 0.3 1e-9] 0] 0.3 1e-3
} -result 1

cleanupTests
