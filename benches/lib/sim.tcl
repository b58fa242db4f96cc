# Testbench runs

source [file join [file dirname [file normalize [info script]]] lock.tcl]
source [file join [file dirname [file normalize [info script]]] trim.tcl]
source [file join [file dirname [file normalize [info script]]] quad.tcl]

namespace eval sim {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable dir ""
    variable header ""
    variable netlist ""
    variable runs 0
    variable seconds 0.0

    # Steady-state lock window and run end
    # The run ends 0.1 ns after the window, so that the counted crossing after a
    # window of 33 periods falls inside it. A run that has not settled by 2 ns reads
    # as unlocked, so the earlier window can only move an edge inward.
    variable from 2.0e-9
    variable stop 3.1e-9

    # Lock test window and run end
    # Runs that only decide lock or no lock (edge searches, handover probes, the
    # sensitivity search) are judged from 1.5 ns, which reads a late settler as unlocked
    # and so can only move an edge inward. Swing, power and quadrature keep the window
    # from 2 ns, because the swing still falls by about 2 % between the two windows.
    variable test_from 1.5e-9
    variable test_stop 2.6e-9
    # Schematics of the blocks that $SIGNOFF_NETLIST lacks, for a configuration that lists the core alone
    variable blocks {}
    # Quadrature figures of a run that gives no I and Q to measure
    variable quadrature_failing {phase_error_deg 180.0 imbalance_db 99.0 peak_i_mv 0.0
        peak_q_mv 0.0 swing_mv 0.0 h3_pct 100.0 h3_drive_pct 100.0}
}

# Read the sign-off environment
proc sim::init {} {
    variable dir
    variable header
    variable netlist
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            error "$name is not set; run this bench through signoff"
        }
    }
    set dir [file normalize $::env(SIGNOFF_DIR)]
    cd $dir
    set header $::env(SIGNOFF_HEADER)
    set netlist $::env(SIGNOFF_NETLIST)
    foreach path [list $header $netlist] {
        if {![file readable $path]} {
            error "cannot read $path"
        }
    }
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not on PATH"
    }

    # Write the ngspice start-up file, one thread a run
    set osdi [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice osdi]
    set file [open [file join $dir .spiceinit] w]
    puts $file "set num_threads=1"
    puts $file "set ng_nomodcheck"
    foreach model {psp103 psp103_nqs r3_cmc mosvar} {
        puts $file "osdi [file join $osdi $model.osdi]"
    }
    close $file
    puts "bench at $::env(SIGNOFF_CORNER) in $dir"
}

# Corner header, or the same process at 27 C and 1.8 V
proc sim::corner_lines {production} {
    variable header
    set file [open $header r]
    set lines [split [read $file] \n]
    close $file
    if {!$production} {
        return [join $lines \n]
    }
    set out {}
    foreach line $lines {
        switch -regexp -- $line {
            {^\.temp } { lappend out ".temp 27" }
            {^\.param vdd=} { lappend out ".param vdd=1.8" }
            {^\.param vddl=} { lappend out ".param vddl=1.2" }
            default { lappend out $line }
        }
    }
    return [join $out \n]
}

# Run one ngspice deck and fail on any error
proc sim::run {name body {production 0}} {
    variable dir
    variable root
    variable netlist
    variable runs
    variable seconds
    variable blocks
    set deck [file join $dir $name.sp]
    set log [file join $dir $name.log]
    set file [open $deck w]
    puts $file "* $name"
    puts $file [corner_lines $production]
    puts $file ".include $netlist"
    foreach include [concat $blocks {spice/gonlock.sp benches/load_latch.sp benches/drivers.sp}] {
        puts $file ".include [file join $root $include]"
    }
    puts $file $body
    puts $file ".end"
    close $file

    set start [clock milliseconds]
    set failed [catch {exec ngspice -b -o $log $deck > [file join $dir $name.out] 2>@1} message]
    set elapsed [expr {([clock milliseconds] - $start) / 1000.0}]
    incr runs
    set seconds [expr {$seconds + $elapsed}]
    if {$failed || ![file readable $log]} {
        error "ngspice failed on $name: $message"
    }
    set file [open $log r]
    set text [read $file]
    close $file
    set failure [failure $text]
    if {$failure ne ""} {
        error "ngspice reported a failure on $name: $failure (see $log)"
    }
    if {[regexp -nocase -line {^.*singular matrix.*$} $text line]} {
        puts "  $name: gmin stepping got past a singular matrix in the operating point ($line)"
    }
    puts [format "  %-28s %6.1f s" $name $elapsed]
    flush stdout
    return $text
}

# First line of an ngspice log that reports a failure, or an empty string
# A singular matrix met while searching for the operating point is passed over when a
# later gmin or source stepping completes before the transient starts. Every run needs
# dynamic gmin stepping for its operating point, and under KLU most meet a singular
# matrix in the latch load's input on the way, where Sparse 1.3 met one only at
# fast_hot, 85 C in quadrature mode. The outputs of the two solvers agreed within 5 nV.
# Anywhere else a singular matrix fails the run.
proc sim::failure {text} {
    set search 1
    set pending ""
    foreach line [split $text \n] {
        if {[regexp {^Initial Transient Solution} $line]} {
            if {$pending ne ""} {
                return $pending
            }
            set search 0
        }
        if {[regexp -nocase {^\s*error|fatal|failed!|aborted|timestep too small} $line]} {
            return $line
        }
        if {[regexp -nocase {singular matrix} $line]} {
            if {!$search} {
                return $line
            }
            set pending $line
        } elseif {$search && [regexp -nocase {stepping completed} $line]} {
            set pending ""
        }
    }
    return $pending
}

# Name a net or device inside the core
# The extracted core is flat, with x1/n written x1_n, so a path such as
# xbank.xb0.platep becomes xbank_xb0_platep there, and a device keeps its path
# joined the same way (xinj.xq3 becomes xinj_xq3). A core netlist that still
# defines the bank's subcircuit is the schematic.
proc sim::inner {path} {
    variable netlist
    variable flat
    if {![info exists flat]} {
        set file [open $netlist r]
        set text [read $file]
        close $file
        set flat [expr {![regexp -nocase -line {^\.subckt\s+gonlock_bank\s} $text]}]
    }
    if {$flat} {
        set path [string map {. _} $path]
    }
    return xdut.xcore.$path
}

# Read a figure that a deck printed as name = value
proc sim::value {text name} {
    if {![regexp -line "^$name\\s*=\\s*(\\S+)" $text -> value] || ![string is double -strict $value]} {
        error "no value for $name in the ngspice log"
    }
    return $value
}

# Macro with its load and drivers
# enable is on, off, {edge T} (rises at T) or {wake T1 T2 T3} (rises at T1, falls at T2,
# rises again at T3). Every mode but on starts from the disabled operating point.
# With quad set, the I and Q outputs drive latch loads of their own.
proc sim::macro {fin vpeak code enable vfine {quad 0}} {
    switch -- [lindex $enable 0] {
        on {
            set en "xen en bench_level level=1\nxiref iref bench_iref"
        }
        off {
            set en "xen en bench_level level=0\nxiref iref bench_iref_edge ton=1"
        }
        edge {
            set ton [lindex $enable 1]
            set en "xen en bench_edge ton=$ton\nxiref iref bench_iref_edge ton=$ton"
        }
        wake {
            lassign $enable - twake toff ton
            set times "twake=$twake toff=$toff ton=$ton"
            set en "xen en bench_wake $times\nxiref iref bench_iref_wake $times"
        }
        default {
            error "unknown enable mode $enable"
        }
    }
    set lines [list "vcc vcc 0 {vdd}" "vfine vfine 0 $vfine" "xrf rfin bench_rf fin=$fin vpeak=$vpeak" $en]
    foreach bit {2 1 0} {
        lappend lines "xc$bit code$bit bench_level level=[expr {($code >> $bit) & 1}]"
    }
    lappend lines "xquad quad bench_level level=$quad" \
        "xdut vcc 0 rfin outp outn en code2 code1 code0 vfine iref quad outip outin outqp outqn gonlock" \
        "xload outp outn load_latch"
    if {$quad} {
        lappend lines "xloadi outip outin load_latch" "xloadq outqp outqn load_latch"
    }
    return [join $lines \n]
}

# Divider run with start-up noise
# A quadrature-mode run returns a third element, a dict of the I and Q waves (i, q) and
# of the quadrature stage's differential drive at its filter input (drive).
proc sim::divider {name args} {
    variable dir

    # Take the window defaults by value, because dict with below sets from and stop
    set options [dict merge [list \
        fin 0 vpeak 0.632 code 3 step 0.2e-12 stop $sim::stop from $sim::from \
        enable on production 0 vfine 0.6 quad 0 save "" measure ""] $args]
    dict with options {}
    if {$quad ni {0 1}} {
        error "quad must be 0 or 1, not '$quad'"
    }
    set wave [file join $dir $name.txt]
    set waves [dict create i [file join $dir ${name}_i.txt] q [file join $dir ${name}_q.txt] \
        drive [file join $dir ${name}_drive.txt]]
    file delete $wave {*}[dict values $waves]

    # End the run a ninth of a step late
    # Steps run at exactly the maximum after short ramps from 0 and from each source
    # breakpoint, so a stop on their grid can leave a last slice of a few ulps, and at ff,
    # -20 C the pair's Newton iteration failed on any slice under 1 % of the step
    # ("timestep too small" at the stop time). Half a step lies on the grid after a
    # breakpoint. A ninth is no sum of tenths and powers of two of the step.
    set end [format %.12g [expr {$stop + $step / 9.0}]]

    # Write the differential outputs, with I and Q in quadrature mode
    set vectors {vout}
    set lines [list "let vout = v(outp) - v(outn)"]
    if {$quad} {
        append save " v(outip) v(outin) v(outqp) v(outqn) v(xdut.xquad.drivep) v(xdut.xquad.driven)"
        lappend vectors vi vq vdrive
        lappend lines "let vi = v(outip) - v(outin)" "let vq = v(outqp) - v(outqn)" \
            "let vdrive = v(xdut.xquad.drivep) - v(xdut.xquad.driven)"
    }
    lappend lines "linearize $vectors" "wrdata $wave vout"
    if {$quad} {
        lappend lines "wrdata [dict get $waves i] vi" "wrdata [dict get $waves q] vq" \
            "wrdata [dict get $waves drive] vdrive"
    }

    # Solve with KLU, which factors the run's matrix in 15 % less time than Sparse 1.3
    # A 61.5 GHz run at typical took 37 s against 40 s, and its output agreed within 5 nV.
    set noise [noise_source]
    set body [string map [list @MACRO@ [macro $fin $vpeak $code $enable $vfine $quad] @STEP@ $step \
        @NOISE@ $noise @STOP@ $stop @END@ $end @FROM@ $from @SAVE@ $save @MEASURE@ $measure \
        @WRITE@ [join $lines \n]] {
@MACRO@
@NOISE@
.option method=trap reltol=1e-4 klu
.control
save v(outp) v(outn) vcc#branch @SAVE@
tran @STEP@ @END@ @FROM@ @STEP@
meas tran supply_a avg vcc#branch from=@FROM@ to=@STOP@
@MEASURE@
@WRITE@
.endc
}]
    set text [run $name $body $production]
    if {!$quad} {
        return [list [lock::read_wave $wave] $text]
    }
    return [list [lock::read_wave $wave] $text \
        [dict map {key path} $waves {lock::read_wave $path}]]
}

# Start-up noise, sized from the tank's own noise in .noise
# The macro is held disabled, so the tank is a passive network whose input-referred
# noise current is the current to inject.
proc sim::noise_density {} {
    variable density
    if {![info exists density]} {
        set body [macro 1e9 0 3 off 0.6]
        append body {
inz xdut.tankp xdut.tankn dc 0 ac 1
.control
option sparse
noise v(xdut.tankp,xdut.tankn) inz lin 3 30e9 32e9
setplot noise1
let density = mean(inoise_spectrum)
print density
.endc
}
        set text [run noise $body]
        set density [value $text density]

        # Refuse a silent tank, which would mean the resistors make no noise
        set floor [expr {sqrt(4 * 1.380649e-23 * 253.0 / 2000.0)}]
        if {$density < $floor} {
            error "tank noise $density A/sqrt(Hz) is below that of 2 kohm; the resistors make no noise"
        }
        puts [format "  tank noise %.3g pA/sqrt(Hz)" [expr {$density * 1e12}]]
    }
    return $density
}

# Noise current across the tank, a seeded random-phase multisine
# Tones every 0.5 GHz from 20 to 45 GHz, each of amplitude i sqrt(2 df), give the
# tank's noise density over the band where the oscillator can start. A sampled
# source (trrandom, pwl) puts a breakpoint at every sample, and breakpoints that met
# the step grid or an enable edge stopped ngspice with "timestep too small".
proc sim::noise_source {} {
    variable header
    set file [open $header r]
    set text [read $file]
    close $file
    if {![regexp -line {^\.option seed=(\d+)} $text -> seed]} {
        error "no seed in $header"
    }
    expr {srand($seed)}
    set step 0.5e9
    set amplitude [expr {[noise_density] * sqrt(2.0 * $step)}]
    set terms {}
    for {set frequency 20e9} {$frequency <= 45e9} {set frequency [expr {$frequency + $step}]} {
        lappend terms [format "sin(%.6g*time+%.6f)" [expr {2 * acos(-1) * $frequency}] \
            [expr {2 * acos(-1) * rand()}]]
    }
    set lines {}
    for {set i 0} {$i < [llength $terms]} {incr i 4} {
        lappend lines "+ [join [lrange $terms $i [expr {$i + 3}]] +]"
    }
    return "bnoise xdut.tankp xdut.tankn i = [format %.4g $amplitude]*(\n[join $lines +\n]\n+ )"
}

# Steady-state lock run, judged over the lock window, fin in Hz
# The ngspice log is returned under the key log, for the run's own measures, and a
# quadrature-mode run adds the figures of sim::quadrature under the key quad.
proc sim::judge {name fin args} {
    variable from
    set quad [expr {[dict exists $args quad] ? [dict get $args quad] : 0}]
    set start [expr {[dict exists $args from] ? [dict get $args from] : $from}]
    lassign [divider $name fin $fin {*}$args] wave text outputs
    set result [lock::drift $wave $fin $start]
    puts [format "    %s at %.3f GHz: drift %.2f deg, %.1f mV %s" $name [expr {$fin / 1e9}] \
        [dict get $result drift_deg] [dict get $result peak_mv] [dict get $result reason]]
    if {$quad} {
        set figures [quadrature $result $wave $outputs $fin $start]
        puts "      [quadrature_line $figures]"
        dict set result quad $figures
    }
    dict set result log $text
    return $result
}

# Quadrature figures of one window, from its lock result and the run's waves
# An output that is not locked gets failing figures in place of a measurement, because
# I and Q then need not run at fin/2 and quad::measure would stop the bench. Every
# other error of the measurement is passed on.
proc sim::quadrature {lock wave outputs fin ts} {
    variable quadrature_failing
    set figures [dict create drift_deg [dict get $lock drift_deg] locked [dict get $lock locked]]
    if {![dict get $lock locked]} {
        return [dict merge $figures $quadrature_failing]
    }
    # Fail the quadrature figures alone when an output is silent or off frequency
    # The normal output's rows still hold in such a run, so only a garbled wave
    # stops the bench.
    if {[catch {quad::measure [dict get $outputs i] [dict get $outputs q] $fin $ts} measured]} {
        if {![regexp {peak .* is below|crossings in the window|crossing of Q follows|delays spread} $measured]} {
            error $measured
        }
        puts "      quadrature outputs refused: $measured"
        return [dict merge $figures $quadrature_failing {locked 0}]
    }
    foreach key {phase_error_deg delay_deg imbalance_db peak_i_mv peak_q_mv} {
        dict set figures $key [dict get $measured $key]
    }
    dict set figures swing_mv [expr {min([dict get $measured peak_i_mv], [dict get $measured peak_q_mv])}]
    dict set figures h3_pct [quad::harmonic $wave [expr {$fin / 2.0}] $ts]
    dict set figures h3_drive_pct [quad::harmonic [dict get $outputs drive] [expr {$fin / 2.0}] $ts]
    return $figures
}

# One line of quadrature figures for the log
proc sim::quadrature_line {figures} {
    if {![dict get $figures locked]} {
        return "not locked, so the quadrature figures are failing ones: phase error 180 deg, imbalance 99 dB, swing 0 mV"
    }
    dict with figures {
        return [format "quadrature: Q lags I by %.2f deg (error %.2f deg), I %.1f mV, Q %.1f mV, imbalance %.3f dB, H3 %.2f %%, H3 at the filter input %.2f %%" \
            $delay_deg $phase_error_deg $peak_i_mv $peak_q_mv $imbalance_db $h3_pct $h3_drive_pct]
    }
}

# Print the judged quadrature figures, each name after a prefix
proc sim::quadrature_print {prefix figures} {
    foreach key {phase_error_deg imbalance_db swing_mv drift_deg h3_pct h3_drive_pct} {
        lock::figure $prefix$key [dict get $figures $key]
    }
}

# Worst of several sets of quadrature figures
proc sim::quadrature_worst {sets} {
    if {![llength $sets]} {
        error "no quadrature figures to take the worst of"
    }
    set worst [lindex $sets 0]
    foreach figures [lrange $sets 1 end] {
        foreach key {phase_error_deg imbalance_db drift_deg h3_pct h3_drive_pct} {
            dict set worst $key [expr {max([dict get $worst $key], [dict get $figures $key])}]
        }
        foreach key {swing_mv peak_i_mv peak_q_mv} {
            dict set worst $key [expr {min([dict get $worst $key], [dict get $figures $key])}]
        }
        dict set worst locked [expr {[dict get $worst locked] && [dict get $figures locked]}]
    }
    dict unset worst delay_deg
    return $worst
}

# Options of a run judged over the lock test window
proc sim::test_window {} {
    variable test_from
    variable test_stop
    return [list from $test_from stop $test_stop]
}

# Lock test for edge searches, fin in GHz
proc sim::locks {code args} {
    variable runs
    set fin [lindex $args end]
    set name [format "lock_%02d_c%d_%.3f" $runs $code $fin]
    set result [judge $name [expr {$fin * 1e9}] code $code {*}[test_window] {*}[lrange $args 0 end-1]]
    return [dict get $result locked]
}

# Free-running frequency of one code, Hz, or 0 if it does not oscillate
# Count from 1 to 1.5 ns. At code 3 a count from 1 to 1.8 ns agreed with one from
# 1.5 to 2.6 ns within 0.01 % at every corner on the extracted core, and code 7 at
# slow_cold, which starts slowest, read 0.06 % low. Every use (the trim's windows,
# twice f0 for a lock test, the model's f0) tolerates far more.
proc sim::free_running {code args} {
    set options [dict merge {from 1.0e-9 stop 1.5e-9} $args]
    set from [dict get $options from]
    lassign [divider [format "free_c%d" $code] code $code {*}$options] wave

    # Return 0 for an output that stays in the noise
    # A slow start counts, so the peak is taken over the last 0.2 ns against 2 mV. Code 6
    # at slow_hot grew from 4 to 11 mV over 1 to 1.8 ns, while the start-up noise of a
    # tank that cannot oscillate stayed below 0.6 mV.
    set stop [dict get $options stop]
    set peak [lock::peak $wave [expr {$stop - 0.2e-9}]]
    if {$peak < 2e-3} {
        puts [format "    code %d does not oscillate: peak %.1f mV" $code [expr {$peak * 1e3}]]
        return 0.0
    }
    return [lock::frequency $wave $from]
}

# Centre of the lock search, twice the free-running frequency, GHz
proc sim::centre {code} {
    set f0 [free_running $code]
    if {$f0 == 0.0} {
        error "code $code does not oscillate, so its lock search has no centre"
    }
    lock::figure f0_ghz [expr {$f0 / 1e9}]
    return [expr {2.0 * $f0 / 1e9}]
}

# Outer ends of the edge searches, 8 GHz either side of the centre, GHz
# Code 3 has locked over 11 to 19 % at the locked and crossed corners, with edges
# up to 6.5 GHz from twice f0. 8 GHz leaves room for that, and at 0.25 GHz it is
# exactly five halvings.
proc sim::bracket {centre} {
    return [list [expr {$centre - 8.0}] [expr {$centre + 8.0}]]
}
