# Lock measurement and edge search

namespace eval lock {
    variable window 1e-9
    variable peak_min 0.05
    variable drift_max 10.0
    variable walk_max 40

    # Bracket widths within this of the resolution count as resolved, because
    # decimal steps such as 0.05 GHz do not add up exactly in binary.
    variable slack 1e-9

    # Decimals printed for each figure unit
    variable decimals {width 5 width_code? 5 shift 5 _deg 2 _ghz 3 _pct 2 _mv 1 _mw 2 _ua 3 _dbm 1 _v 3 _ohm 1}

    # Test calls made by the last edge search
    variable calls 0
}

# Accept plain decimal numbers only
# string is double also takes nan, inf and hex, which never belong in a waveform.
proc lock::finite {text} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]} {
        return 0
    }
    return [expr {abs(double($text)) < Inf}]
}

proc lock::read_wave {path} {
    # Read the whole file
    if {![file isfile $path]} {
        error "lock: no waveform file $path"
    }
    set channel [open $path r]
    set text [string trimright [read $channel]]
    close $channel
    if {$text eq ""} {
        error "lock: waveform file $path is empty"
    }

    # Parse time and value on every line
    set wave {}
    set last ""
    set number 0
    foreach line [split $text \n] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 2
                || ![finite [lindex $fields 0]] || ![finite [lindex $fields 1]]} {
            error "lock: $path line $number is not a time and a value: '$line'"
        }
        lassign $fields time value
        set time [expr {double($time)}]
        set value [expr {double($value)}]

        # Skip a repeated breakpoint time
        if {$last ne ""} {
            if {$time < $last} {
                error "lock: $path line $number goes back in time ($time after $last)"
            }
            if {$time == $last} {
                continue
            }
        }
        lappend wave $time $value
        set last $time
    }

    if {[llength $wave] < 4} {
        error "lock: $path holds fewer than two samples"
    }
    return $wave
}

proc lock::drift {wave fin ts} {
    variable window
    variable peak_min
    variable drift_max

    # Count whole output periods in the window
    # Add a hair before the floor, because 66 GHz reached by arithmetic can
    # land a few ulps low and must still count 33 periods.
    set half [expr {double($fin) / 2.0}]
    set periods [expr {int(floor($half * $window + 1e-9))}]
    if {$periods < 1} {
        error "lock: input frequency $fin gives no whole period in 1 ns (it must be in Hz)"
    }
    set n [expr {$periods + 1}]

    # Scan for the peak and the rising crossings
    set stop [expr {$ts + $window}]
    set peak 0.0
    set crossings {}
    set time0 ""
    foreach {time value} $wave {
        if {$time >= $ts && $time <= $stop && abs($value) > $peak} {
            set peak [expr {abs($value)}]
        }
        if {$time0 ne "" && $value0 < 0.0 && $value >= 0.0 && [llength $crossings] < $n} {
            set crossing [expr {$time0 - $value0 * ($time - $time0) / ($value - $value0)}]
            if {$crossing >= $ts} {
                lappend crossings $crossing
            }
        }
        if {$time > $stop && [llength $crossings] >= $n} {
            break
        }
        set time0 $time
        set value0 $value
    }

    set result [dict create fin $fin n $n t1 [lindex $crossings 0] tn "" \
        peak_mv [expr {1000.0 * $peak}] drift_deg 360.0 signed_deg "" locked 0 reason ""]

    # Reject a missing output
    if {$peak < $peak_min} {
        dict set result reason [format "peak %.1f mV is below %.0f mV" \
            [expr {1000.0 * $peak}] [expr {1000.0 * $peak_min}]]
        return $result
    }

    # Reject a run that ends before the last crossing
    if {[llength $crossings] < $n} {
        dict set result reason [format "only %d of %d rising crossings after %.3f ns" \
            [llength $crossings] $n [expr {$ts * 1e9}]]
        return $result
    }

    # Compare the crossings with the fin/2 grid
    # The sign is dropped because an oscillator pulled below the lower edge
    # runs fast and drifts by a large negative angle.
    set t1 [lindex $crossings 0]
    set tn [lindex $crossings end]
    set signed [expr {360.0 * (($tn - $t1) * $half - $periods)}]
    set drift [expr {abs($signed)}]
    dict set result tn $tn
    dict set result signed_deg $signed
    dict set result drift_deg $drift
    if {$drift < $drift_max} {
        dict set result locked 1
    } else {
        dict set result reason [format "drift %.2f deg is not below %.0f deg" $drift $drift_max]
    }
    return $result
}

# Rank an unlocked window above a locked one, then by drift
proc lock::worse {result other} {
    set locked [dict get $result locked]
    set other_locked [dict get $other locked]
    if {$locked != $other_locked} {
        return [expr {!$locked}]
    }
    return [expr {[dict get $result drift_deg] > [dict get $other drift_deg]}]
}

proc lock::worst {wave fin starts} {
    if {![llength $starts]} {
        error "lock: no window to judge"
    }
    set worst ""
    foreach ts $starts {
        set result [drift $wave $fin $ts]
        dict set result start $ts
        if {$worst eq "" || [worse $result $worst]} {
            set worst $result
        }
    }
    return $worst
}

# Run one lock test and insist on a plain 0 or 1
# An empty answer from a failed simulation must stop the search, not read as unlocked.
proc lock::locks {test frequency} {
    set answer [{*}$test $frequency]
    if {$answer ni {0 1}} {
        error "lock: '$test $frequency' returned '$answer' instead of 0 or 1"
    }
    return $answer
}

# Halve a bracket down to the resolution
proc lock::narrow {test flocked funlocked resolution} {
    variable slack
    if {!($resolution > 0)} {
        error "lock: resolution $resolution must be positive"
    }
    set count 0
    while {abs($flocked - $funlocked) > $resolution + $slack} {
        set middle [expr {($flocked + $funlocked) / 2.0}]
        incr count
        if {[locks $test $middle]} {
            set flocked $middle
        } else {
            set funlocked $middle
        }
    }
    return [dict create locked $flocked unlocked $funlocked calls $count]
}

# Run both ends of an edge bracket once
# The inner end must lock and the outer end must not, so that the edge is known
# to lie between them and is never reported at an end that was only assumed.
proc lock::ends {test inner outer} {
    if {![locks $test $inner]} {
        error [format "lock: inner end %.3f GHz does not lock, so the edge is not inside the bracket" $inner]
    }
    if {[locks $test $outer]} {
        error [format "lock: outer end %.3f GHz locks, so the edge lies beyond the bracket" $outer]
    }
}

# Find one edge from an inner end that locks towards an outer end that does not
proc lock::edge {test inner outer resolution} {
    variable calls
    ends $test $inner $outer
    set bracket [narrow $test $inner $outer $resolution]
    dict incr bracket calls 2
    set calls [dict get $bracket calls]
    return $bracket
}

# Find one edge from a guess, walking in steps of the resolution
# outward is +1 for an upper edge and -1 for a lower one. From a guess that
# locks the walk goes outward until the lock is lost, from one that does not it
# goes inward until it locks, so both ends of the last step are run.
proc lock::seeded {test guess outward resolution {steps ""}} {
    variable calls
    variable walk_max
    if {$steps eq ""} {
        set steps $walk_max
    }
    if {$outward != 1 && $outward != -1} {
        error "lock: outward direction $outward must be 1 or -1"
    }
    if {!($resolution > 0)} {
        error "lock: resolution $resolution must be positive"
    }
    if {[locks $test $guess]} {
        lassign [walk $test $guess $outward $resolution $steps 0] locked unlocked taken
    } else {
        lassign [walk $test $guess [expr {-$outward}] $resolution $steps 1] unlocked locked taken
    }
    set calls [expr {$taken + 1}]
    return [dict create locked $locked unlocked $unlocked calls $calls]
}

# Find both edges around a centre that locks, running the centre once
proc lock::edges {test centre lower upper resolution} {
    variable calls
    if {!($lower < $centre && $centre < $upper)} {
        error "lock: bracket ends $lower and $upper GHz do not enclose the centre $centre GHz"
    }
    if {![locks $test $centre]} {
        error [format "lock: inner end %.3f GHz (the centre) does not lock" $centre]
    }
    set count 1
    set result {}
    foreach {side outer} [list lower $lower upper $upper] {
        if {[locks $test $outer]} {
            error [format "lock: %s outer end %.3f GHz locks, so the %s edge lies beyond the bracket" \
                $side $outer $side]
        }
        incr count
    }
    foreach {side outer} [list lower $lower upper $upper] {
        set bracket [narrow $test $centre $outer $resolution]
        incr count [dict get $bracket calls]
        dict set result $side $bracket
    }
    dict set result calls $count
    set calls $count
    return $result
}

proc lock::bisect {test flocked funlocked resolution} {
    variable calls
    set bracket [narrow $test $flocked $funlocked $resolution]
    set calls [dict get $bracket calls]
    return [dict get $bracket locked]
}

# Step from a point until the lock state becomes the wanted one
proc lock::walk {test from direction step steps want} {
    set previous $from
    for {set k 1} {$k <= $steps} {incr k} {
        set frequency [expr {$from + $k * $direction * $step}]
        if {[locks $test $frequency] == $want} {
            return [list $previous $frequency $k]
        }
        set previous $frequency
    }
    error "lock: lock state did not change within $steps steps of $step GHz from $from GHz"
}

proc lock::edge_shift {coarse fine flocked funlocked resolution step {steps ""}} {
    variable calls
    variable walk_max
    if {$steps eq ""} {
        set steps $walk_max
    }
    if {!($step > 0) || !([string is integer -strict $steps] && $steps >= 1)} {
        error "lock: step $step and step count $steps must be positive"
    }

    # Find the edge with the coarse test
    set bracket [narrow $coarse $flocked $funlocked $resolution]
    set edge [dict get $bracket locked]
    set outside [dict get $bracket unlocked]
    set count [dict get $bracket calls]
    set outward [expr {$outside > $edge ? 1.0 : -1.0}]

    # Retest both bracket ends with the fine test
    set outer [locks $fine $outside]
    set inner [locks $fine $edge]
    incr count 2

    # Walk until the fine lock state changes
    # The fine edge can lie outside the coarse bracket, so a search inside it
    # alone could never report a shift wider than the bracket.
    if {$outer && !$inner} {
        error "lock: fine test locks at $outside GHz but not at $edge GHz"
    } elseif {$outer} {
        lassign [walk $fine $outside $outward $step $steps 0] locked unlocked taken
        incr count $taken
    } elseif {!$inner} {
        lassign [walk $fine $edge [expr {-$outward}] $step $steps 1] unlocked locked taken
        incr count $taken
    } else {
        set locked $edge
        set unlocked $outside
    }

    # Narrow the fine bracket
    set bracket [narrow $fine $locked $unlocked $resolution]
    incr count [dict get $bracket calls]
    set calls $count

    set fine_edge [dict get $bracket locked]
    return [dict create shift [expr {abs($fine_edge - $edge)}] \
        coarse $edge fine $fine_edge calls $count]
}

proc lock::figure {name value} {
    variable decimals
    if {![finite $value]} {
        error "lock: figure $name is not a finite number: '$value'"
    }

    # Pick the decimals from the unit suffix
    set places 3
    dict for {suffix count} $decimals {
        if {[string match *$suffix $name]} {
            set places $count
            break
        }
    }

    # Print a value that rounds to zero without its minus sign
    set text [format "%.*f" $places $value]
    if {[regexp {^-0\.?0*$} $text]} {
        set text [string range $text 1 end]
    }
    puts "$name = $text"
}

# Largest magnitude after ts
proc lock::peak {wave ts} {
    set peak 0.0
    foreach {time value} $wave {
        if {$time >= $ts && abs($value) > $peak} {
            set peak [expr {abs($value)}]
        }
    }
    return $peak
}

# Mean frequency from the rising crossings after ts
proc lock::frequency {wave ts} {
    set crossings {}
    set time0 ""
    foreach {time value} $wave {
        if {$time0 ne "" && $value0 < 0.0 && $value >= 0.0} {
            set crossing [expr {$time0 - $value0 * ($time - $time0) / ($value - $value0)}]
            if {$crossing >= $ts} {
                lappend crossings $crossing
            }
        }
        set time0 $time
        set value0 $value
    }
    if {[llength $crossings] < 3} {
        error "lock: only [llength $crossings] rising crossings after $ts s, no frequency"
    }
    return [expr {([llength $crossings] - 1) / ([lindex $crossings end] - [lindex $crossings 0])}]
}
