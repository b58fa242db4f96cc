# Model parameters from block runs

namespace eval model {
    variable pi [expr {acos(-1)}]
}

# Loaded Q of the tank at one code, the pair's bases held at ac ground
# A differential ac current into the coil pins gives the tank impedance. Its
# peak and the two points 3 dB below it give Q = f / bandwidth.
proc model::q {code} {
    set body [sim::macro 0 0 $code on 0.6]
    set bp [sim::inner xpair.bp]
    set bn [sim::inner xpair.bn]
    append body "
cacp $bp 0 100p
cacn $bn 0 100p
iq xdut.tankp xdut.tankn dc 0 ac 1
.control
ac lin 801 20e9 45e9
let zd = mag(v(xdut.tankp) - v(xdut.tankn))
meas ac z_peak max zd from=20e9 to=45e9
let z_half = z_peak / sqrt(2)
meas ac f_low when zd=z_half rise=1
meas ac f_high when zd=z_half fall=last
.endc
"
    set text [sim::run q_c$code $body]
    if {![regexp -line {^z_peak\s*=\s*(\S+)\s+at=\s*(\S+)} $text -> peak frequency]} {
        error "no peak of the tank impedance in the ngspice log"
    }
    set low [sim::value $text f_low]
    set high [sim::value $text f_high]
    set q [expr {$frequency / ($high - $low)}]
    puts [format "  tank at code %d: %.1f ohm peak at %.3f GHz, 3 dB from %.3f to %.3f GHz, Q %.2f" \
        $code $peak [expr {$frequency / 1e9}] [expr {$low / 1e9}] [expr {$high / 1e9}] $q]
    return [dict create q $q peak_ohm $peak resonance [expr {$frequency / 1e9}]]
}

# Injection ratio in a locked run at 0 dBm, fin in Hz
# The fin component of the injector's collector current over whole input
# periods of the lock window, against its mean there.
proc model::injection {name fin code} {
    set probe "@q.[sim::inner xinj.xq3].qnpn13g2\[ic\]"
    set periods [expr {int(($sim::stop - $sim::from) * $fin)}]
    set to [expr {$sim::from + $periods / $fin}]
    set window "from=$sim::from to=$to"
    set omega [expr {2.0 * $model::pi * $fin}]
    set measure "
let tail = $probe
let tail_cos = tail * cos($omega * time)
let tail_sin = tail * sin($omega * time)
meas tran tail_dc avg tail $window
meas tran tail_c integ tail_cos $window
meas tran tail_s integ tail_sin $window
let tank = v(xdut.tankp) - v(xdut.tankn)
meas tran tank_max max tank $window
meas tran tank_min min tank $window
"
    set result [sim::judge $name $fin code $code save "$probe v(xdut.tankp) v(xdut.tankn)" measure $measure]
    set text [dict get $result log]
    set span [expr {$to - $sim::from}]
    set iosc [sim::value $text tail_dc]
    set c [expr {2.0 * [sim::value $text tail_c] / $span}]
    set s [expr {2.0 * [sim::value $text tail_s] / $span}]
    set iinj [expr {hypot($c, $s)}]
    puts [format "  injector at %.3f GHz: %.3f mA mean, %.3f mA at fin, ratio %.3f" \
        [expr {$fin / 1e9}] [expr {$iosc * 1e3}] [expr {$iinj * 1e3}] [expr {$iinj / $iosc}]]
    set swing [expr {([sim::value $text tank_max] - [sim::value $text tank_min]) / 2.0}]
    puts [format "  tank swing %.1f mV peak" [expr {$swing * 1e3}]]
    dict set result tank_v $swing
    dict set result eta [expr {$iinj / $iosc}]
    dict set result iosc $iosc
    dict set result iinj $iinj
    return $result
}

# Free-running frequency of one code for the model, Hz
# Count from 1 to 1.8 ns, which agreed with a count from 1.5 to 2.6 ns within
# 0.01 % at code 3 at every corner and takes a quarter less time.
proc model::free_running {code} {
    set f0 [sim::free_running $code from 1.0e-9 stop 1.8e-9]
    if {$f0 == 0.0} {
        error "code $code does not oscillate"
    }
    return $f0
}

# Lock edges of the timed model at one code's f0, GHz
# parameters holds f0_ghz, q, eta, swing_v and shift. The sweep runs 10 GHz
# either side of twice f0 in steps of 0.01 GHz.
proc model::edges {parameters} {
    set build [file join $sim::dir model]
    file mkdir $build
    set image [file join $build edges.vvp]
    set centre [expr {2.0 * [dict get $parameters f0_ghz]}]
    set options {}
    foreach {name key} {F0_GHZ f0_ghz Q q ETA eta SWING_V swing_v SHIFT shift} {
        lappend options -P gonlock_edges.$name=[format %.6g [dict get $parameters $key]]
    }
    lappend options -P gonlock_edges.LOW_GHZ=[format %.3f [expr {$centre - 10.0}]] \
        -P gonlock_edges.HIGH_GHZ=[format %.3f [expr {$centre + 10.0}]]

    # Build and run the edge finder in Icarus
    set sources [lmap name {gonlock.sv gonlock_edges.sv} {file join $sim::root model $name}]
    exec iverilog -g2012 -o $image {*}$options {*}$sources 2>@1
    set status [catch {exec vvp -n $image > [file join $build edges.log] 2>@1} message]
    set file [open [file join $build edges.log] r]
    set text [read $file]
    close $file
    if {$status} {
        error "model edge finder failed: $message [lrange [split $text \n] end-3 end]"
    }
    foreach side {lower upper} {
        set edge($side) [sim::value $text ${side}_ghz]
    }
    puts [format "  model edges %.3f and %.3f GHz" $edge(lower) $edge(upper)]
    return [dict create lower $edge(lower) upper $edge(upper)]
}

# Model parameters of one code from its block runs
# Runs the code's free-running frequency, the tank's Q and a locked run at
# twice f0, which must lock. Frequencies in the result are in GHz.
proc model::characterise {code {f0 ""}} {
    if {$f0 eq ""} {
        set f0 [free_running $code]
    }
    set centre [expr {2.0 * $f0}]
    set tank [q $code]
    set injection [injection centre $centre $code]
    if {![dict get $injection locked]} {
        error [format "model: twice f0 (%.3f GHz) does not lock at code %d" [expr {$centre / 1e9}] $code]
    }
    return [dict create f0_ghz [expr {$f0 / 1e9}] q [dict get $tank q] eta [dict get $injection eta] \
        swing_v [dict get $injection tank_v] shift 0.0 peak_mv [dict get $injection peak_mv]]
}

# Relative lock width of the model from its edges
proc model::width {edges} {
    set lower [dict get $edges lower]
    set upper [dict get $edges upper]
    return [expr {2.0 * ($upper - $lower) / ($upper + $lower)}]
}
