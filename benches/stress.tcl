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

# npn devices of the signal path, as {group name instance collector base emitter model}
# The buffer sinks are npn13G2v, whose inner device is named after it.
set npns [list \
    [list pair q1 [sim::inner xpair.xq1] xdut.corep [sim::inner xpair.bp] [sim::inner p] qnpn13g2] \
    [list pair q2 [sim::inner xpair.xq2] xdut.coren [sim::inner xpair.bn] [sim::inner p] qnpn13g2] \
    [list inj q3 [sim::inner xinj.xq3] [sim::inner p] [sim::inner xinj.b3] 0 qnpn13g2] \
    [list follower followp xdut.xbuf.xfollowp vcc xdut.bufferinp outp qnpn13g2] \
    [list follower follown xdut.xbuf.xfollown vcc xdut.bufferinn outn qnpn13g2] \
    [list sink sinkp xdut.xbuf.xsinkp outp xdut.vbuf xdut.xbuf.emitp qnpn13g2v] \
    [list sink sinkn xdut.xbuf.xsinkn outn xdut.vbuf xdut.xbuf.emitn qnpn13g2v] \
]

# Group the quadrature stage's npns by instance name, the first pattern that matches
set quad_groups {
    xfollow* quad_follower
    xsink* quad_sink
    xpretail* quad_tail
    xtail* quad_tail
    xpre* quad_amplifier
    xlimit* quad_limiter
    * quad_bias
}

# Take every npn of the quadrature stage from its schematic
# Nets are mapped through the stage's ports in gonlock.sp.
set handle [open [file join $sim::root spice/gonlock_quad.sp] r]
set quad_text [read $handle]
close $handle
set schematics(spice/gonlock_quad.sp) $quad_text
set quad_npns {}
foreach {- instance collector base emitter model} [regexp -all -inline -line -nocase \
        {^(x\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+\s+(npn13g2v?)\M} $quad_text] {
    set name q[string trimleft [string range $instance 1 end] q]
    foreach {pattern group} $quad_groups {
        if {[string match $pattern $instance]} {
            break
        }
    }
    set nets [lmap net [list $collector $base $emitter] {
        switch -- $net {
            vcc - outip - outin - outqp - outqn { set net }
            vss { expr 0 }
            tankp - tankn { string map {tank xdut.quadin} $net }
            vquad - vsinkq { string cat xdut. $net }
            default { string cat xdut.xquad. $net }
        }
    }]
    lappend quad_npns [list $group $name $instance]
    lappend npns [list $group $name xdut.xquad.$instance {*}$nets q[string tolower $model]]
}

# Schematic line of each npn, as name {file instance}
set sources {
    q1 {spice/gonlock_pair.sp xq1}
    q2 {spice/gonlock_pair.sp xq2}
    q3 {spice/gonlock_injector.sp xq3}
    followp {spice/gonlock_buffer.sp xfollowp}
    follown {spice/gonlock_buffer.sp xfollown}
    sinkp {spice/gonlock_buffer.sp xsinkp}
    sinkn {spice/gonlock_buffer.sp xsinkn}
}
foreach npn $quad_npns {
    lassign $npn group name instance
    dict set sources $name [list spice/gonlock_quad.sp $instance]
}

# Resistance at each group's base
# The tank counts as half its 425 ohm shunt, a bias line as the resistor that feeds it.
# No base current flows at the reversal, so the resistance moves it by under 1 mV
# from 10 ohm to 10 kohm.
set base_ohms {
    pair 2200 inj 900 follower 212 sink 400
    quad_follower 212 quad_sink 1000 quad_bias 230 quad_amplifier 2000
    quad_limiter 400 quad_tail 1000
}

# Read a device's model and size from its schematic line, each file once
proc device_size {file instance} {
    if {![info exists ::schematics($file)]} {
        set handle [open [file join $sim::root $file] r]
        set ::schematics($file) [read $handle]
        close $handle
    }
    set text $::schematics($file)
    if {![regexp -nocase -line "^$instance\\s+(\[^;\n\]*)" $text -> line]} {
        error "no device $instance in $file"
    }
    return [lrange $line 4 end]
}

# Wake at 0.1 ns, disable at 2.2 ns and enable again at 3.4 ns
set enable {wake 0.1e-9 2.2e-9 3.4e-9}

# Measure each npn's Vce while disabled, halfway to the wake-up, its peak Vce with the
# base voltage and current then, and its peak reverse Vcb
# ngspice passes a measured value on to a later command with seven digits, which can
# round above the peak, so the peak time is taken where Vce first comes within 10 uV
# of its peak.
foreach npn $npns {
    lassign $npn group name instance collector base emitter model
    lassign [lmap net [list $collector $base $emitter] {
        expr {$net eq "0" ? "0" : "v($net)"}
    }] vc vb ve
    set probe "@q.$instance.$model\[ic\]"
    lappend nodes {*}[lsearch -all -inline -not -exact [list $vc $vb $ve] 0] $probe
    lappend measures \
        "let vce_$name = $vc - $ve" \
        "let vcb_$name = $vc - $vb" \
        "let ic_$name = $probe" \
        "meas tran ${name}_disabled find vce_$name at=[expr {[lindex $enable 1] / 2.0}]" \
        "meas tran ${name}_vce max vce_$name" \
        "let level_$name = ${name}_vce - 1e-5" \
        "meas tran ${name}_time when vce_$name=level_$name" \
        "meas tran ${name}_vb find $vb at=${name}_time" \
        "meas tran ${name}_ic find ic_$name at=${name}_time" \
        "meas tran ${name}_vcb max vcb_$name"
}
set save [join [lsort -unique $nodes] " "]
set measure [join $measures \n]

# Count an npn as on above 10 uA
# The kit's ic carries no charging current, so an off device reads near zero or below.
set on_current 10e-6
set groups {}
foreach npn $npns {
    dict set groups [lindex $npn 0] {vce -Inf ic 0.0 vcb -Inf disabled -Inf}
}

# Wake each run from the disabled operating point, then disable and enable it
# The wake-up from a long disabled state lifts the on bank gates most, because the
# rails and plates start near 0 V. Code 7 runs with quad low and code 0 with quad high,
# at both ends of vfine, and the code that the trim picks for 61.5 GHz (trim_picks_61p5)
# at 0.6 V. The code 7 run also holds the quadrature stage off beside a running tank,
# which gives the stage's bias device (xqlimit) its largest Vce.
set trimmed [trimmed_61p5]
set worst 0.0
set worst_pair -Inf
set worst_q3 -Inf
set conducting {}
set runs [list \
    wake_code7 [list code 7 vfine 0 quad 0] \
    wake_code0_quad [list code 0 vfine 1.2 quad 1] \
    wake_code${trimmed}_trimmed [list code $trimmed vfine 0.6 quad 0]]
foreach {name options} $runs {
    lassign [sim::divider $name {*}$options fin 61.5e9 enable $enable stop 5.0e-9 from 0 \
        save $save measure $measure] wave text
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

    # Report each npn and keep the worst of its group
    foreach npn $npns {
        lassign $npn group device
        set vce [sim::value $text ${device}_vce]
        set time [sim::value $text ${device}_time]
        set vb [sim::value $text ${device}_vb]
        set ic [sim::value $text ${device}_ic]
        set vcb [sim::value $text ${device}_vcb]
        set disabled [sim::value $text ${device}_disabled]
        set state [expr {$ic > $on_current ? "on" : "off"}]
        puts [format "  %s %s: Vce %.3f V disabled, peak %.3f V at %.3f ns, base %.3f V, ic %.3f mA (%s), reverse Vcb peak %.3f V" \
            $name $device $disabled $vce [expr {$time * 1e9}] $vb [expr {$ic * 1e3}] $state $vcb]
        if {$ic > $on_current} {
            lappend conducting [list $name $device $group $vce $ic]
        }
        if {$vce > [dict get $groups $group vce]} {
            dict set groups $group vce $vce
            dict set groups $group ic $ic
        }
        if {$vcb > [dict get $groups $group vcb]} {
            dict set groups $group vcb $vcb
        }
        if {$disabled > [dict get $groups $group disabled]} {
            dict set groups $group disabled $disabled
        }
    }
    flush stdout
}

# Sweep a copy of every npn that conducts at its Vce peak
# Each copy's emitter draws its peak current through a resistor to -10 V, and one
# supply sweeps every collector from 1 V. Current sources in the emitters, or a sweep
# from 0 V that starts the copies saturated, met a singular matrix at the first point.
# The resistors move no reversal by more than 1 mV.
set sweep_start 1.0
set sweep_end 2.8
set lines [list "vbias bias 0 1" "vminus minus 0 -10" "vsweep collector 0 0"]
set writes {}
set index 0
foreach entry $conducting {
    lassign $entry run device group vce ic
    lassign [dict get $sources $device] file instance
    lappend lines "xtest$index collector base$index emitter$index 0 [device_size $file $instance]" \
        "rtest$index bias base$index [dict get $base_ohms $group]" \
        "rtestemitter$index emitter$index minus [format %.6g [expr {10.15 / $ic}]]"
    lappend writes "let vce$index = v(collector) - v(emitter$index)" \
        "let ib$index = v(bias) - v(base$index)" \
        "wrdata sweep$index.txt vce$index ib$index"
    incr index
}
set margin Inf
set missed {}
if {$index > 0} {
    sim::run npn_sweep "[join $lines \n]\n.control\ndc vsweep $sweep_start $sweep_end 0.005\n[join $writes \n]\n.endc"
}

# Report each margin, the reversal less the peak Vce
set index 0
foreach entry $conducting {
    lassign $entry run device group vce ic
    set handle [open [file join $sim::dir sweep$index.txt] r]
    set rows [split [string trim [read $handle]] \n]
    close $handle
    set reversal ""
    lassign [lindex $rows 0] - last_vce - last_ib
    if {$last_ib <= 0.0} {
        set reversal $last_vce
    }
    foreach row [lrange $rows 1 end] {
        if {$reversal ne ""} {
            break
        }
        lassign $row - point - ib
        if {$last_ib > 0.0 && $ib <= 0.0} {
            set reversal [expr {$last_vce + ($point - $last_vce) * $last_ib / ($last_ib - $ib)}]
        }
        set last_vce $point
        set last_ib $ib
    }
    if {$reversal eq ""} {
        set bound [expr {$last_vce - $vce}]
        puts [format "  %s %s: no base current reversal below the sweep's end (%.3f V) at %.3f mA, margin above %.3f V" \
            $run $device $last_vce [expr {$ic * 1e3}] $bound]
        set margin [expr {min($margin, $bound)}]
    } else {
        set gap [expr {$reversal - $vce}]
        puts [format "  %s %s: base current reverses at %.3f V at %.3f mA, margin %.3f V" \
            $run $device $reversal [expr {$ic * 1e3}] $gap]
        set margin [expr {min($margin, $gap)}]
        if {$gap < 0.1} {
            lappend missed [format "%s in %s (%.3f V)" $device $run $gap]
        }
    }
    incr index
}
flush stdout

# Say plainly where a device misses its 0.1 V
if {[llength $missed]} {
    puts "  npn margin MISSED, below 0.1 V at $::env(SIGNOFF_CORNER), $::env(SIGNOFF_TEMP) C: [join $missed {, }]"
} else {
    puts "  npn margin met: every conducting npn at least 0.1 V below its reversal"
}
if {$margin != Inf} {
    lock::figure npn_margin_v $margin
}

lock::figure lv_max_v $worst
lock::figure pair_vbc_v $worst_pair
lock::figure q3_vbc_v $worst_q3

# Print the npn figures by group, against BVceo 1.4 V and BVcbo 3.8 V
dict for {group peak} $groups {
    lock::figure ${group}_vce_v [dict get $peak vce]
    lock::figure ${group}_ic_at_vce_ma [expr {[dict get $peak ic] * 1e3}]
    lock::figure ${group}_vcb_rev_v [dict get $peak vcb]
    lock::figure ${group}_vce_disabled_v [dict get $peak disabled]
}
