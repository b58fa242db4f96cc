# Crossed corners

source [file join [file dirname [file normalize [info script]]] scratch.tcl]
cd $scratch::root

set work build/crossed
set configuration $work/gonlock_crossed.toml
set page doc/crossed_corners.rst

# Benches in the order of the page, and the order they start in (longest first)
set benches {divide lockrange trim power idle stress}
set order {trim lockrange stress divide power idle}

# Crossings of process, passives, supply and temperature
proc crossing {name process vdd temp passives vddl} {
    return [list name "\"$name\"" process "\"$process\"" vdd $vdd temp $temp \
        res "\"$passives\"" cap "\"$passives\"" hbt "\"$passives\"" params "{vddl = $vddl}"]
}
set crossings [list \
    [crossing fast_hot_low ff 1.71 85 bcs 1.14] \
    [crossing slow_cold_bcs ss 1.71 -20 bcs 1.14] \
    [crossing slow_hot_bcs ss 1.71 85 bcs 1.14] \
    [crossing fast_cold_wcs ff 1.89 -20 wcs 1.26] \
    [crossing fast_hot_wcs ff 1.89 85 wcs 1.26]]
set names {}
foreach corner $crossings {
    lappend names [scratch::entry_value $corner name]
}

# Pick benches and crossings from the arguments, all of each by default
set chosen_benches {}
set chosen_names {}
foreach word $argv {
    if {$word in $benches} {
        lappend chosen_benches $word
    } elseif {$word in $names} {
        lappend chosen_names $word
    } else {
        puts stderr "unknown bench or crossing '$word'; benches: $benches; crossings: $names"
        exit 2
    }
}
if {$chosen_benches eq ""} {
    set chosen_benches $benches
}
if {$chosen_names eq ""} {
    set chosen_names $names
}

# Copy the rows of these benches, each judged once at every crossing
# Rows lose their samples, their corner lists and their temperature sweeps, so each
# bench runs once at the crossing's own temperature.
set limits [scratch::read_limits signoff/gonlock.limits.toml]
set rows [scratch::rows_for $limits $benches {samples corners reason at}]
set locked_rows [scratch::rows_for $limits $benches {samples}]
scratch::write_configuration $configuration $limits $crossings $rows {}

# Queue every chosen bench at every chosen crossing
foreach bench $order {
    if {$bench ni $chosen_benches} {
        continue
    }
    foreach name $names {
        if {$name in $chosen_names} {
            scratch::add "$bench $name" $configuration $bench $name $work/runs/${bench}_$name
        }
    }
}
set done [scratch::run_queue]

# Rows that judge each figure, and where the locked limits set them
set rows_of [dict create]
set where_set [dict create]
foreach row $locked_rows {
    dict lappend rows_of [scratch::entry_value $row figure] $row
    if {[dict exists $row corners]} {
        dict set where_set [scratch::entry_value $row name] \
            [join [regexp -all -inline {\w+} [dict get $row corners]] ", "]
    }
}

proc limit_words {row} {
    global where_set
    set text [scratch::limit_text $row]
    set name [scratch::entry_value $row name]
    if {[dict exists $where_set $name]} {
        append text " at [dict get $where_set $name] only"
    }
    return $text
}

# Figures of every run, by bench and crossing
set values [dict create]
set missed_at [dict create]
set figure_order {}
set statements {}
set failed 0
foreach bench $benches {
    foreach name $names {
        set job "$bench $name"
        if {![dict exists $done $job]} {
            continue
        }
        set result [dict get $done $job result]
        if {[dict get $result status] eq "failed"} {
            set failed 1
            foreach error [dict get $result errors] {
                lappend statements "The $bench bench failed at $name with ``$error``"
            }
            continue
        }
        dict for {place figures} [dict get $result figures] {
            dict for {figure value} $figures {
                if {"$bench.$figure" ni $figure_order} {
                    lappend figure_order $bench.$figure
                }
                dict set values $bench.$figure $name $value
            }
        }

        # State each miss with its limit
        dict for {row entry} [dict get $result rows] {
            if {[lindex $entry 0] ne "missed"} {
                continue
            }
            foreach candidate $locked_rows {
                if {[scratch::entry_value $candidate name] eq $row} {
                    set figure [scratch::entry_value $candidate figure]
                    set value [dict get $values $figure $name]
                    set sentence "$row misses at $name: $figure is $value [scratch::entry_value $candidate unit],\
                        against [limit_words $candidate]."
                    if {[dict exists $where_set $row]} {
                        append sentence " The specification sets this limit at\
                            [dict get $where_set $row] only, so the miss does not fail the target."
                    } elseif {[scratch::entry_value $candidate stretch] eq "true"} {
                        append sentence " This is a stretch row, so the miss does not fail the target."
                    } else {
                        set failed 1
                    }
                    lappend statements $sentence
                    dict lappend missed_at [list $figure $name] $row
                }
            }
        }
    }
}

# Results table
set header [list Figure Limit {*}$chosen_names]
set table_rows {}
foreach figure $figure_order {
    set bench [lindex [split $figure .] 0]
    set limit_list {}
    if {[dict exists $rows_of $figure]} {
        foreach row [dict get $rows_of $figure] {
            lappend limit_list [limit_words $row]
        }
    }
    set line [list "``$figure``" [expr {$limit_list eq "" ? "none" : [join $limit_list ", "]}]]
    foreach name $chosen_names {
        if {![dict exists $done "$bench $name"]} {
            lappend line "not run"
        } elseif {[dict exists $values $figure $name]} {
            set cell [dict get $values $figure $name]
            if {[dict exists $missed_at [list $figure $name]]} {
                append cell " (misses [join [dict get $missed_at [list $figure $name]] {, }])"
            }
            lappend line $cell
        } else {
            lappend line "failed"
        }
    }
    lappend table_rows $line
}

# Give a bench that printed nothing anywhere a line of its own
foreach bench $benches {
    if {[lsearch -glob $figure_order $bench.*] >= 0} {
        continue
    }
    set line [list "``$bench``" "every figure"]
    set ran 0
    foreach name $chosen_names {
        if {[dict exists $done "$bench $name"]} {
            lappend line failed
            set ran 1
        } else {
            lappend line "not run"
        }
    }
    if {$ran} {
        lappend table_rows $line
    }
}

# Corner table
set corner_rows {}
foreach corner $crossings {
    set name [scratch::entry_value $corner name]
    if {$name ni $chosen_names} {
        continue
    }
    regexp {vddl = ([0-9.]+)} [dict get $corner params] -> vddl
    lappend corner_rows [list $name [scratch::entry_value $corner process] \
        [scratch::entry_value $corner res] [dict get $corner vdd] $vddl [dict get $corner temp]]
}

# Run table
set run_rows {}
foreach bench $benches {
    foreach name $chosen_names {
        set job "$bench $name"
        if {[dict exists $done $job]} {
            set run [dict get $done $job]
            lappend run_rows [list $bench $name [dict get $run result status] \
                [format %.0f [dict get $run seconds]] "``[dict get $run out]``"]
        }
    }
}

# Write the page
set text {}
lappend text [scratch::title "Crossed corners"] ""
lappend text [scratch::paragraph "This page is generated by records/crossed_corners.tcl,\
    which ``make crossed`` runs, so a rerun rewrites it and any edit by hand is lost."] ""
lappend text [scratch::paragraph "The locked corners pull the process, the passives\
    and the supply the same way. The crossings below take the other combinations\
    that the specification's ranges allow (supply 1.71 to 1.89 V, junction -20 to\
    85 C, vddl at 1.14 V on the low supply and 1.26 V on the high one). The fast\
    process is run hot at the low supply, and the passives (res, cap and hbt) are\
    set against the transistors at both ends of the temperature range. slow_cold\
    is already a locked corner and is not repeated. These runs are made outside CI and judge\
    no locked row."] ""
lappend text [scratch::table {Crossing Process "res, cap, hbt" "vcc (V)" "vddl (V)" "Junction (C)"} \
    $corner_rows] ""
lappend text [scratch::heading "Running the crossings"] ""
lappend text [scratch::paragraph "You run every bench at every crossing with\
    ``make crossed``. It writes a scratch configuration, $configuration, from\
    signoff/gonlock.toml without its include line, the crossings, the kit keys of\
    the locked limits and a copy of each row that the benches print. The copies\
    lose their samples, their corner lists and their temperature sweeps, so each\
    bench runs once, at the crossing's own temperature. The script then runs\
    signoff sim for each bench at each crossing, each in its own folder under\
    $work/runs, at most three at a time and one ngspice thread a run. The benches\
    are divide, lockrange, trim, power, idle and stress. timestep is judged at\
    typical only and sensitivity costs a trim and a power search, so neither is\
    run here."] ""
lappend text [scratch::paragraph "You can name benches and crossings to run a part,\
    for example ``make crossed RUNS=\"divide fast_hot_low\"``, and the page then shows\
    only the runs that were made. The whole set is 30 runs of signoff sim, and\
    most of its time goes to the five trim runs. The target fails when a run\
    fails or a row that holds at every corner is missed."] ""
lappend text [scratch::heading "Results"] ""
lappend text [scratch::paragraph "Each figure is given as signoff printed it, in\
    the unit of its name. Limits come from the locked limits. A limit that the\
    specification sets at one corner only is shown here for comparison."] ""
lappend text [scratch::table $header $table_rows] ""
lappend text {*}[scratch::misses $statements]
lappend text [scratch::heading "Runs"] ""
set total 0.0
dict for {job run} $done {
    set total [expr {$total + [dict get $run seconds]}]
}
lappend text [scratch::paragraph [scratch::run_summary $done $total]] ""
lappend text [scratch::table {Bench Crossing Result "Wall time (s)" Folder} $run_rows] ""
if {[llength $chosen_benches] < [llength $benches] || [llength $chosen_names] < [llength $names]} {
    lappend text [scratch::paragraph "This was a part of the set, [join $chosen_benches {, }] at\
        [join $chosen_names {, }], so the other benches and crossings are missing from\
        the tables."] ""
}
scratch::write_text $page [join $text \n]
puts "wrote $page"
exit $failed
