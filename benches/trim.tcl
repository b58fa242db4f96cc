# Trim bench

source [file join [file dirname [file normalize [info script]]] lib sim.tcl]
sim::init

# Trim once at production conditions
set trim [trim_part]
lock::figure overlap_ghz [dict get $trim overlap]
lock::figure edge_margin_ghz [dict get $trim margin]

# Report a rejected part as unlocked, because it has no code table
if {[dict get $trim status] eq "rejected"} {
    puts "  the trim procedure rejected this part, so no input has a code"
    lock::figure drift_deg 360
    lock::figure wake_drift_deg 360
    lock::figure swing_mv 0
    sim::quadrature_print quad_ [dict merge $sim::quadrature_failing {drift_deg 360}]
    exit 0
}

check_trimmed_61p5 $trim

# Measure the buffer sinks' Vce over the lock window
set save "v(xdut.xbuf.emitp) v(xdut.xbuf.emitn)"
set window "from=$sim::from to=[expr {$sim::from + 1e-9}]"
set measure "
let sink_vce_p = v(outp) - v(xdut.xbuf.emitp)
let sink_vce_n = v(outn) - v(xdut.xbuf.emitn)
meas tran sinkp_vce min sink_vce_p $window
meas tran sinkn_vce min sink_vce_n $window
"

# Lock the five test inputs with their codes, at this corner's temperature and supply
set worst 0.0
set swing Inf
set sink Inf
foreach pick [dict get $trim picks] {
    lassign $pick fin code
    set result [sim::judge [format "pick_%.3f_c%d" $fin $code] [expr {$fin * 1e9}] code $code \
        save $save measure $measure]
    set worst [expr {max($worst, [dict get $result drift_deg])}]
    set swing [expr {min($swing, [dict get $result peak_mv])}]
    set text [dict get $result log]
    set vce [expr {min([sim::value $text sinkp_vce], [sim::value $text sinkn_vce])}]
    puts [format "    lowest sink Vce %.3f V" $vce]
    set sink [expr {min($sink, $vce)}]
}

# Lock the inputs either side of each handover with the code the table picks
foreach probe [dict get $trim probes] {
    lassign $probe fin code
    set result [sim::judge [format "probe_%.3f_c%d" $fin $code] [expr {$fin * 1e9}] code $code \
        {*}[sim::test_window]]
    set worst [expr {max($worst, [dict get $result drift_deg])}]
}
lock::figure drift_deg $worst
lock::figure swing_mv $swing
lock::figure sink_vce_min_v $sink

# Wake up at 61.5 GHz and judge the windows from 3, 4 and 5 ns after the enable edge
# The window from 2 ns is printed too, and judges nothing.
set code [trim_code $trim 61.5]
set edge 0.1e-9
lassign [sim::divider wake code $code fin 61.5e9 enable [list edge $edge] \
    from [expr {$edge + 2e-9}] stop [expr {$edge + 6.1e-9}]] wave
set early [expr {$edge + 2e-9}]
set result [lock::worst $wave 61.5e9 [list $early]]
puts [format "  wake-up, code %d, window from 2.0 ns: drift %.2f deg %s" $code \
    [dict get $result drift_deg] [dict get $result reason]]
set starts [list [expr {$edge + 3e-9}] [expr {$edge + 4e-9}] [expr {$edge + 5e-9}]]
set result [lock::worst $wave 61.5e9 $starts]
puts [format "  wake-up, code %d: worst window from %.1f ns, drift %.2f deg %s" $code \
    [expr {([dict get $result start] - $edge) * 1e9}] [dict get $result drift_deg] [dict get $result reason]]
lock::figure wake_drift_deg [dict get $result drift_deg]

# Lock 57 and 66 GHz in quadrature mode with their trimmed codes
set quadrature {}
foreach fin {57 66} {
    set code [trim_code $trim $fin]
    set result [sim::judge [format "quad_%.3f_c%d" $fin $code] [expr {$fin * 1e9}] code $code quad 1]
    lappend quadrature [dict get $result quad]
}

# Wake up at 61.5 GHz in quadrature mode and judge the same three windows
# The window from 2 ns is printed, and left out of the figures.
set code [trim_code $trim 61.5]
lassign [sim::divider wake_quad code $code fin 61.5e9 enable [list edge $edge] quad 1 \
    from $early stop [expr {$edge + 6.1e-9}]] wave text outputs
set windows {}
foreach start [list $early {*}$starts] {
    set figures [sim::quadrature [lock::drift $wave 61.5e9 $start] $wave $outputs 61.5e9 $start]
    puts [format "  quadrature wake-up, code %d, window from %.1f ns: drift %.2f deg, %s" $code \
        [expr {($start - $edge) * 1e9}] [dict get $figures drift_deg] [sim::quadrature_line $figures]]
    if {$start != $early} {
        lappend windows $figures
    }
}
lappend quadrature [sim::quadrature_worst $windows]

# Print the worst of the three quadrature runs
sim::quadrature_print quad_ [sim::quadrature_worst $quadrature]
puts [format "  %d runs, %.0f s of ngspice" $sim::runs $sim::seconds]
