# Model parameters from block runs

namespace eval model {
    variable pi [expr {acos(-1)}]
    variable middle 3
}

# Name of one code's run or log
# The middle code keeps the bare name that CI's model bench has always used, and
# every other code adds its own suffix, so that a bench of several codes keeps each deck.
proc model::run_name {base code} {
    variable middle
    if {$code == $middle} {
        return $base
    }
    return ${base}_c$code
}

# Measures of a tank's impedance between two nodes, fed 1 A of ac current
# The peak and the two points 3 dB below it give Q = f / bandwidth.
proc model::q_measure {plus minus} {
    return "
.control
ac lin 801 20e9 45e9
let zd = mag(v($plus) - v($minus))
meas ac z_peak max zd from=20e9 to=45e9
let z_half = z_peak / sqrt(2)
meas ac f_low when zd=z_half rise=1
meas ac f_high when zd=z_half fall=last
.endc
"
}

# Q, peak impedance and resonance (GHz) from the log of those measures
proc model::q_read {text} {
    if {![regexp -line {^z_peak\s*=\s*(\S+)\s+at=\s*(\S+)} $text -> peak frequency]
            || ![string is double -strict $peak] || ![string is double -strict $frequency]} {
        error "no peak of the tank impedance in the ngspice log"
    }
    set low [sim::value $text f_low]
    set high [sim::value $text f_high]
    if {!($low < $frequency && $frequency < $high)} {
        error "the 3 dB points $low and $high Hz do not enclose the peak at $frequency Hz"
    }
    return [dict create q [expr {$frequency / ($high - $low)}] peak_ohm $peak \
        resonance [expr {$frequency / 1e9}] low [expr {$low / 1e9}] high [expr {$high / 1e9}]]
}

# Loaded Q of the tank at one code, the pair's bases held at ac ground
proc model::q {code} {
    set body [sim::macro 0 0 $code on 0.6]
    append body "
cacp [sim::inner xpair.bp] 0 100p
cacn [sim::inner xpair.bn] 0 100p
iq xdut.tankp xdut.tankn dc 0 ac 1
[q_measure xdut.tankp xdut.tankn]"
    set tank [q_read [sim::run q_c$code $body]]
    puts [format "  tank at code %d: %.1f ohm peak at %.3f GHz, 3 dB from %.3f to %.3f GHz, Q %.2f" \
        $code [dict get $tank peak_ohm] [dict get $tank resonance] [dict get $tank low] \
        [dict get $tank high] [dict get $tank q]]
    return $tank
}

# Measures of a current's fin component and a differential swing
# The window from "from" is cut to whole input periods, and the cos and sin
# integrals over it give the fin component. Returns the measures and the
# window's end.
proc model::injection_measure {probe plus minus fin from stop} {
    set periods [expr {int(($stop - $from) * $fin)}]
    if {$periods < 1} {
        error "the window from $from to $stop s holds no whole period of $fin Hz"
    }
    set to [expr {$from + $periods / $fin}]
    set window "from=$from to=$to"
    set omega [expr {2.0 * $model::pi * $fin}]
    set measure "
let tail = $probe
let tail_cos = tail * cos($omega * time)
let tail_sin = tail * sin($omega * time)
meas tran tail_dc avg tail $window
meas tran tail_c integ tail_cos $window
meas tran tail_s integ tail_sin $window
let tank = v($plus) - v($minus)
meas tran tank_max max tank $window
meas tran tank_min min tank $window
"
    return [list $measure $to]
}

# Mean, fin amplitude, their ratio and the swing from the log of those measures
proc model::injection_read {text from to} {
    set span [expr {$to - $from}]
    set iosc [sim::value $text tail_dc]
    if {!($iosc > 0.0)} {
        error "mean current $iosc A is not positive"
    }
    set c [expr {2.0 * [sim::value $text tail_c] / $span}]
    set s [expr {2.0 * [sim::value $text tail_s] / $span}]
    set iinj [expr {hypot($c, $s)}]
    set swing [expr {([sim::value $text tank_max] - [sim::value $text tank_min]) / 2.0}]
    return [dict create iosc $iosc iinj $iinj eta [expr {$iinj / $iosc}] tank_v $swing]
}

# Injection ratio and tank swing in a locked run at 0 dBm, fin in Hz
# The fin component of the injector's collector current against its mean.
proc model::injection {name fin code} {
    set probe "@q.[sim::inner xinj.xq3].qnpn13g2\[ic\]"
    lassign [injection_measure $probe xdut.tankp xdut.tankn $fin $sim::from $sim::stop] measure to
    set result [sim::judge $name $fin code $code save "$probe v(xdut.tankp) v(xdut.tankn)" measure $measure]
    set result [dict merge $result [injection_read [dict get $result log] $sim::from $to]]
    puts [format "  injector at %.3f GHz: %.3f mA mean, %.3f mA at fin, ratio %.3f, tank swing %.1f mV peak" \
        [expr {$fin / 1e9}] [expr {[dict get $result iosc] * 1e3}] [expr {[dict get $result iinj] * 1e3}] \
        [dict get $result eta] [expr {[dict get $result tank_v] * 1e3}]]
    return $result
}

# Lock edges of the timed model at one code's f0, GHz
# parameters holds f0_ghz, q, eta, swing_v and shift. The sweep runs 10 GHz
# either side of twice f0 in steps of 0.01 GHz. The image and the log take the
# name given, under model/ in the run folder.
proc model::edges {parameters {name edges}} {
    set build [file join $sim::dir model]
    file mkdir $build
    set image [file join $build $name.vvp]
    set log [file join $build $name.log]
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
    set status [catch {exec vvp -n $image > $log 2>@1} message]
    set file [open $log r]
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
# Runs the code's free-running frequency (unless f0 is given, in Hz), the tank's
# Q and a locked run at twice f0, which must lock. Frequencies in the result are in GHz.
proc model::characterise {code {f0 ""}} {
    if {$f0 eq ""} {
        set f0 [expr {[sim::centre $code] * 0.5e9}]
    }
    set centre [expr {2.0 * $f0}]
    set tank [q $code]
    set injection [injection [run_name centre $code] $centre $code]
    if {![dict get $injection locked]} {
        error [format "model: twice f0 (%.3f GHz) does not lock at code %d" [expr {$centre / 1e9}] $code]
    }
    return [dict create f0_ghz [expr {$f0 / 1e9}] q [dict get $tank q] eta [dict get $injection eta] \
        swing_v [dict get $injection tank_v] shift 0.0 peak_mv [dict get $injection peak_mv]]
}

# Figures of every code from its own parameters
# f0 maps each code to its free-running frequency in Hz, 0 where it does not
# free-run. The middle code takes the parameters and model edges already found for
# it, and every other code is characterised here, so a locked run that fails stops it.
proc model::code_figures {f0 parameters edges} {
    variable middle
    foreach code [lsort -integer [dict keys $f0]] {
        if {[dict get $f0 $code] == 0.0} {
            puts "  code $code does not free-run at this corner, so it has no Q, Iinj/Iosc, swing or width"
            continue
        }
        set own $parameters
        set own_edges $edges
        if {$code != $middle} {
            puts "code $code"
            set own [characterise $code [dict get $f0 $code]]
            set own_edges [model::edges $own [run_name edges $code]]
        }
        foreach name {q eta swing_v} {
            lock::figure ${name}_code$code [dict get $own $name]
        }
        lock::figure width_code$code [width $own_edges]
    }
}

# Relative width of a lock window from its edges, against its middle
proc model::width {edges} {
    set lower [dict get $edges lower]
    set upper [dict get $edges upper]
    return [expr {2.0 * ($upper - $lower) / ($upper + $lower)}]
}

# Seeds of the middle code's edge searches, GHz
# The model's edges of this corner come from model/parameters.txt, so that a bench
# spends no runs on them. A mismatch sample takes its corner's row. A corner without
# a row, such as a crossed one, characterises the model first. A stale row costs
# steps of the walk and never moves an edge, because both ends of the last step are run.
proc model::seeds {code} {
    set corner [regsub {_sample_\d+$} $::env(SIGNOFF_CORNER) ""]
    set path [file join $sim::root model parameters.txt]
    set file [open $path r]
    set lines [split [read $file] \n]
    close $file
    set header [lsearch -inline -regexp $lines {^corner\s}]
    if {$header eq ""} {
        error "no header line in $path"
    }
    set columns [regexp -all -inline {\S+} $header]
    foreach side {lower upper} {
        set column($side) [lsearch -exact $columns model_${side}_ghz]
        if {$column($side) < 0} {
            error "no column model_${side}_ghz in $path"
        }
    }
    foreach line $lines {
        set fields [regexp -all -inline {\S+} $line]
        if {[lindex $fields 0] ne $corner || [llength $fields] != [llength $columns]} {
            continue
        }
        foreach side {lower upper} {
            set value [lindex $fields $column($side)]
            if {![lock::finite $value]} {
                error "model_${side}_ghz of $corner in $path is not a number: '$value'"
            }
            dict set seeds $side $value
        }
        puts [format "  model edges %.3f and %.3f GHz from %s" [dict get $seeds lower] \
            [dict get $seeds upper] [file tail $path]]
        return $seeds
    }
    puts "  $corner has no row in [file tail $path], so the model is characterised here"
    return [edges [characterise $code]]
}

