# Quadrature measurement tests

package require tcltest 2
namespace import ::tcltest::*
configure -verbose {body pass error} {*}$argv

set here [file dirname [file normalize [info script]]]
source [file join $here .. benches lib lock.tcl]
source [file join $here .. benches lib quad.tcl]

set pi [expr {acos(-1.0)}]
set step 2e-13

# Sample amplitude x (sin x + second sin 2x + third sin 3x), x = 2 pi f t - lag, to stop
proc tone {frequency lag amplitude stop {third 0.0} {second 0.0}} {
    set wave {}
    set count [expr {int(round($stop / $::step))}]
    for {set i 0} {$i <= $count} {incr i} {
        set t [expr {$i * $::step}]
        set x [expr {2.0 * $::pi * $frequency * $t - $lag * $::pi / 180.0}]
        lappend wave $t [expr {$amplitude * (sin($x) + $second * sin(2.0 * $x) + $third * sin(3.0 * $x))}]
    }
    return $wave
}

# Sample 0.3 tanh(3 sin x + offset), a square-ish output whose duty cycle the offset sets
proc square {frequency lag offset stop} {
    set wave {}
    set count [expr {int(round($stop / $::step))}]
    for {set i 0} {$i <= $count} {incr i} {
        set t [expr {$i * $::step}]
        set x [expr {2.0 * $::pi * $frequency * $t - $lag * $::pi / 180.0}]
        lappend wave $t [expr {0.3 * tanh(3.0 * sin($x) + $offset)}]
    }
    return $wave
}

# Scale every value of a waveform and add an offset
proc scaled {wave gain {offset 0.0}} {
    set result {}
    foreach {t v} $wave {
        lappend result $t [expr {$gain * $v + $offset}]
    }
    return $result
}

# Write a waveform as ngspice's wrdata does, with extra lines inserted at an index
proc write_wave {wave name {index -1} {extra {}}} {
    set lines {}
    foreach {t v} $wave {
        lappend lines [format " %.15e\t%.15e" $t $v]
    }
    if {$index >= 0} {
        set lines [linsert $lines $index {*}$extra]
    }
    return [makeFile [join $lines \n] $name]
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# Measure at 61.5 GHz from 2.5 ns
proc measure {wave_i wave_q} {
    quad::measure $wave_i $wave_q 61.5e9 2.5e-9
}

set fh 30.75e9
set wave_i [tone $fh 0 0.3 3.6e-9]

# Phase error

test phase-1.1 {Q lagging by 90 deg reads no error} -body {
    set result [measure $wave_i [tone $fh 90 0.3 3.6e-9]]
    list [expr {[dict get $result phase_error_deg] < 0.01}] \
        [near [dict get $result delay_deg] 90.0 0.01] [dict get $result periods]
} -result {1 1 30}

test phase-1.2 {Q lagging by 93 deg reads 3 deg and a delay above 90} -body {
    set result [measure $wave_i [tone $fh 93 0.3 3.6e-9]]
    list [near [dict get $result phase_error_deg] 3.0 0.01] \
        [near [dict get $result delay_deg] 93.0 0.01]
} -result {1 1}

test phase-1.3 {Q lagging by 87 deg reads 3 deg and a delay below 90} -body {
    set result [measure $wave_i [tone $fh 87 0.3 3.6e-9]]
    list [near [dict get $result phase_error_deg] 3.0 0.01] \
        [near [dict get $result delay_deg] 87.0 0.01]
} -result {1 1}

test phase-1.4 {Q lagging by 45 deg reads 45 deg} -body {
    set result [measure $wave_i [tone $fh 45 0.3 3.6e-9]]
    near [dict get $result phase_error_deg] 45.0 0.01
} -result 1

test phase-1.5 {Q in phase with I reads 90 deg} -body {
    set result [measure $wave_i [tone $fh 0 0.3 3.6e-9]]
    list [near [dict get $result phase_error_deg] 90.0 0.01] \
        [near [dict get $result delay_deg] 0.0 0.01]
} -result {1 1}

test phase-1.6 {Q leading by 45 deg reads 135 deg} -body {
    set result [measure $wave_i [tone $fh -45 0.3 3.6e-9]]
    list [near [dict get $result phase_error_deg] 135.0 0.01] \
        [near [dict get $result delay_deg] -45.0 0.01]
} -result {1 1}

test phase-1.7 {quadrature at 57 and 66 GHz} -body {
    lmap fin {57e9 66e9} {
        set half [expr {$fin / 2.0}]
        set result [quad::measure [tone $half 0 0.3 3.6e-9] [tone $half 90 0.3 3.6e-9] $fin 2.5e-9]
        list [dict get $result periods] [expr {[dict get $result phase_error_deg] < 0.01}]
    }
} -result {{28 1} {33 1}}

# Swapped pairs

# A swapped pair sits on the wrap, so its delay can read 270 or -90 deg.
test swap-1.1 {Q inverted reads 180 deg} -body {
    set result [measure $wave_i [scaled [tone $fh 90 0.3 3.6e-9] -1.0]]
    list [near [dict get $result phase_error_deg] 180.0 0.01] \
        [near [quad::wrap [expr {[dict get $result delay_deg] - 270.0}]] 0.0 0.01]
} -result {1 1}

test swap-1.2 {I and Q exchanged read 180 deg} -body {
    set result [measure [tone $fh 90 0.3 3.6e-9] $wave_i]
    near [dict get $result phase_error_deg] 180.0 0.01
} -result 1

test swap-1.3 {Q inverted with a small duty-cycle error still reads 180 deg} -body {
    # An offset of 0.3 sin(0.5 deg) on Q puts its rising delays near 270.6 deg and
    # its falling ones near 269.4 deg. A mean of delays wrapped one by one into
    # -90 to 270 would read about 90 deg here.
    set offset [expr {0.3 * sin(0.5 * $::pi / 180.0)}]
    set result [measure $wave_i [scaled [tone $fh 90 0.3 3.6e-9] -1.0 $offset]]
    list [near [dict get $result phase_error_deg] 180.0 0.01] \
        [expr {[dict get $result delay_rising_deg] != [dict get $result delay_falling_deg]}]
} -result {1 1}

# Duty cycle

# An offset of 1 inside the tanh moves the crossings to sin x = -1/3, so the
# rising delay reads 90 - 19.47 and the falling one 90 + 19.47 deg.
test duty-1.1 {a duty-cycle error on Q alone still reads 90 deg} -body {
    set result [measure [square $fh 0 0.0 3.6e-9] [square $fh 90 1.0 3.6e-9]]
    list [expr {[dict get $result phase_error_deg] < 0.1}] \
        [near [dict get $result delay_rising_deg] 70.53 0.05] \
        [near [dict get $result delay_falling_deg] 109.47 0.05]
} -result {1 1 1}

test duty-1.2 {opposite duty-cycle errors on I and Q still read 90 deg} -body {
    set result [measure [square $fh 0 -0.6 3.6e-9] [square $fh 90 0.8 3.6e-9]]
    list [expr {[dict get $result phase_error_deg] < 0.1}] \
        [expr {abs([dict get $result delay_rising_deg] - [dict get $result delay_falling_deg]) > 20.0}]
} -result {1 1}

test duty-1.3 {a duty-cycle error on a 93 deg lag still reads 3 deg} -body {
    set result [measure [square $fh 0 0.0 3.6e-9] [square $fh 93 1.0 3.6e-9]]
    near [dict get $result phase_error_deg] 3.0 0.1
} -result 1

# With I lagging by 100 deg the window holds 31 rising and 30 falling crossings
# of I. A single mean over all 61 delays would read 19.47 / 61 = 0.32 deg.
test duty-1.4 {a duty-cycle error reads 90 deg when the senses hold different counts} -body {
    set result [measure [square $fh 100 0.0 3.6e-9] [square $fh 190 1.0 3.6e-9]]
    list [dict get $result rising_i] [dict get $result falling_i] \
        [expr {[dict get $result phase_error_deg] < 0.1}]
} -result {31 30 1}

# Amplitude imbalance

test balance-1.1 {Q at 0.8 of I reads 1.938 dB} -body {
    set result [measure $wave_i [tone $fh 90 0.24 3.6e-9]]
    list [near [dict get $result imbalance_db] 1.9382 0.001] \
        [near [dict get $result peak_i_mv] 300.0 0.1] [near [dict get $result peak_q_mv] 240.0 0.1]
} -result {1 1 1}

test balance-1.2 {I at 0.8 of Q reads the same} -body {
    set result [measure [tone $fh 0 0.24 3.6e-9] [tone $fh 90 0.3 3.6e-9]]
    near [dict get $result imbalance_db] 1.9382 0.001
} -result 1

test balance-1.3 {equal amplitudes read 0 dB} -body {
    set result [measure $wave_i [tone $fh 90 0.3 3.6e-9]]
    expr {[dict get $result imbalance_db] < 0.001}
} -result 1

test balance-1.4 {a DC offset on Q reads no imbalance} -body {
    # The peak is half the peak-to-peak value, so a 40 mV offset leaves 300 mV.
    set result [measure $wave_i [scaled [tone $fh 90 0.3 3.6e-9] 1.0 0.04]]
    list [expr {[dict get $result imbalance_db] < 0.001}] \
        [near [dict get $result peak_q_mv] 300.0 0.1]
} -result {1 1}

# Wrong frequencies

# An output at fin with Q = -cos(2 x) pairs with delays of 45 deg on the rising
# crossings and 135 deg on the falling ones, so their mean would read exact
# quadrature. The count of 61 or 62 crossings refuses it first.
test rate-1.1 {Q at fin fails the crossing count} -body {
    measure $wave_i [tone [expr {2.0 * $fh}] 90 0.3 3.6e-9]
} -returnCodes error -match glob -result {quad: Q has 6? rising crossings in the window, not 30 or 31*}

test rate-1.2 {I at fin fails the crossing count} -body {
    measure [tone [expr {2.0 * $fh}] 0 0.3 3.6e-9] [tone $fh 90 0.3 3.6e-9]
} -returnCodes error -match glob -result {quad: I has 6? rising crossings in the window*}

test rate-1.3 {Q at fin/4 fails the crossing count} -body {
    measure $wave_i [tone [expr {$fh / 2.0}] 90 0.3 3.6e-9]
} -returnCodes error -match glob -result {quad: Q has 1? rising crossings in the window*}

test rate-1.4 {Q beating 0.6 GHz away passes the count but not the spread} -body {
    measure $wave_i [tone [expr {$fh + 0.6e9}] 90 0.3 3.6e-9]
} -returnCodes error -match glob -result {quad: rising delays spread * deg from their mean*}

test rate-1.5 {an input frequency in GHz is refused} -body {
    quad::measure $wave_i [tone $fh 90 0.3 3.6e-9] 61.5 2.5e-9
} -returnCodes error -match glob -result {*must be in Hz*}

# Missing and short outputs

test missing-1.1 {a flat Q is an error} -body {
    measure $wave_i [scaled $wave_i 0.0]
} -returnCodes error -result {quad: Q peak 0.0 mV is below 50 mV}

test missing-1.2 {a 40 mV Q is an error} -body {
    measure $wave_i [tone $fh 90 0.04 3.6e-9]
} -returnCodes error -result {quad: Q peak 40.0 mV is below 50 mV}

test missing-1.3 {a flat Q with a DC offset is an error} -body {
    measure $wave_i [scaled $wave_i 0.0 0.2]
} -returnCodes error -result {quad: Q peak 0.0 mV is below 50 mV}

test missing-1.4 {a 40 mV I is an error} -body {
    measure [tone $fh 0 0.04 3.6e-9] [tone $fh 90 0.3 3.6e-9]
} -returnCodes error -result {quad: I peak 40.0 mV is below 50 mV}

test missing-1.5 {a Q that ends before the window closes is an error} -body {
    measure $wave_i [tone $fh 90 0.3 3.45e-9]
} -returnCodes error -match glob -result {quad: Q ends at 3.4500 ns, before the window closes at 3.5000 ns}

test missing-1.6 {a Q that starts after the window opens is an error} -body {
    set late [lrange [tone $fh 90 0.3 3.6e-9] 26000 end]
    measure $wave_i $late
} -returnCodes error -match glob -result {quad: Q starts at 2.6000 ns, after the window opens at 2.5000 ns}

# Garbled inputs

test garbled-1.1 {a text line in the Q file is refused by lock::read_wave} -setup {
    set path [write_wave [tone $fh 90 0.3 3.6e-9] q.txt 14000 {{Warning: singular matrix}}]
} -body {
    measure $wave_i [lock::read_wave $path]
} -cleanup {
    removeFile q.txt
} -returnCodes error -match glob -result {lock: * line 14001 is not a time and a value*}

test garbled-1.2 {a nan in the Q file is refused by lock::read_wave} -setup {
    set path [write_wave [tone $fh 90 0.3 3.6e-9] q.txt 14000 [list " 2.80001e-09\tnan"]]
} -body {
    measure $wave_i [lock::read_wave $path]
} -cleanup {
    removeFile q.txt
} -returnCodes error -match glob -result {lock: * line 14001 is not a time and a value*}

test garbled-1.3 {written files read back to quadrature} -setup {
    set path_i [write_wave $wave_i i.txt]
    set path_q [write_wave [tone $fh 90 0.3 3.6e-9] q.txt]
} -body {
    set result [measure [lock::read_wave $path_i] [lock::read_wave $path_q]]
    expr {[dict get $result phase_error_deg] < 0.01}
} -cleanup {
    removeFile i.txt
    removeFile q.txt
} -result 1

test garbled-1.4 {a nan in a list is an error} -body {
    measure $wave_i [lreplace [tone $fh 90 0.3 3.6e-9] 14001 14001 nan]
} -returnCodes error -match glob -result {quad: Q holds a sample that is not a finite number*}

test garbled-1.5 {a word in a list is an error} -body {
    measure [lreplace $wave_i 14001 14001 volts] [tone $fh 90 0.3 3.6e-9]
} -returnCodes error -match glob -result {quad: I holds a sample that is not a finite number*}

test garbled-1.6 {a list of odd length is an error} -body {
    measure $wave_i [lrange [tone $fh 90 0.3 3.6e-9] 0 end-1]
} -returnCodes error -match glob -result {quad: Q is not a list of two or more time and value pairs}

test garbled-1.7 {a list that goes back in time is an error} -body {
    measure $wave_i [lreplace [tone $fh 90 0.3 3.6e-9] 14000 14000 1e-9]
} -returnCodes error -match glob -result {quad: Q goes back in time*}

# Third harmonic

test harmonic-1.1 {2.3 % of third harmonic reads 2.30 % at 28.5 and 33 GHz} -body {
    lmap f {28.5e9 33e9} {
        near [quad::harmonic [tone $f 0 0.3 3.6e-9 0.023] $f 2.5e-9] 2.30 0.01
    }
} -result {1 1}

test harmonic-1.2 {a pure sine reads below 0.01 % at 28.5 and 33 GHz} -body {
    lmap f {28.5e9 33e9} {
        expr {[quad::harmonic [tone $f 0 0.3 3.6e-9] $f 2.5e-9] < 0.01}
    }
} -result {1 1}

test harmonic-1.3 {2.3 % of second harmonic reads below 0.01 % at 28.5 and 33 GHz} -body {
    lmap f {28.5e9 33e9} {
        expr {[quad::harmonic [tone $f 0 0.3 3.6e-9 0.0 0.023] $f 2.5e-9] < 0.01}
    }
} -result {1 1}

test harmonic-1.4 {the third harmonic reads the same at any phase and with a DC offset} -body {
    # 0.3 x 0.023 sin(3x + 40 deg) plus 50 mV
    set wave {}
    foreach {t v} [tone 28.5e9 0 0.3 3.6e-9] {
        set x [expr {2.0 * $::pi * 28.5e9 * $t}]
        lappend wave $t [expr {$v + 0.3 * 0.023 * sin(3.0 * $x + 40.0 * $::pi / 180.0) + 0.05}]
    }
    near [quad::harmonic $wave 28.5e9 2.513e-9] 2.30 0.01
} -result 1

test harmonic-1.5 {a window shorter than one period is an error} -body {
    quad::harmonic [tone 28.5e9 0 0.3 3.6e-9] 0.5e9 2.5e-9
} -returnCodes error -match glob -result {*no whole period in 1 ns*}

test harmonic-1.6 {a fundamental below 50 mV is an error} -body {
    quad::harmonic [tone 28.5e9 0 0.04 3.6e-9 0.023] 28.5e9 2.5e-9
} -returnCodes error -result {quad: fundamental 40.0 mV is below 50 mV}

test harmonic-1.7 {a wave that ends before the last whole period is an error} -body {
    quad::harmonic [tone 28.5e9 0 0.3 3.4e-9 0.023] 28.5e9 2.5e-9
} -returnCodes error -match glob -result {quad: wave covers * not the window 2.5000 to 3.4825 ns}

test harmonic-1.8 {a nan in the wave is an error} -body {
    quad::harmonic [lreplace [tone 28.5e9 0 0.3 3.6e-9] 13001 13001 nan] 28.5e9 2.5e-9
} -returnCodes error -match glob -result {*not a finite number*}

cleanupTests
