# Production trim in the testbench

# Measure every code at 27 C and 1.8 V of this process, run the trim procedure
# and return a dict: status (accepted, rejected), overlap, margin, picks, probes.
# picks and probes are lists of {fin_ghz code}.
proc trim_part {} {
    set measurements [file join $sim::dir measurements.txt]
    set table [file join $sim::dir table.txt]
    set file [open $measurements w]
    for {set code 0} {$code < 8} {incr code} {
        set f0 [sim::free_running $code production 1]
        puts $file [format "%d %.4f" $code [expr {$f0 / 1e9}]]
        puts [format "  code %d runs free at %.3f GHz" $code [expr {$f0 / 1e9}]]
    }
    close $file

    # Run the trim procedure, which exits 3 for a rejected part
    set script [file join $sim::root trim gonlock_trim.py]
    set status [catch {exec python3 $script $measurements --out $table 2>@1} output options]
    foreach line [split [string trimright $output] \n] {
        puts "  trim procedure: [string map {" = " " "} $line]"
    }
    set code 0
    if {$status} {
        set code [lindex [dict get $options -errorcode] end]
        if {$code != 3} {
            error "trim procedure failed: $output"
        }
    }
    if {![regexp -line {^overlap_ghz = (\S+)} $output -> overlap] || ![string is double -strict $overlap]} {
        error "trim procedure printed no overlap"
    }
    if {![regexp -line {^edge_margin_ghz = (\S+)} $output -> margin] || ![string is double -strict $margin]} {
        error "trim procedure printed no edge margin"
    }
    set result [dict create status accepted overlap $overlap margin $margin picks {} probes {}]
    if {$code == 3} {
        dict set result status rejected
        return $result
    }

    # Read the picks and the probes either side of each handover
    set file [open $table r]
    foreach line [split [read $file] \n] {
        if {[regexp {^(pick|probe)\s+(\S+)\s+(\d)$} $line -> kind fin code]} {
            dict lappend result ${kind}s [list $fin $code]
        }
    }
    close $file
    if {[llength [dict get $result picks]] != 5} {
        error "trim table holds [llength [dict get $result picks]] picks, not 5"
    }
    return $result
}

# Code that the trim picked for one test input, GHz
proc trim_code {trim fin} {
    set code [lindex [lsearch -inline -exact -real -index 0 [dict get $trim picks] $fin] 1]
    if {$code eq ""} {
        error "the trim table holds no code for $fin GHz"
    }
    return $code
}

# Code that the trim picks for 61.5 GHz at each locked corner
# The stress bench wakes this code at eight points, where a trim at each would add eight
# free-running runs a point. The trim bench stops where its own pick differs.
set trim_picks_61p5 {typ 3 slow_cold 2 slow_hot 2 fast_hot 4}

# Trimmed code for 61.5 GHz at this corner, from the table or, at any other corner, from a trim
proc trimmed_61p5 {} {
    global trim_picks_61p5
    set corner $::env(SIGNOFF_CORNER)
    if {[dict exists $trim_picks_61p5 $corner]} {
        return [dict get $trim_picks_61p5 $corner]
    }
    puts "  $corner has no trimmed code in the table, so the part is trimmed here"
    set trim [trim_part]
    if {[dict get $trim status] ne "accepted"} {
        error "the trim procedure rejected this part, so 61.5 GHz has no trimmed code"
    }
    return [trim_code $trim 61.5]
}

# Stop when the trim's pick for 61.5 GHz differs from the table
proc check_trimmed_61p5 {trim} {
    global trim_picks_61p5
    set corner $::env(SIGNOFF_CORNER)
    set code [trim_code $trim 61.5]
    if {![dict exists $trim_picks_61p5 $corner]} {
        puts "  the trim picks code $code for 61.5 GHz, and $corner is not in the stress bench's table"
        return
    }
    if {[dict get $trim_picks_61p5 $corner] != $code} {
        error "the trim picks code $code for 61.5 GHz at $corner, but trim_picks_61p5 in\
            benches/lib/trim.tcl gives the stress bench code [dict get $trim_picks_61p5 $corner]"
    }
    puts "  the trim picks code $code for 61.5 GHz, as the stress bench's table gives"
}
