# Device stress bench

source [file join [file dirname [file normalize [info script]]] lib sim.tcl]
sim::init

# Terminals of every sg13_lv device, as {device {d g s b}}
set devices {}
foreach bit {0 1 2} {
    lassign [lmap net {platep gate platen} {sim::inner xbank.xb$bit.$net}] platep gate platen
    lappend devices [list bit$bit.switch [list $platep $gate $platen 0]]
    lappend devices [list bit$bit.pullp [list $platep $gate xdut.vlow 0]]
    lappend devices [list bit$bit.pulln [list $platen $gate xdut.vlow 0]]
}
foreach side {p n} {
    lappend devices [list varactor$side [list vfine [sim::inner xvar.g$side] vfine vfine]]
}

# Measure every terminal pair
set nodes {}
set measures {}
set pairs {}
foreach device $devices {
    lassign $device name terminals
    foreach a $terminals {
        foreach b $terminals {
            if {$a ne $b && [lsearch -exact $pairs [list $b $a]] < 0 && [lsearch -exact $pairs [list $a $b]] < 0} {
                lappend pairs [list $a $b]
            }
        }
        if {$a ne "0"} {
            lappend nodes "v($a)"
        }
    }
}
set index 0
foreach pair $pairs {
    lassign $pair a b
    set va [expr {$a eq "0" ? "0" : "v($a)"}]
    set vb [expr {$b eq "0" ? "0" : "v($b)"}]
    lappend measures "let stress$index = abs($va - $vb)" "meas tran pair$index max stress$index"
    incr index
}

# Measure the forward collector-base voltage of the pair (Q1, Q2) and the injector (Q3)
set junctions [list \
    q1vbc [sim::inner xpair.bp] xdut.corep \
    q2vbc [sim::inner xpair.bn] xdut.coren \
    q3vbc [sim::inner xinj.b3] [sim::inner p]]
foreach {measure base collector} $junctions {
    lappend nodes v($base) v($collector)
    lappend measures "let wave_$measure = v($base) - v($collector)" "meas tran $measure max wave_$measure"
}
set save [join [lsort -unique $nodes] " "]
set measure [join $measures \n]

# Cycle each bank extreme through a disable and enable, at both ends of vfine
# Each run is locked before the disable and again after the enable, and each gave
# more stress than a plain locked run of the same code, so those runs were dropped.
set worst 0.0
set worst_pair -Inf
set worst_q3 -Inf
set runs {
    cycle_code7 {code 7 vfine 0 fin 61.5e9 enable {cycle 1.2e-9 2.4e-9} stop 4.8e-9}
    cycle_code0 {code 0 vfine 1.2 fin 61.5e9 enable {cycle 1.2e-9 2.4e-9} stop 4.8e-9}
}
foreach {name options} $runs {
    lassign [sim::divider $name {*}$options from 0 save $save measure $measure] wave text
    set peak 0.0
    for {set i 0} {$i < $index} {incr i} {
        set value [sim::value $text pair$i]
        if {$value > $peak} {
            set peak $value
            set where [lindex $pairs $i]
        }
    }
    set pair [expr {max([sim::value $text q1vbc], [sim::value $text q2vbc])}]
    set q3 [sim::value $text q3vbc]
    puts [format "  %s: largest lv voltage %.3f V across %s, forward Vbc %.3f V in the pair, %.3f V in Q3" \
        $name $peak $where $pair $q3]
    flush stdout
    set worst [expr {max($worst, $peak)}]
    set worst_pair [expr {max($worst_pair, $pair)}]
    set worst_q3 [expr {max($worst_q3, $q3)}]
}
lock::figure lv_max_v $worst
lock::figure pair_vbc_v $worst_pair
lock::figure q3_vbc_v $worst_q3
