# Code edges bench

source [file join [file dirname [file normalize [info script]]] lib sim.tcl]
source [file join [file dirname [file normalize [info script]]] lib model.tcl]
set middle $model::middle
set resolution 0.25

# Check the codes
if {$argc == 0} {
    error "no code given; name the bank codes to run, 0 to 7"
}
foreach word $argv {
    if {![string is integer -strict $word] || $word < 0 || $word > 7} {
        error "code '$word' is not a bank code from 0 to 7"
    }
}
set codes [lsort -integer -unique $argv]
if {[llength $codes] != $argc} {
    error "codes '$argv' name a code twice"
}

sim::init

# Print one failure line and its reason on a single line
# records/code_edges_table.tcl reads these lines back, so the form is fixed.
proc failed {code stage message} {
    set reason [string trim [regsub -all {\s+} $message " "]]
    puts "failed c$code $stage: $reason"
}

# Print a model's edges under a prefix, and return them
proc model_edges {prefix parameters name} {
    set edges [model::edges $parameters $name]
    lock::figure ${prefix}_lower_ghz [dict get $edges lower]
    lock::figure ${prefix}_upper_ghz [dict get $edges upper]
    return $edges
}

# Walk one transistor edge from the model's, to the resolution
proc walk {code side edge} {
    set outward [expr {$side eq "lower" ? -1 : 1}]
    set bracket [lock::seeded [list sim::locks $code] $edge $outward $::resolution]
    set locked [dict get $bracket locked]
    set unlocked [dict get $bracket unlocked]
    puts [format "  code %d %s edge between %.3f (locked) and %.3f GHz, model %.3f GHz, %d runs" \
        $code $side $locked $unlocked $edge [dict get $bracket calls]]
    lock::figure c${code}_${side}_locked_ghz $locked
    lock::figure c${code}_${side}_unlocked_ghz $unlocked
    lock::figure c${code}_${side}_ghz [expr {($locked + $unlocked) / 2.0}]
}

# Record one code
# Each stage catches its own failure, so that one failed code leaves the others
# running. A code whose own locked run fails still gets its transistor edges, walked
# from the model's edges with the middle code's parameters.
proc record {code} {
    global middle reference
    set failures 0
    puts "code $code"

    # Measure the free-running frequency
    if {$code == $middle} {
        set f0 [dict get $reference f0_ghz]
    } elseif {[catch {expr {[sim::free_running $code] / 1e9}} f0]} {
        failed $code f0 $f0
        return 1
    }
    if {$f0 == 0.0} {
        puts "code $code does not free-run at this corner"
        return 0
    }
    lock::figure c${code}_f0_ghz $f0

    # Characterise the code and find the model's edges with its own parameters
    set status 0
    set own $reference
    set model ""
    if {$code != $middle} {
        set status [catch {model::characterise $code [expr {$f0 * 1e9}]} own]
    }
    if {$status} {
        failed $code own $own
        incr failures
    } else {
        foreach name {q eta swing_v} {
            lock::figure c${code}_$name [dict get $own $name]
        }
        if {[catch {model_edges c${code}_model $own [model::run_name edges $code]} model]} {
            failed $code model $model
            set model ""
            incr failures
        }
    }

    # Find the model's edges with the middle code's parameters, for comparison
    set name [model::run_name edges $code]_middle
    if {[catch {model_edges c${code}_middle [dict replace $reference f0_ghz $f0] $name} compared]} {
        failed $code middle $compared
        set compared ""
        incr failures
    }

    # Walk the transistors' edges from the model's
    set seeds $model
    if {$seeds eq "" && $compared ne ""} {
        puts "  code $code walks from the model's edges with the middle code's parameters"
        set seeds $compared
    }
    foreach side {lower upper} {
        if {$seeds eq ""} {
            failed $code $side "no model edge to walk from"
        } elseif {[catch {walk $code $side [dict get $seeds $side]} message]} {
            failed $code $side $message
            incr failures
        }
    }
    return [expr {$failures > 0}]
}

# Characterise the middle code, whose parameters every code's comparison edges take
set failed_codes {}
set status [catch {
    set f0 [sim::free_running $middle]
    if {$f0 == 0.0} {
        error "the middle code does not oscillate"
    }
    set reference [model::characterise $middle $f0]
    lock::figure f0_ghz [dict get $reference f0_ghz]
    foreach name {q eta swing_v} {
        lock::figure $name [dict get $reference $name]
    }

    # Record each code in turn
    foreach code $codes {
        if {[catch {record $code} failure]} {
            failed $code code $failure
            set failure 1
        }
        if {$failure} {
            lappend failed_codes $code
        }
    }
} message]

puts [format "  %d runs, %.0f s of ngspice" $sim::runs $sim::seconds]
if {$status} {
    puts "failed middle: [string trim [regsub -all {\s+} $message " "]]"
    exit 1
}
if {[llength $failed_codes]} {
    puts "codes [join $failed_codes {, }] failed"
    exit 1
}
