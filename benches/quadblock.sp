* gonlock quadrature stage driven from a tank with harmonics

.include spice/gonlock_bias.sp
.include benches/drivers.sp
.include benches/load_latch.sp

* Supply and bias
vcc vcc 0 {vdd}
xen en bench_level level=1
xquadlevel quad bench_level level=1
xiref iref bench_iref
xbias vcc 0 en iref vtail vbase voff vvar vlow vbuf quad vquad vsinkq gonlock_bias

* Drive the tank nodes about vcc, the coil's centre tap
* swing is the differential peak of the fundamental. The third harmonic is 3 % of it,
* at phase degrees of its own period.
.param swing=0.5 fin=28.5e9 phase=0
btankp tankp 0 v = {vdd} + {swing/2}*(sin(6.283185307179586*{fin}*time) + 0.03*sin(18.84955592153876*{fin}*time + {phase/57.29577951308232}))
btankn tankn 0 v = {vdd} - {swing/2}*(sin(6.283185307179586*{fin}*time) + 0.03*sin(18.84955592153876*{fin}*time + {phase/57.29577951308232}))

* Run from the tank to the followers, as in gonlock.sp
lrunp tankp inp 7.1p
lrunn tankn inn 7.1p
xrunp inp 0 cparasitic c=1.6f
xrunn inn 0 cparasitic c=1.6f
xrun inp inn cparasitic c=1.75f

xdut vcc 0 inp inn outip outin outqp outqn vquad vsinkq gonlock_quad

* Run to each latch, as in gonlock.sp
xrunoutip outip 0 cparasitic c=2f
xrunoutin outin 0 cparasitic c=2f
xrunouti outip outin cparasitic c=2.1f
xrunoutqp outqp 0 cparasitic c=2f
xrunoutqn outqn 0 cparasitic c=2f
xrunoutq outqp outqn cparasitic c=2.1f
xloadi outip outin load_latch
xloadq outqp outqn load_latch

* Run each case from its operating point
* The phase settles within 0.1 degree by 0.4 ns, and quadblock.tcl judges the periods
* from there. One small run a case took half the time of all cases in one netlist.
* Steps of 0.35 and 0.7 ps read within 0.05 degrees of each other, and 1 ps read
* 0.3 degrees low.
.option method=trap reltol=1e-3 klu
.control
let index = 0
foreach swing 0.5 1.3
  foreach phase 0 90 180 270
    foreach fin 28.5e9 30.75e9 33e9
      alterparam swing = $swing
      alterparam phase = $phase
      alterparam fin = $fin
      reset
      save v(outip) v(outin) v(outqp) v(outqn) v(xdut.drivep) v(xdut.driven)
      tran 0.7p 0.55n 0 0.7p
      let index = index + 1
      set case = "$&index"
      let wave_i = v(outip) - v(outin)
      let wave_q = v(outqp) - v(outqn)
      let wave_drive = v(xdut.drivep) - v(xdut.driven)
      wrdata i$case wave_i
      wrdata q$case wave_q
      wrdata drive$case wave_drive
      echo "case $case: $swing V peak, third harmonic at $phase deg, $fin Hz"
      destroy all
    end
  end
end
.endc
.end
