# Code edges record

source [file join [file dirname [file normalize [info script]]] scratch.tcl]
cd $scratch::root

set work build/code_edges
set page doc/code_edges.rst
set bench code_edges
set band_low 57.0
set band_high 66.0
set tolerance 0.5

# Take the job count, then any corners and codes
set limits [scratch::read_limits signoff/gonlock.limits.toml]
set corners [lmap corner [dict get $limits corners] {scratch::entry_value $corner name}]
set usage "usage: tclsh records/code_edges_table.tcl ?JOBS ?CORNER|CODE ...??, where JOBS is a whole\
    number of runs at a time (4 by default), CORNER one of $corners and CODE a bank code from 0 to 7"
set jobs 4
set words $argv
if {[llength $words]} {
    set words [lassign $words jobs]
    if {!([string is integer -strict $jobs] && $jobs >= 1)} {
        puts stderr $usage
        exit 2
    }
}
set chosen_corners {}
set chosen_codes {}
foreach word $words {
    if {$word in $corners} {
        lappend chosen_corners $word
    } elseif {[string is integer -strict $word] && $word >= 0 && $word <= 7} {
        lappend chosen_codes [expr {$word}]
    } else {
        puts stderr "unknown corner or code '$word'"
        puts stderr $usage
        exit 2
    }
}
set whole [expr {$chosen_corners eq "" && $chosen_codes eq ""}]

# Keep the corners in the order of the locked limits
set named $chosen_corners
set chosen_corners {}
foreach corner $corners {
    if {$named eq "" || $corner in $named} {
        lappend chosen_corners $corner
    }
}
set chosen_codes [lsort -integer -unique [expr {$chosen_codes eq "" ? {0 1 2 3 4 5 6 7} : $chosen_codes}]]
set scratch::width $jobs

# Refuse to run without the drawn core
if {![file exists build/gds/gonlock_core.gds]} {
    puts stderr "build/gds/gonlock_core.gds is missing; run make layout first"
    exit 1
}
if {[file mtime build/gds/gonlock_core.gds] < [file mtime layout/gonlock_core.py]} {
    puts "warning: build/gds/gonlock_core.gds is older than layout/gonlock_core.py"
}

# Run every code as a group of its own
# Each group characterises the middle code again, three runs, but a group of four
# codes comes to about 45 runs, which passes signoff's 30 minutes for a bench point
# on a busy machine.
set groups [lmap code $chosen_codes {list $code}]

# Take the model bench's cells, so the record simulates what the model bench does
set text [scratch::read_text signoff/gonlock.toml]
set cells ""
foreach section [lrange [split [string map {{[[bench]]} \x01} $text] \x01] 1 end] {
    if {[regexp -line {^name = "model"\s*$} $section] && [regexp -line {^cell = (\[.*\])\s*$} $section -> cells]} {
        break
    }
}
if {$cells eq ""} {
    error "signoff/gonlock.toml has no model bench with a cell list"
}

# Write a configuration for each group
# The bench goes in ahead of divide, the first bench of signoff/gonlock.toml, and
# no row is added, because signoff sim prints a command's figures without one.
set anchor "\[\[bench\]\]\nname = \"divide\"\n"
set corner_entries [lmap name $chosen_corners {scratch::locked_corner $limits $name}]
file mkdir $work
foreach group $groups {
    set label c[join $group ""]
    set configuration($label) $work/$label.toml
    set entry [join [list {[[bench]]} "name = \"$bench\"" \
        "command = \"tclsh benches/code_edges.tcl $group\"" "cell = $cells" "" ""] \n]
    scratch::write_configuration $configuration($label) $limits $corner_entries {} [list $anchor $entry$anchor]
}

# Revision, with the files that differ from it
proc revision {} {
    if {[catch {exec git rev-parse --short HEAD} commit]} {
        return "a tree outside git"
    }
    set changed [lmap line [split [exec git status --porcelain -- spice benches model layout trim signoff records] \n] {
        string range $line 3 end
    }]
    if {![llength $changed]} {
        return "commit $commit"
    }
    return "commit $commit with uncommitted changes in [join $changed {, }]"
}

# Queue every group at every corner
set points {}
foreach corner $chosen_corners {
    foreach group $groups {
        set label c[join $group ""]
        set name ${corner}_$label
        lappend points [list $name $corner $group]
        scratch::add $name $configuration($label) $bench $corner $work/$name {--samples 0}
    }
}

# Take the revision before the runs, because the tree can change while they run
set made_on [revision]
set done [scratch::run_queue]

# Line of a log that says why a run stopped
# A Tcl error puts its message above the "while executing" trace, and anything
# else is taken from the last two lines.
proc tail_of {lines} {
    set kept [lsearch -all -inline -regexp $lines {\S}]
    set trace [lsearch -regexp $kept {^\s+while executing}]
    if {$trace > 0} {
        return [string trim [lindex $kept $trace-1]]
    }
    return [string trim [join [lrange $kept end-1 end] " / "]]
}

# Read each point's log
# A code ends up with figures for every stage, a failure for the stages that
# have none, or the note that it does not free-run. Anything else is a failure
# of the point, so that no code drops off the page.
set record [dict create]
set middles [dict create]
set run_rows {}
set problems {}
set total_runs 0
set total_seconds 0.0
foreach point $points {
    lassign $point name corner group
    set job [dict get $done $name]
    set exit [dict get $job exit]
    set log [dict get $job out]/spec/$bench/$corner/command.log
    set lines {}
    if {[file readable $log]} {
        set lines [split [scratch::read_text $log] \n]
    }
    set point_reason ""
    if {![llength $lines]} {
        set point_reason "no log at $log (signoff sim exited with $exit: [tail_of [dict get $job output]])"
    }

    # Sort the lines by code
    set figures [dict create]
    set failures [dict create]
    set still {}
    set runs ""
    set seconds ""
    foreach line $lines {
        if {[regexp {^c(\d)_(\w+) = (\S+)$} $line -> code key value] && [string is double -strict $value]} {
            dict set figures $code $key $value
        } elseif {[regexp {^(q|eta|swing_v|f0_ghz) = (\S+)$} $line -> key value] && [string is double -strict $value]} {
            dict set figures middle $key $value
        } elseif {[regexp {^failed c(\d) (\w+): (.*)$} $line -> code stage reason]} {
            dict set failures $code $stage $reason
        } elseif {[regexp {^failed middle: (.*)$} $line -> reason]} {
            set point_reason "the middle code failed: $reason"
        } elseif {[regexp {^code (\d) does not free-run at this corner$} $line -> code]} {
            lappend still $code
        } elseif {[regexp {^\s*(\d+) runs, (\d+) s of ngspice$} $line -> runs seconds]} {
            incr total_runs $runs
            set total_seconds [expr {$total_seconds + $seconds}]
        }
    }

    # Prefer what signoff sim said about a failed run to the bench's last lines
    if {$point_reason eq "" && $exit ne "0" && ![dict size $failures]} {
        set said [lsearch -all -inline -not -glob [dict get $job result errors] "signoff sim *"]
        if {![llength $said]} {
            set said [list [tail_of $lines]]
        }
        set point_reason "signoff sim exited with $exit: [join $said {; }]"
    }
    if {$point_reason eq "" && [dict exists $figures middle] && [dict size [dict get $figures middle]] == 4
            && ![dict exists $middles $corner]} {
        dict set middles $corner [list [dict get $figures middle] $name]
    }

    # Give each code of the group its entry
    set failed_codes 0
    foreach code $group {
        set entry [dict create run $name]
        set stages [expr {[dict exists $failures $code] ? [dict get $failures $code] : {}}]
        set values [expr {[dict exists $figures $code] ? [dict get $figures $code] : {}}]
        dict set entry values $values
        if {$point_reason ne ""} {
            dict set stages point $point_reason
            dict set entry state failed
        } elseif {$code in $still} {
            dict set entry state still
        } elseif {![dict exists $values f0_ghz]} {
            if {![dict exists $stages f0] && ![dict exists $stages code]} {
                dict set stages point "the log holds no f0 for code $code"
            }
            dict set entry state failed
        } else {
            dict set entry state measured
            # A failed characterisation leaves the model's edges out as well
            foreach {stage keys} {own {q eta swing_v} model {model_lower_ghz model_upper_ghz}
                    middle {middle_lower_ghz middle_upper_ghz} lower {lower_ghz lower_locked_ghz lower_unlocked_ghz}
                    upper {upper_ghz upper_locked_ghz upper_unlocked_ghz}} {
                set missing {}
                foreach key $keys {
                    if {![dict exists $values $key]} {
                        lappend missing $key
                    }
                }
                if {[llength $missing] && ![dict exists $stages $stage] && !($stage eq "model" && [dict exists $stages own])} {
                    dict set stages $stage "the log holds no [join $missing {, }]"
                }
            }
        }
        dict set entry failures $stages
        if {[dict size $stages]} {
            incr failed_codes
            dict for {stage reason} $stages {
                lappend problems [list $corner $code $stage $reason $name]
            }
        }
        dict set record $corner $code $entry
    }

    set result [expr {$exit eq "0" && $failed_codes == 0 && $point_reason eq "" ? "finished" : "failed"}]
    lappend run_rows [list $name $corner [join $group ", "] $result [expr {$runs eq "" ? "unknown" : $runs}] \
        [expr {$seconds eq "" ? "unknown" : $seconds}] [format %.0f [dict get $job seconds]] "``[dict get $job out]``"]
}

# Format an edge, an error and a pair of edges
proc ghz {value} {
    return [format %.3f $value]
}

proc signed {value} {
    set text [format %+.3f $value]
    if {$text in {+0.000 -0.000}} {
        return 0.000
    }
    return $text
}

proc pair {values prefix} {
    if {![dict exists $values ${prefix}lower_ghz] || ![dict exists $values ${prefix}upper_ghz]} {
        return failed
    }
    return "[ghz [dict get $values ${prefix}lower_ghz]] to [ghz [dict get $values ${prefix}upper_ghz]]"
}

# Error of a model's edge against the transistors', or failed
proc error_of {values prefix side} {
    if {![dict exists $values ${prefix}${side}_ghz] || ![dict exists $values ${side}_ghz]} {
        return ""
    }
    return [expr {[dict get $values ${prefix}${side}_ghz] - [dict get $values ${side}_ghz]}]
}

# An edge is flagged when either estimate lies in the band and they differ by more than the tolerance
proc flagged {values side} {
    global band_low band_high tolerance
    set error [error_of $values model_ $side]
    if {$error eq "" || abs($error) <= $tolerance} {
        return 0
    }
    foreach key [list model_${side}_ghz ${side}_ghz] {
        set edge [dict get $values $key]
        if {$edge >= $band_low && $edge <= $band_high} {
            return 1
        }
    }
    return 0
}

# Edge and parameter tables
set edge_rows {}
set parameter_rows {}
set walked 0
set flags 0
set closer 0
set compared 0
set largest 0.0
set largest_place ""
foreach corner $chosen_corners {

    # Show code 3's parameters when code 3 is not recorded
    if {3 ni $chosen_codes && [dict exists $middles $corner]} {
        lassign [dict get $middles $corner] values run
        set row [list $corner "3 (model)" [ghz [dict get $values f0_ghz]]]
        foreach key {q eta swing_v} {
            lappend row [format %.3f [dict get $values $key]]
        }
        lappend parameter_rows [concat $row [list "" "" "" $run]]
    }

    foreach code $chosen_codes {
        set entry [dict get $record $corner $code]
        set values [dict get $entry values]
        set run [dict get $entry run]
        switch -- [dict get $entry state] {
            still {
                lappend edge_rows [list $corner $code "does not free-run" "" "" "" "" "" "" "" $run]
                lappend parameter_rows [list $corner $code "does not free-run" "" "" "" "" "" "" $run]
                continue
            }
            failed {
                lappend edge_rows [list $corner $code failed failed "" "" failed "" "" "" $run]
                lappend parameter_rows [list $corner $code failed "" "" "" "" "" "" $run]
                continue
            }
        }
        set cells [list $corner $code [pair $values model_] [pair $values ""]]
        set marks {}
        set compared_here 0
        foreach side {lower upper} {
            set error [error_of $values model_ $side]
            if {$error eq ""} {
                lappend cells ""
            } else {
                lappend cells [signed $error]
                incr walked
                set compared_here 1
                if {abs($error) > $largest} {
                    set largest [expr {abs($error)}]
                    set largest_place "the $side edge of code $code at $corner"
                }
            }
            if {[flagged $values $side]} {
                lappend marks $side
                incr flags
            }
        }
        lappend cells [pair $values middle_]
        foreach side {lower upper} {
            set model [error_of $values model_ $side]
            set other [error_of $values middle_ $side]
            if {$other eq ""} {
                lappend cells ""
            } else {
                lappend cells [signed $other]
            }
            if {$model ne "" && $other ne ""} {
                incr compared
                if {abs($model) < abs($other)} {
                    incr closer
                }
            }
        }
        if {[llength $marks]} {
            lappend cells [join $marks " and "] $run
        } elseif {$compared_here} {
            lappend cells no $run
        } else {
            lappend cells "" $run
        }
        lappend edge_rows $cells

        # Widths from the edges, against their middles
        set row [list $corner $code [ghz [dict get $values f0_ghz]]]
        foreach key {q eta swing_v} {
            if {[dict exists $values $key]} {
                lappend row [format %.3f [dict get $values $key]]
            } else {
                lappend row failed
            }
        }
        foreach prefix {model_ "" middle_} {
            if {[dict exists $values ${prefix}lower_ghz] && [dict exists $values ${prefix}upper_ghz]} {
                set lower [dict get $values ${prefix}lower_ghz]
                set upper [dict get $values ${prefix}upper_ghz]
                lappend row [format %.4f [expr {2.0 * ($upper - $lower) / ($upper + $lower)}]]
            } else {
                lappend row failed
            }
        }
        lappend row $run
        lappend parameter_rows $row
    }
}

# Failure statements
set statements {}
foreach problem $problems {
    lassign $problem corner code stage reason name
    set what [dict get {f0 "the free-running run" own "the code's own characterisation" model "the model's edge finder"
        middle "the edge finder with code 3's parameters" lower "the lower edge walk" upper "the upper edge walk"
        code "the code" point "the run"} $stage]
    set place [expr {$code eq "" ? "at $corner" : "for code $code at $corner"}]
    lappend statements "In $name, $what failed $place: ``[string map {` '} $reason]``"
}

# Write the page
set text {}
lappend text [scratch::title "Lock edges of every code"] ""
lappend text [scratch::paragraph "This page is generated by records/code_edges_table.tcl,\
    which ``make code-edges`` runs, so a rerun rewrites it and any edit by hand is lost."] ""
lappend text [scratch::paragraph "The timed model (model/gonlock.sv) gives each bank\
    code its own relative lock width w = k (2/pi) (Iinj/Iosc)/Q, with k = 0.23 +\
    0.73 A/1 V, from the code's own Q, Iinj/Iosc and tank swing A. The trim places\
    each code's window with that code's width, so an edge that the transistors move\
    away from the model's shifts the trim's margins at 57 and 66 GHz. This page\
    compares the model's edges of every code with the transistors' at every locked\
    corner. For comparison it also gives the edges that the middle code 3's Q,\
    Iinj/Iosc and swing would give each code with its own f0."] ""

lappend text [scratch::heading "Running the record"] ""
lappend text [scratch::paragraph "You run the whole record with ``make code-edges``,\
    outside CI. It draws the core first, because every run simulates the extracted\
    core. The script writes a scratch configuration under $work for each group of\
    codes, with the code_edges bench (benches/code_edges.tcl) ahead of the other\
    benches of signoff/gonlock.toml and no rows, and runs signoff sim once for each\
    corner and group in its own folder, at most JOBS at a time (4 by default) and one\
    ngspice thread a run. Each code is a group of its own, which characterises code 3\
    again, so that no bench point comes near signoff's 30 minutes."] ""
lappend text [scratch::paragraph "At each corner and for each code the bench runs the\
    code free-running and characterises it with model::characterise (an ac run of the\
    tank with the pair's bases at ac ground and a locked run at twice f0). It finds\
    the model's edges in Icarus (model/gonlock_edges.sv) from those parameters, and\
    walks the transistors' edges from them in steps of 0.25 GHz with lock::seeded, as\
    the model bench does for code 3. It also finds the model's edges from code 3's Q,\
    Iinj/Iosc and swing with the code's own f0. A code whose characterisation fails\
    is walked from those edges instead. A code that does not free-run at a corner\
    has no window."] ""
lappend text [scratch::paragraph "You can name corners and codes to run a part, for\
    example ``make code-edges JOBS=2 RUNS=\"typ 0 6\"``. The target fails when any\
    run or stage fails, and the page then lists each failure with its reason."] ""

lappend text [scratch::heading "Edges"] ""
lappend text [scratch::paragraph "Edges are input frequencies in GHz. A transistor\
    edge is the middle of the last 0.25 GHz step of its walk, so it is known to\
    0.125 GHz. Errors are the model's edge minus the transistors'. An edge is\
    marked off in band when the model's or the transistors' edge lies between\
    [format %g $band_low] and [format %g $band_high] GHz and the two differ by more\
    than [format %g $tolerance] GHz, the trim's margin."] ""
set summary [format "Of %d %s walked, %d %s off in band." $walked [expr {$walked == 1 ? "edge" : "edges"}] \
    $flags [expr {$flags == 1 ? "is" : "are"}]]
if {$walked} {
    append summary [format " The largest error is %.3f GHz, at %s." $largest $largest_place]
}
if {$compared} {
    append summary " The model's edges lie closer to the transistors' than those from code 3's\
        parameters at $closer of $compared edges."
}
lappend text [scratch::paragraph $summary] ""
lappend text [scratch::table {Corner Code "Model (GHz)" "Transistors (GHz)" "Lower error (GHz)" \
    "Upper error (GHz)" "Code 3's parameters (GHz)" "Code 3's lower error (GHz)" \
    "Code 3's upper error (GHz)" "Off in band" Run} $edge_rows] ""

lappend text [scratch::heading "Parameters"] ""
lappend text [scratch::paragraph "Each code's parameters come from its own ac and\
    locked runs. The widths are taken from the edges as 2 (upper - lower) / (upper +\
    lower), under Model with the code's own parameters and under Code 3 with code 3's.\
    Code 3's row holds the parameters behind every comparison edge at its corner, and\
    is listed as 3 (model) when code 3 itself was not recorded."] ""
lappend text [scratch::table {Corner Code "f0 (GHz)" Q Iinj/Iosc "Swing (V)" "Model width" \
    "Transistor width" "Code 3 width" Run} $parameter_rows] ""

lappend text [scratch::heading "Failures"] ""
if {![llength $statements]} {
    lappend text [scratch::paragraph "Every run and every stage of every code finished."] ""
}
foreach statement $statements {
    lappend text [string map {"\n" "\n  "} [scratch::paragraph "- $statement"]] ""
}

lappend text [scratch::heading "Runs"] ""
set points_text [expr {[llength $points] == 1 ? "The signoff sim run below was" : "The [llength $points] signoff sim runs below were"}]
lappend text [scratch::paragraph [format "%s made on the extracted core with the bias,\
    buffer, quadrature stage and coil as schematics, from %s. Each figure above names\
    its run. They made %d ngspice runs and took %.1f minutes of ngspice time and %.1f\
    minutes of wall time, at most %d at a time." $points_text $made_on $total_runs \
    [expr {$total_seconds / 60}] [expr {$scratch::wall / 60}] $jobs]] ""
lappend text [scratch::table {Run Corner Codes Result "ngspice runs" "ngspice time (s)" "Wall time (s)" Folder} \
    $run_rows] ""
if {!$whole} {
    lappend text [scratch::paragraph "This was a part of the record, codes [join $chosen_codes {, }]\
        at [join $chosen_corners {, }], so the other codes and corners are missing from the tables."] ""
}
scratch::write_text $page [join $text \n]
puts "wrote $page"
puts [format "%d ngspice runs, %.1f CPU minutes of ngspice, %.1f minutes of wall time" \
    $total_runs [expr {$total_seconds / 60}] [expr {$scratch::wall / 60}]]
exit [expr {[llength $problems] > 0}]
