# Model bench

source [file join [file dirname [file normalize [info script]]] lib sim.tcl]
source [file join [file dirname [file normalize [info script]]] lib model.tcl]
sim::init
set code $model::middle

# Measure the middle code's free-running frequency, or every code's for the parameter file
# model_agreement needs code 3 alone, so CI runs one free-running run a corner, and
# model/characterise.tcl sets GONLOCK_MODEL_CODES to all for the other seven, which
# are then characterised after the middle code's edge walks.
# A code whose tank cannot oscillate at this corner has no f0 and no window in the model.
set codes [list $code]
if {[info exists ::env(GONLOCK_MODEL_CODES)] && $::env(GONLOCK_MODEL_CODES) ne ""} {
    if {$::env(GONLOCK_MODEL_CODES) ne "all"} {
        error "GONLOCK_MODEL_CODES must be all or empty, not '$::env(GONLOCK_MODEL_CODES)'"
    }
    set codes {0 1 2 3 4 5 6 7}
}
foreach c $codes {
    set f0($c) [sim::free_running $c]
    if {$f0($c) > 0.0} {
        lock::figure f0_code${c}_ghz [expr {$f0($c) / 1e9}]
    } elseif {$c == $code} {
        error "the middle code does not oscillate"
    } else {
        puts "  code $c does not free-run at this corner"
    }
}

# Characterise the tank and the injection at the middle code
set parameters [model::characterise $code $f0($code)]
foreach name {q eta swing_v shift} {
    lock::figure $name [dict get $parameters $name]
}

# Find the model's edges in Icarus
set model [model::edges $parameters]
lock::figure model_lower_ghz [dict get $model lower]
lock::figure model_upper_ghz [dict get $model upper]
lock::figure width [model::width $model]

# Find the transistors' edges to 0.25 GHz, walking from the model's
set error 0.0
foreach side {lower upper} outward {-1 1} {
    set bracket [lock::seeded [list sim::locks $code] [dict get $model $side] $outward 0.25]
    set locked [dict get $bracket locked]
    set unlocked [dict get $bracket unlocked]
    set edge [expr {($locked + $unlocked) / 2.0}]
    puts [format "  %s edge between %.3f (locked) and %.3f GHz, model %.3f GHz" $side $locked $unlocked \
        [dict get $model $side]]
    lock::figure ${side}_ghz $edge
    set error [expr {max($error, abs($edge - [dict get $model $side]))}]
}
lock::figure edge_error_ghz $error

# Characterise every other code that free-runs, each with its own Q, Iinj/Iosc and swing
if {[llength $codes] > 1} {
    model::code_figures [array get f0] $parameters $model
}
puts [format "  %d runs, %.0f s of ngspice" $sim::runs $sim::seconds]
