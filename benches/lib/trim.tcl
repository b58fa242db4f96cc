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
