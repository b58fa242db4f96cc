# Test runner

set here [file dirname [file normalize [info script]]]
set files [lsort [glob -nocomplain -directory $here *.test]]
set passed 0
set failed 0

if {![llength $files]} {
    puts "no .test files in $here"
    incr failed
}

foreach file $files {
    set name [file tail $file]
    puts "== $name"
    flush stdout

    # Run each file in its own tclsh so that a crash cannot hide the rest
    set pipe [open |[list [info nameofexecutable] $file 2>@1] r]
    set summary {}
    while {[gets $pipe line] >= 0} {
        puts $line
        flush stdout
        if {[regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} \
                $line -> total pass skip fail]} {
            set summary [list $total $pass $skip $fail]
        }
    }
    set crashed [catch {close $pipe} message]

    # Count a file without a summary, or one that exits non-zero, as one failure
    if {$crashed || ![llength $summary]} {
        puts "!! $name did not run to the end: $message"
        incr failed
        continue
    }

    # Count skipped tests as failed, because a test that did not run proves nothing
    lassign $summary total pass skip fail
    if {$total == 0} {
        puts "!! $name holds no test"
        incr failed
    }
    incr passed $pass
    incr failed [expr {$fail + $skip}]
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
