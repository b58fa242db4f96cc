# Coil variants

source [file join [file dirname [file normalize [info script]]] scratch.tcl]
cd $scratch::root

set work build/coils
set page doc/coil_variants.rst

# Each bench at its worst corner, and the temperatures of the stress sweep
set points {
    lockrange slow_hot {}
    trim slow_hot {}
    stress fast_hot -20
    stress fast_hot 85
    stress slow_cold -20
}
set benches {lockrange trim stress}

# Pick coupling values and benches from the arguments
set couplings {}
set chosen_benches {}
foreach word $argv {
    if {$word in $benches} {
        lappend chosen_benches $word
    } elseif {[string is double -strict $word] && $word > -1 && $word < 1} {
        lappend couplings $word
    } else {
        puts stderr "unknown bench or coupling '$word'; benches: $benches; a coupling lies between -1 and 1"
        exit 2
    }
}
if {$couplings eq ""} {
    set couplings {-0.15 0.5}
}
if {$chosen_benches eq ""} {
    set chosen_benches $benches
}

proc label {k} {
    return [format "k = %+.2f" $k]
}

proc folder {k} {
    return [format "k%+.2f" $k]
}

# Read the uncoupled half inductance from the coil's schematic, pH
set coil_text [scratch::read_text spice/gonlock_coil.sp]
if {![regexp -line {^l1\s+\S+\s+\S+\s+\{([0-9.]+)p/\(1\+k\)\}} $coil_text -> half_nominal]} {
    error "spice/gonlock_coil.sp has no line l1 with an inductance of the form {Lp/(1+k)}"
}

# Inductance of a half and of the common mode, pH
proc half_ph {k} {
    return [expr {$::half_nominal / (1 + $k)}]
}

proc common_ph {k} {
    return [expr {$::half_nominal / 2.0 * (1 - $k) / (1 + $k)}]
}

# Copy the rows of these benches with their temperature sweep
set limits [scratch::read_limits signoff/gonlock.limits.toml]
set rows [scratch::rows_for $limits $benches {samples corners reason}]
set corners {}
foreach name {slow_hot fast_hot slow_cold} {
    lappend corners [scratch::locked_corner $limits $name]
}

# Write a coil and a configuration for each coupling
# Only the default of k changes in the copy, because benches/lib/sim.tcl includes the
# tracked spice/gonlock.sp, which instantiates the coil without k.
set coil_text [scratch::read_text spice/gonlock_coil.sp]
foreach k $couplings {
    set coil $work/[folder $k]/gonlock_coil.sp
    set text $coil_text
    if {[regsub -line {^(\.subckt gonlock_coil .*\mk=)0\s*$} $text "\\1$k" text] != 1} {
        error "spice/gonlock_coil.sp has no .subckt line ending in k=0"
    }
    scratch::write_text $coil $text
    puts "wrote $coil"
    set configuration($k) $work/[folder $k]/gonlock_coil_k.toml
    scratch::write_configuration $configuration($k) $limits $corners $rows \
        [list {schematic = "spice/gonlock_coil.sp"} "schematic = \"$coil\""]
}

# Queue every point at every coupling, the longest bench first
set jobs {}
foreach {bench corner temp} $points {
    if {$bench ni $chosen_benches} {
        continue
    }
    foreach k $couplings {
        set place $corner
        set out $work/[folder $k]/runs/${bench}_$corner
        set options {}
        if {$temp ne ""} {
            append place ", $temp C"
            append out _${temp}C
            set options [list --at temp=$temp]
        }
        lappend jobs [list "[label $k] $bench $place" $bench $place $k $corner $out $options]
    }
}
foreach bench {trim lockrange stress} {
    foreach job $jobs {
        lassign $job name job_bench place k corner out options
        if {$job_bench eq $bench} {
            scratch::add $name $configuration($k) $bench $corner $out $options
        }
    }
}
set done [scratch::run_queue]

# Figures of every run by bench, place and coupling
set values [dict create]
set missed [dict create]
set figure_order {}
set statements {}
set failed 0
foreach job $jobs {
    lassign $job name bench place k
    set result [dict get $done $name result]
    if {[dict get $result status] eq "failed"} {
        set failed 1
        foreach error [dict get $result errors] {
            lappend statements "The $bench bench failed at $place with the coil at [label $k]:\
                ``$error``"
        }
        continue
    }
    foreach figures [dict values [dict get $result figures]] {
        dict for {figure value} $figures {
            if {[list $bench.$figure $place] ni $figure_order} {
                lappend figure_order [list $bench.$figure $place]
            }
            dict set values $bench.$figure $place $k $value
        }
    }

    # State each miss with its limit
    dict for {row entry} [dict get $result rows] {
        if {[lindex $entry 0] ne "missed"} {
            continue
        }
        foreach candidate $rows {
            if {[scratch::entry_value $candidate name] ne $row} {
                continue
            }
            set figure [scratch::entry_value $candidate figure]
            set sentence "$row misses at $place with the coil at [label $k]: $figure is\
                [dict get $values $figure $place $k] [scratch::entry_value $candidate unit],\
                against [scratch::limit_text $candidate]."
            if {[scratch::entry_value $candidate stretch] eq "true"} {
                append sentence " This is a stretch row, so the miss does not fail the target."
            } else {
                set failed 1
            }
            lappend statements $sentence
            dict lappend missed [list $figure $place $k] $row
        }
    }
}

# Results table
set limit_of [dict create]
foreach row $rows {
    dict lappend limit_of [scratch::entry_value $row figure] [scratch::limit_text $row]
}
set header [list Figure Corner Limit]
foreach k $couplings {
    lappend header [label $k]
}
set table_rows {}
foreach pair $figure_order {
    lassign $pair figure place
    set limit [expr {[dict exists $limit_of $figure] ? [join [dict get $limit_of $figure] ", "] : "none"}]
    set line [list "``$figure``" $place $limit]
    set bench [lindex [split $figure .] 0]
    foreach k $couplings {
        if {[dict exists $values $figure $place $k]} {
            set cell [dict get $values $figure $place $k]
            if {[dict exists $missed [list $figure $place $k]]} {
                append cell " (misses [join [dict get $missed [list $figure $place $k]] {, }])"
            }
            lappend line $cell
        } else {
            lappend line failed
        }
    }
    lappend table_rows $line
}

# Give a point that printed nothing a line of its own
set added {}
foreach job $jobs {
    lassign $job name bench place k
    set printed 0
    foreach pair $figure_order {
        if {[lindex $pair 1] eq $place && [string match $bench.* [lindex $pair 0]]} {
            set printed 1
        }
    }
    if {!$printed && [list $bench $place] ni $added} {
        lappend added [list $bench $place]
        lappend table_rows [list "``$bench``" $place "every figure" {*}[lrepeat [llength $couplings] failed]]
    }
}

# Coil table
set coil_rows {}
foreach k $couplings {
    lappend coil_rows [list [format %+.2f $k] [format %.1f [half_ph $k]] [format %.0f [expr {2 * $half_nominal}]] \
        [format %.1f [common_ph $k]]]
}

# Run table
set run_rows {}
set total 0.0
foreach job $jobs {
    lassign $job name bench place k
    set run [dict get $done $name]
    set total [expr {$total + [dict get $run seconds]}]
    lappend run_rows [list [format %+.2f $k] $bench $place [dict get $run result status] \
        [format %.0f [dict get $run seconds]] "``[dict get $run out]``"]
}

# Write the page
set text {}
lappend text [scratch::title "Coil variants"] ""
lappend text [scratch::paragraph "This page is generated by records/coil_variants.tcl,\
    which ``make coils`` runs, so a rerun rewrites it and any edit by hand is lost."] ""
lappend text [scratch::paragraph [format "The macro is signed off with the lumped coil of\
    spice/gonlock_coil.sp, %g pH differential with Q 10 at 30 GHz, whose two\
    halves are uncoupled (k = 0), so its common-mode inductance is %g pH. The coil\
    that the SoC provides will differ, and its common-mode inductance matters\
    because the fin component of the tail current flows into the tank's common\
    mode. The coil's k parameter couples the halves while it keeps the\
    differential inductance and Q. Each half is %g pH/(1+k), and the common mode\
    is %g pH (1-k)/(1+k)." [expr {2 * $half_nominal}] [expr {$half_nominal / 2.0}] \
    $half_nominal [expr {$half_nominal / 2.0}]]] ""
lappend text [scratch::table {k "Half (pH)" "Differential (pH)" "Common mode (pH)"} $coil_rows] ""
lappend text [scratch::heading "Running the variants"] ""
lappend text [scratch::paragraph "You run every variant with ``make coils``. For each\
    k the script writes a copy of spice/gonlock_coil.sp under $work whose default\
    k is changed, and a scratch configuration beside it that points the\
    gonlock_coil cell at the copy. The configuration is signoff/gonlock.toml\
    without its include line, the locked corners slow_hot, fast_hot and\
    slow_cold, the kit keys of the locked limits and a copy of each row of the\
    benches without its samples. The tracked files are not changed, so the\
    signed-off macro stays at k = 0."] ""
lappend text [scratch::paragraph "Each bench is run at its worst corner. The lock\
    range is taken at slow_hot, the output swing from the trim bench at slow_hot,\
    and the lv stress from the stress bench at fast_hot at -20 and 85 C and at\
    slow_cold. signoff sim runs for each point in its own folder, at most three\
    at a time and one ngspice thread a run. You can name benches and values of k\
    to run a part, for example ``make coils RUNS=\"lockrange 0.5\"``, and a value of\
    0 gives the signed-off coil for comparison. The target fails when a run fails\
    or a row other than a stretch row is missed."] ""
lappend text [scratch::heading "Results"] ""
lappend text [scratch::paragraph "Each figure is given as signoff printed it, in\
    the unit of its name. Limits come from the locked limits."] ""
lappend text [scratch::table $header $table_rows] ""
lappend text {*}[scratch::misses $statements]
lappend text [scratch::heading "Runs"] ""
lappend text [scratch::paragraph [scratch::run_summary $done $total]] ""
lappend text [scratch::table {k Bench Corner Result "Wall time (s)" Folder} $run_rows] ""
if {[llength $chosen_benches] < [llength $benches] || $couplings ne {-0.15 0.5}} {
    lappend text [scratch::paragraph "This was a part of the set, [join $chosen_benches {, }]\
        at [join [lmap k $couplings {label $k}] {, }], so other points are missing from the\
        tables."] ""
}
scratch::write_text $page [join $text \n]
puts "wrote $page"
exit $failed
