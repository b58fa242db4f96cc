# Scratch sign-off runs

namespace eval scratch {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable signoff signoff
    variable width 3
    variable running 0
    variable queue {}
    variable done [dict create]
    variable wall 0.0
    # Plain decimal numbers only, never nan, inf or hex
    variable number_pattern {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    if {[info exists ::env(SIGNOFF)] && $::env(SIGNOFF) ne ""} {
        set signoff $::env(SIGNOFF)
    }
}

proc scratch::read_text {path} {
    set file [open $path r]
    set text [read $file]
    close $file
    return $text
}

proc scratch::write_text {path text} {
    file mkdir [file dirname $path]
    set file [open $path w]
    puts -nonewline $file $text
    close $file
}

# Split the locked limits into top keys, tables and [[corner]] and [[spec]] entries
# Returns a dict: top (lines), models (lines), corners and specs (lists of entries,
# each a list of key and raw value).
proc scratch::read_limits {path} {
    set result [dict create top {} models {} corners {} specs {}]
    set section top
    set entry {}
    set number 0
    foreach line [split [read_text $path] \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[regexp {^\[\[(\w+)\]\]$} $line -> name] || [regexp {^\[(\w+)\]$} $line -> name]} {
            if {$section in {corner spec}} {
                dict lappend result ${section}s $entry
            }
            set section $name
            set entry {}
            continue
        }
        if {![regexp {^(\w+)\s*=\s*(.+)$} $line -> key value]} {
            error "$path line $number is not a key and a value: '$line'"
        }
        switch -- $section {
            top - models { dict lappend result $section $line }
            corner - spec { lappend entry $key $value }
            default { error "$path line $number is in an unknown table \[$section\]" }
        }
    }
    if {$section in {corner spec}} {
        dict lappend result ${section}s $entry
    }
    foreach key {corners specs} {
        if {[llength [dict get $result $key]] == 0} {
            error "$path holds no $key"
        }
    }
    return $result
}

# Value of a quoted string or a number in a raw TOML value
proc scratch::plain {value} {
    if {[regexp {^"(.*)"$} $value -> inner]} {
        return $inner
    }
    return $value
}

proc scratch::entry_value {entry key {default ""}} {
    if {[dict exists $entry $key]} {
        return [plain [dict get $entry $key]]
    }
    return $default
}

# Locked corner by name, as a raw entry
proc scratch::locked_corner {limits name} {
    foreach corner [dict get $limits corners] {
        if {[entry_value $corner name] eq $name} {
            return $corner
        }
    }
    error "the locked limits hold no corner $name"
}

# Rows whose figure comes from one of the benches, without the keys given
# A row that repeats an earlier one once those keys are gone (the mismatch copy of
# lock_range) is left out.
proc scratch::rows_for {limits benches drop} {
    set rows {}
    set seen {}
    foreach spec [dict get $limits specs] {
        set figure [entry_value $spec figure]
        if {[lindex [split $figure .] 0] ni $benches} {
            continue
        }
        set row {}
        foreach {key value} $spec {
            if {$key ni $drop} {
                lappend row $key $value
            }
        }
        set signature [list $figure [entry_value $row min] [entry_value $row max] \
            [entry_value $row stretch] [entry_value $row at]]
        if {$signature in $seen} {
            continue
        }
        lappend seen $signature
        lappend rows $row
    }
    return $rows
}

# Write a scratch configuration
# base is signoff/gonlock.toml without its include line, corners and rows are raw
# entries, and swaps maps text of the base to its replacement, each met once.
proc scratch::write_configuration {path limits corners rows swaps} {
    variable root
    set base [read_text [file join $root signoff gonlock.toml]]
    set count [regsub -all -line {^include\s*=.*\n} $base "" base]
    if {$count != 1} {
        error "signoff/gonlock.toml has $count include lines, not one"
    }
    foreach {old new} $swaps {
        set count [expr {([string length $base] - [string length [string map [list $old ""] $base]]) / [string length $old]}]
        if {$count != 1} {
            error "signoff/gonlock.toml holds '$old' $count times, not once"
        }
        set base [string map [list $old $new] $base]
    }

    set lines [list "# Scratch configuration, written by [file tail [info script]]" ""]
    lappend lines {*}[dict get $limits top] "" {[models]} {*}[dict get $limits models] ""
    foreach corner $corners {
        lappend lines {[[corner]]}
        foreach {key value} $corner {
            lappend lines "$key = $value"
        }
        lappend lines ""
    }
    foreach row $rows {
        lappend lines {[[spec]]}
        foreach {key value} $row {
            lappend lines "$key = $value"
        }
        lappend lines ""
    }
    write_text $path "[join $lines \n]\n$base"

    # Refuse a configuration that signoff cannot read
    variable signoff
    if {[catch {exec {*}$signoff validate $path 2>@1} message]} {
        error "signoff cannot read $path: $message"
    }
    puts "wrote $path"
}

# Queue one signoff sim
# name labels the job, options are extra sim options such as --at. A bench that may
# print no figures at all, such as a lock power share in which no frequency locks, is
# queued with silent set, so that a clean exit without figures reads as met and its
# driver judges the log.
proc scratch::add {name configuration bench corner out {options {}} {silent 0}} {
    variable queue
    variable signoff
    set command [list {*}$signoff sim $configuration $bench --corner $corner --out $out {*}$options]
    lappend queue [dict create name $name bench $bench corner $corner out $out command $command \
        silent $silent]
}

# Run the queue, at most width jobs at a time
proc scratch::run_queue {} {
    variable queue
    variable running
    variable width
    variable done
    set total [llength $queue]
    set start [clock milliseconds]
    while {[llength $queue] > 0 || $running > 0} {
        while {$running < $width && [llength $queue] > 0} {
            set queue [lassign $queue job]
            start $job
        }
        vwait scratch::running
    }
    variable wall [expr {([clock milliseconds] - $start) / 1000.0}]
    puts [format "%d runs in %.1f min" $total [expr {$wall / 60}]]
    return $done
}

proc scratch::start {job} {
    variable running
    variable done
    set name [dict get $job name]
    file mkdir [file dirname [dict get $job out]]
    set log [open [dict get $job out].log w]
    set pipe [open "|[dict get $job command] 2>@1" r]
    fconfigure $pipe -blocking 0 -buffering line
    dict set job started [clock milliseconds]
    dict set job output {}
    dict set done $name $job
    incr running
    puts "start $name: [join [dict get $job command]]"
    fileevent $pipe readable [list scratch::collect $name $pipe $log]
}

proc scratch::collect {name pipe log} {
    variable running
    variable done
    while {[gets $pipe line] >= 0} {
        puts $log $line
        puts "  $name | $line"
        dict set done $name output [linsert [dict get $done $name output] end $line]
    }
    if {![eof $pipe]} {
        return
    }

    # Take the exit code of signoff sim
    fconfigure $pipe -blocking 1
    set exit 0
    if {[catch {close $pipe} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            set exit [lindex $code 2]
        } else {
            set exit "error: $message"
        }
    }
    close $log
    set seconds [expr {([clock milliseconds] - [dict get $done $name started]) / 1000.0}]
    dict set done $name seconds $seconds
    dict set done $name exit $exit
    dict set done $name result [judge [dict get $done $name]]
    puts [format "done %s: %s in %.0f s" $name [dict get $done $name result status] $seconds]
    incr running -1
}

# Read what signoff sim printed
# Returns a dict: status (met, missed, failed), figures (a dict by place), rows (a
# dict by row name of {verdict line}) and errors (a list).
proc scratch::judge {job} {
    set bench [dict get $job bench]
    set figures [dict create]
    set rows [dict create]
    set errors {}
    variable number_pattern
    foreach line [dict get $job output] {
        if {[regexp {^row (\w+)[^:]*?(met|missed|not measured)\M} $line -> row verdict]} {
            dict set rows $row [list $verdict $line]
        } elseif {[regexp "^[string map {. \\.} $bench] (\[^:\]+): (.*)\$" $line -> place rest]} {
            # Take a line that signoff shortened from the bench's own log
            set more 0
            regexp {^(.*) and (\d+) more$} $rest -> rest more
            set pairs [split $rest ,]
            set values [dict create]
            foreach pair $pairs {
                if {![regexp {^\s*(\w+)=(\S+)\s*$} $pair -> figure value]} {
                    set values {}
                    break
                }
                if {![regexp $number_pattern $value]} {
                    lappend errors "$place: figure $figure is '$value', not a number"
                }
                dict set values $figure $value
            }
            if {[dict size $values] == 0} {
                lappend errors "$place: $rest"
            } elseif {$more > 0} {
                if {[catch {logged_figures [dict get $job out] $bench $place [dict keys $values] $more} logged]} {
                    lappend errors "$place: $logged"
                } else {
                    dict set figures $place $logged
                }
            } else {
                dict set figures $place $values
            }
        }
    }

    # Refuse silence and an unexplained exit code
    set silent [expr {[dict exists $job silent] && [dict get $job silent]}]
    if {[dict size $figures] == 0 && [llength $errors] == 0 && !($silent && [dict get $job exit] eq "0")} {
        set last [lindex [lsearch -all -inline -not -exact [dict get $job output] ""] end]
        lappend errors "signoff sim printed no figures (exit [dict get $job exit]): $last"
    }
    set missed 0
    set unmeasured {}
    dict for {row entry} $rows {
        switch -- [lindex $entry 0] {
            missed { set missed 1 }
            "not measured" { lappend unmeasured [lindex $entry 1] }
        }
    }
    if {[llength $errors] == 0} {
        set errors $unmeasured
    }
    set exit [dict get $job exit]
    if {$exit ne "0" && !$missed && [llength $errors] == 0} {
        lappend errors "signoff sim exited with $exit and named no miss"
    }
    set status [expr {[llength $errors] ? "failed" : ($missed ? "missed" : "met")}]
    return [dict create status $status figures $figures rows $rows errors [lsort -unique $errors]]
}

# Every figure that a bench printed at one place, from its command.log
# signoff names the place "fast_hot temp=-20" and its folder fast_hot_temp_-20. The
# log must hold the figures that signoff showed and as many more as it counted.
proc scratch::logged_figures {out bench place shown more} {
    variable number_pattern
    set folder [regsub -all {[ =]} $place _]
    set path [file join $out spec $bench $folder command.log]
    if {![file readable $path]} {
        error "signoff shortened its figure line, and there is no log $path to read them from"
    }
    set figures [dict create]
    foreach line [split [read_text $path] \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> figure value]} {
            if {[dict exists $figures $figure]} {
                error "$path prints $figure twice"
            }
            if {![regexp $number_pattern $value]} {
                error "$path prints $figure as '$value', not a number"
            }
            dict set figures $figure $value
        }
    }
    foreach figure $shown {
        if {![dict exists $figures $figure]} {
            error "$path does not print $figure, which signoff showed"
        }
    }
    set expected [expr {[llength $shown] + $more}]
    if {[dict size $figures] != $expected} {
        error "$path prints [dict size $figures] figures, against the $expected that signoff counted"
    }
    return $figures
}

# Limit of a row in words
proc scratch::limit_text {row} {
    set unit [entry_value $row unit]
    set parts {}
    if {[entry_value $row min] ne ""} {
        lappend parts "at least [entry_value $row min] $unit"
    }
    if {[entry_value $row max] ne ""} {
        lappend parts "at most [entry_value $row max] $unit"
    }
    set text [join $parts " and "]
    if {[entry_value $row stretch] eq "true"} {
        append text " (stretch)"
    }
    return $text
}

# Commit and changed files that a run was made on
proc scratch::revision {} {
    variable root
    if {[catch {exec git -C $root rev-parse --short HEAD} commit]} {
        return "a tree outside git"
    }
    set changed [exec git -C $root diff --name-only HEAD -- spice benches trim signoff]
    if {$changed eq ""} {
        return "commit $commit"
    }
    return "commit $commit with uncommitted changes in [join [split $changed \n] {, }]"
}

# Sentence on the runs made and their time
proc scratch::run_summary {done total} {
    variable wall
    variable width
    set count [dict size $done]
    set what [expr {$count == 1 ? "This run was" : "These $count runs were"}]
    set jobs [expr {$width == 1 ? "one at a time" : "at most $width at a time"}]
    return [format "%s made on the extracted core with the bias, buffer, quadrature stage\
        and coil as schematics, at %s, and took %.1f minutes of run time in all and %.1f\
        minutes of wall time, %s." $what [revision] [expr {$total / 60}] \
        [expr {$wall / 60}] $jobs]
}

# reStructuredText list-table
proc scratch::table {header rows {widths {}}} {
    set lines [list ".. list-table::" "   :header-rows: 1"]
    if {$widths ne ""} {
        lappend lines "   :widths: $widths"
    }
    lappend lines ""
    foreach row [linsert $rows 0 $header] {
        set first 1
        foreach cell $row {
            if {$cell eq ""} {
                set cell " "
            }
            lappend lines "   [expr {$first ? "*" : " "}] - $cell"
            set first 0
        }
    }
    return [join $lines \n]
}

proc scratch::title {text} {
    return "$text\n[string repeat = [string length $text]]"
}

proc scratch::heading {text} {
    return "$text\n[string repeat - [string length $text]]"
}

# Wrap a paragraph at 76 columns
proc scratch::paragraph {text} {
    set lines {}
    set line ""
    foreach word [regexp -all -inline {\S+} $text] {
        if {$line ne "" && [string length "$line $word"] > 76} {
            lappend lines $line
            set line $word
        } else {
            set line [expr {$line eq "" ? $word : "$line $word"}]
        }
    }
    lappend lines $line
    return [join $lines \n]
}

# List every miss and failure, or say that there was none
proc scratch::misses {statements} {
    set text [list [heading "Misses and failures"] ""]
    if {$statements eq ""} {
        lappend text [paragraph "Every run finished and met every limit."] ""
    }
    foreach statement $statements {
        lappend text [string map {"\n" "\n  "} [paragraph "- $statement"]] ""
    }
    return $text
}
