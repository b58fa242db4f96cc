# Quadrature measurement

namespace eval quad {
    # Widest spread of one sense's delays around their mean
    # A steady pair keeps its delays within a degree or two. A wider spread
    # means that I and Q run at different frequencies, and any mean of the
    # delays would then be arbitrary.
    variable spread_max 45.0
}

# Refuse a list that is not a waveform of finite samples in time order
proc quad::check {wave name} {
    if {[llength $wave] % 2 || [llength $wave] < 4} {
        error "quad: $name is not a list of two or more time and value pairs"
    }
    set last ""
    foreach {time value} $wave {
        # Test each sample in expr rather than with lock::finite, which takes a
        # fifth of a second on a 3.6 ns run. The catch turns the error that
        # expr raises on nan into a refusal.
        if {![string is double -strict $time] || ![string is double -strict $value]
                || [catch {expr {abs($time) < Inf && abs($value) < Inf}} finite] || !$finite} {
            error "quad: $name holds a sample that is not a finite number: '$time $value'"
        }
        if {$last ne "" && $time < $last} {
            error "quad: $name goes back in time at $time s"
        }
        set last $time
    }
}

# Wrap an angle into -180 to 180 degrees
proc quad::wrap {angle} {
    return [expr {$angle - 360.0 * round($angle / 360.0)}]
}

# Scan one output from ts to the end time
# The peak is half the peak-to-peak value over the window, which is the mean
# of the positive and negative peak magnitudes. A DC offset on one output
# therefore does not read as imbalance, and a flat output reads zero.
proc quad::output {wave name ts stop end} {
    check $wave $name
    set high -Inf
    set low Inf
    set rising {}
    set falling {}
    set time0 ""
    foreach {time value} $wave {
        if {$time < $ts} {
            set time0 $time
            set value0 $value
            continue
        }
        if {$time <= $stop} {
            set high [expr {max($high, $value)}]
            set low [expr {min($low, $value)}]
        }

        # Interpolate the crossings, with zero counted as positive
        if {$time0 ne "" && $time > $time0} {
            if {$value0 < 0.0 && $value >= 0.0} {
                set crossing [expr {$time0 - $value0 * ($time - $time0) / ($value - $value0)}]
                if {$crossing >= $ts} {
                    lappend rising $crossing
                }
            } elseif {$value0 >= 0.0 && $value < 0.0} {
                set crossing [expr {$time0 - $value0 * ($time - $time0) / ($value - $value0)}]
                if {$crossing >= $ts} {
                    lappend falling $crossing
                }
            }
        }
        if {$time > $end} {
            break
        }
        set time0 $time
        set value0 $value
    }

    # Insist on samples across the whole window
    set first [lindex $wave 0]
    if {$first > $ts} {
        error [format "quad: %s starts at %.4f ns, after the window opens at %.4f ns" \
            $name [expr {$first * 1e9}] [expr {$ts * 1e9}]]
    }
    if {$time < $stop} {
        error [format "quad: %s ends at %.4f ns, before the window closes at %.4f ns" \
            $name [expr {$time * 1e9}] [expr {$stop * 1e9}]]
    }

    set peak [expr {$high > $low ? ($high - $low) / 2.0 : 0.0}]
    return [dict create peak $peak rising $rising falling $falling]
}

# Crossings that lie inside the window
proc quad::inside {crossings stop} {
    lmap crossing $crossings {
        if {$crossing > $stop} {
            break
        }
        set crossing
    }
}

# Delays from each crossing of I to the next crossing of Q, degrees of the output period
proc quad::delays {crossings_i crossings_q half sense} {
    set delays {}
    set index 0
    foreach time_i $crossings_i {
        while {$index < [llength $crossings_q] && [lindex $crossings_q $index] <= $time_i} {
            incr index
        }
        if {$index >= [llength $crossings_q]} {
            error [format "quad: no %s crossing of Q follows the one of I at %.4f ns" \
                $sense [expr {$time_i * 1e9}]]
        }
        lappend delays [expr {360.0 * ([lindex $crossings_q $index] - $time_i) * $half}]
    }
    return $delays
}

# Mean of one sense's delays and their spread
# Each delay is taken relative to the first, because a pair lagging near 0 or
# 360 deg holds delays on both sides of the wrap.
proc quad::average {delays sense} {
    variable spread_max
    set reference [lindex $delays 0]
    set sum 0.0
    foreach delay $delays {
        set sum [expr {$sum + [wrap [expr {$delay - $reference}]]}]
    }
    set mean [expr {$reference + $sum / [llength $delays]}]
    set spread 0.0
    foreach delay $delays {
        set spread [expr {max($spread, abs([wrap [expr {$delay - $mean}]]))}]
    }
    if {$spread > $spread_max} {
        error [format "quad: %s delays spread %.1f deg from their mean, so I and Q do not run at one frequency" \
            $sense $spread]
    }
    return [list $mean $spread]
}

# A window shorter than the lock window suits a stage driven from sources, which
# settles in a few periods.
proc quad::measure {wave_i wave_q fin ts {window ""}} {
    if {$window eq ""} {
        set window $lock::window
    }

    # Count whole output periods in the window
    # The hair before the floor matches lock::drift, so 66 GHz reached by
    # arithmetic still counts 33 periods.
    set half [expr {double($fin) / 2.0}]
    set periods [expr {int(floor($half * $window + 1e-9))}]
    if {$periods < 1} {
        error [format "quad: input frequency %s gives no whole period in %g ns (it must be in Hz)" \
            $fin [expr {$window * 1e9}]]
    }
    set stop [expr {$ts + $window}]
    set end [expr {$stop + 2.0 / $half}]

    # Scan both outputs
    set scan_i [output $wave_i I $ts $stop $end]
    set scan_q [output $wave_q Q $ts $stop $end]

    # Reject a missing output
    set peak_i [dict get $scan_i peak]
    set peak_q [dict get $scan_q peak]
    foreach name {I Q} peak [list $peak_i $peak_q] {
        if {$peak < $lock::peak_min} {
            error [format "quad: %s peak %.1f mV is below %.0f mV" \
                $name [expr {1000.0 * $peak}] [expr {1000.0 * $lock::peak_min}]]
        }
    }

    # Check the crossing counts in the window
    # An output at fin must fail here rather than later. Its crossings pair
    # with delays of x and x + 90 deg on the two senses, whose mean reads
    # exact quadrature when x is 45 deg.
    set result [dict create periods $periods]
    foreach name {i q} scanned [list $scan_i $scan_q] {
        foreach sense {rising falling} {
            set count [llength [inside [dict get $scanned $sense] $stop]]
            dict set result ${sense}_$name $count
            if {$count < $periods || $count > $periods + 1} {
                error [format "quad: %s has %d %s crossings in the window, not %d or %d of an output at %.3f GHz" \
                    [string toupper $name] $count $sense $periods [expr {$periods + 1}] [expr {$half / 1e9}]]
            }
        }
    }

    # Average the delays of each sense
    foreach sense {rising falling} {
        set delays [delays [inside [dict get $scan_i $sense] $stop] \
            [dict get $scan_q $sense] $half $sense]
        lassign [average $delays $sense] mean($sense) spread($sense)
    }

    # Take the midpoint of the two senses
    # Both senses weigh equally whatever their counts, so that a duty-cycle
    # error on one output cancels. The result is wrapped into -90 to 270 deg,
    # so a swapped pair reads 270 or -90 deg and an error of 180 deg.
    set delay [expr {$mean(rising) + [wrap [expr {$mean(falling) - $mean(rising)}]] / 2.0}]
    set delay [expr {90.0 + [wrap [expr {$delay - 90.0}]]}]
    set rising [expr {90.0 + [wrap [expr {$mean(rising) - 90.0}]]}]
    set falling [expr {90.0 + [wrap [expr {$mean(falling) - 90.0}]]}]

    dict set result phase_error_deg [expr {abs(90.0 - $delay)}]
    dict set result delay_deg $delay
    dict set result delay_rising_deg $rising
    dict set result delay_falling_deg $falling
    dict set result spread_deg [expr {max($spread(rising), $spread(falling))}]
    dict set result imbalance_db [expr {abs(20.0 * log10($peak_i / $peak_q))}]
    dict set result peak_i_mv [expr {1000.0 * $peak_i}]
    dict set result peak_q_mv [expr {1000.0 * $peak_q}]
    return $result
}

# Third harmonic against the fundamental f, percent, over the whole periods of the window
proc quad::harmonic {wave f ts {window ""}} {
    if {$window eq ""} {
        set window $lock::window
    }
    set periods [expr {int(floor(double($f) * $window + 1e-9))}]
    if {$periods < 1} {
        error [format "quad: fundamental %s holds no whole period in %g ns (it must be in Hz)" \
            $f [expr {$window * 1e9}]]
    }
    set stop [expr {$ts + $periods / double($f)}]
    set span [expr {$stop - $ts}]
    check $wave wave

    # Insist on samples across the whole periods
    if {[lindex $wave 0] > $ts || [lindex $wave end-1] < $stop} {
        error [format "quad: wave covers %.4f to %.4f ns, not the window %.4f to %.4f ns" \
            [expr {[lindex $wave 0] * 1e9}] [expr {[lindex $wave end-1] * 1e9}] \
            [expr {$ts * 1e9}] [expr {$stop * 1e9}]]
    }

    # Integrate v exp(-j k w t) by trapezoids, k = 1 and 3
    # The intervals at either end are cut at ts and at the last whole period,
    # with the value interpolated there, because a window a sample too long
    # leaks the fundamental into the third harmonic's bin.
    set omega [expr {2.0 * acos(-1.0) * $f}]
    array set sum {1,re 0.0 1,im 0.0 3,re 0.0 3,im 0.0}
    set time0 ""
    foreach {time value} $wave {
        if {$time0 ne "" && $time > $time0 && $time > $ts} {
            set from [expr {max($time0, $ts)}]
            set to [expr {min($time, $stop)}]
            set slope [expr {($value - $value0) / ($time - $time0)}]
            set start [expr {$value0 + $slope * ($from - $time0)}]
            set finish [expr {$value0 + $slope * ($to - $time0)}]
            set width [expr {($to - $from) / 2.0}]
            foreach k {1 3} {
                set angle0 [expr {$k * $omega * ($from - $ts)}]
                set angle1 [expr {$k * $omega * ($to - $ts)}]
                set sum($k,re) [expr {$sum($k,re) + $width * ($start * cos($angle0) + $finish * cos($angle1))}]
                set sum($k,im) [expr {$sum($k,im) - $width * ($start * sin($angle0) + $finish * sin($angle1))}]
            }
        }
        if {$time >= $stop} {
            break
        }
        set time0 $time
        set value0 $value
    }

    # Compare the amplitudes
    set first [expr {2.0 * hypot($sum(1,re), $sum(1,im)) / $span}]
    set third [expr {2.0 * hypot($sum(3,re), $sum(3,im)) / $span}]
    if {$first < $lock::peak_min} {
        error [format "quad: fundamental %.1f mV is below %.0f mV" \
            [expr {1000.0 * $first}] [expr {1000.0 * $lock::peak_min}]]
    }
    return [expr {100.0 * $third / $first}]
}
