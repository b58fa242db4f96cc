Design failures
===============

Each note gives what failed, its cause and the fix. Figures come from the
schematic at the corner named, unless the note names the extracted core.

Bias mirror collapsed at slow_cold
----------------------------------

The divide bench stopped with "timestep too small" in the bias block at
slow_cold. The pmos mirror's diode node had fallen to 0.13 V, so the npn
that feeds it was saturated and every mirrored current was wrong. The hv
pmos diode (4 um) needed more gate drive at ss, -20 C and 1.71 V than the
supply leaves. Each hv enable switch also dropped 175 mV in the emitter of
its own leg. The pmos devices were made four times wider, and one enable
switch now sits under all the npn legs, so that their emitters share one
voltage and the ratios hold. The diode node now sits at 0.44 V at
slow_cold and 0.62 V at typical.

Latch load saturated when cold
------------------------------

The bench load stopped ngspice at its first time point at slow_cold. Its
npn tail sink had 0.23 V across it, because the latch stacks a clock pair
and a track pair on 1.8 V. The tail is now a 200 ohm rppd, which needs no
saturation margin.

Bank plates above the lv limit
------------------------------

The stress bench measured 1.59 V from an off plate to ground at code 0
(slow_cold), above the 1.32 V limit. The plates were biased at voff, one
Vbe (0.83 V when cold), and an off plate follows nearly the whole
single-ended tank swing through its MIM capacitor. voff is now 100 uA into
5 kohm (0.5 V), and the plate pull-ups are 220 kohm so that the on plates
load it little.

Bank gate oxide at fast_hot
---------------------------

With the gates fed at vddl, the stress bench measured 1.42 V from a bit 0
gate to its plate at fast_hot, code 7, because an on plate swings up to
0.23 V below ground. The gate feed is now a divider to 0.8 vddl (1.01 V at
fast_hot). The lower drive raised the switches' on-resistance, and at
slow_hot the oscillator with code 5 then gave only 46 mV at 57 GHz. The
floating switch went from 5.2 to 8 um a unit and the plate pulls from 1.5
to 2 um, after which the weakest trimmed input gave 311 mV at slow_hot.

Bank gates lifted by the tank
-----------------------------

With code 7 the stress bench measured 1.58 V on a switch gate, 0.44 V above
vddl. The gate is fed through 22 kohm, so the tank's common-mode swing
coupled through the on switch set its RF voltage. Each bit now has a MIM
capacitor from its gate to vss.

Injector collector-base forward at slow_cold
--------------------------------------------

The stress bench measured 0.79 V forward on Q3's collector-base junction at
slow_cold, against a budget of 0.5 V. The injected current at fin swings
node P by about 0.3 V on its own capacitance, and P sat only 0.6 V above
ground. The drive was cut (cin 4 um to 3 um) and vbase raised from
vcc - 0.15 V to vcc - 0.1 V, which gave 0.54 V. The cut drive left the
lock range at 4.1 % at slow_hot, below the specification's 5 %, so cin went
back to 4 um and vbase up to vcc - 0.05 V. The lock range is now 5.9 % at
slow_hot, and Q3 is forward by 0.64 V at slow_cold. That stays a miss of
the plan's budget, which is not a limit of the specification. A lower tank
Q with 10 % more tail current was also tried and gave 5.55 % at slow_hot,
so it was not kept. Once the fixed MIM loaded the tank's common mode
and the input MIM went to 2.9 um, the stress bench measured 0.36 V at
slow_cold on the extracted core, inside the budget.

Too little injection at 85 C
----------------------------

With cin at 4 um the lock range was 5.9 % at slow_hot against 9.3 % at
typical. The trim bench then found that the middle code's window at -20 C
started above the window of its lower neighbour at 85 C, so an input near
their handover (58.35 GHz at slow_cold) locked with neither temperature's
code. The injector ran ten emitters at 0.55 mA each, half its peak-fT
density, and its fT fell further when hot. It now runs six emitters at
0.9 mA each, fed from a 920 uA reference. That also takes 40 % of Q3's
capacitance off node P, so more of the injected current reaches the pair.
The lock range rose to 7.7 % at slow_hot and 11.8 % at typical.

Lock window below twice the free-running frequency
--------------------------------------------------

With the first injector drive (cin 4 um) and Gear integration, the middle
code ran free at 30.70 GHz at typical but locked from 54.96 to 63.01 GHz,
so the window's middle lay 4 % below 2 f0. A window centred on 2 f0 would
have put its upper end above the real one. The trim procedure now places
each window at 2 f0 (1 + s - w/2) to 2 f0 (1 + s + w/2). With trapezoidal
integration and the present bank the windows lie between 0.6 % below 2 f0
(fast_hot) and 2.0 % above it (slow_cold). Until the model is
characterised, s = 0.013 and w = 0.085 are taken from the narrowest
corner, slow_hot.

Runs stalled on noise breakpoints
---------------------------------

Runs at slow_cold, at 85 C, at typical near 65 GHz and in two mismatch
samples stopped with "timestep too small" in the pair or the bias. Every
stall fell on a sample time of the trrandom noise source (1.9 ns and
2.64 ns with 2 ps samples), where ngspice met two breakpoints very close
together. The same deck ran through with the noise removed. Moving the
sample time to 2.0137 ps cleared that deck, but a stress run then stopped at
1.2203 ns, a noise sample 0.3 ps after an enable edge. The start-up noise
is now a multisine with seeded phases, which sets no breakpoints, sized to
the same density from .noise. The benches also moved from Gear to
trapezoidal integration (reltol 1e-4), which adds no numerical damping to
the tank. The timestep row checks that the lock edges do not depend on the
step.

Bank gate oxide with the gates at vddl
--------------------------------------

The code pins became pure gate loads, so each on switch's gate sits at
vddl. The stress bench then measured 1.367 V from bit 0's plate to its gate
at fast_hot, -20 C, code 7, above the 1.32 V limit. The on plate swung
0.135 V below ground, about half of it the tank's common mode at fin
coupled through the plate MIM past the weak plate pulls, and half the
differential swing across the switch. The pulls now tie an on plate to
vlow, a 0.2 V rail from the bias block with a 14 um MIM bypass, and the
gate MIM of each bit grows with its width. The stress bench then measured
1.297 V, now from a bit's gate to vss, at the same corner.

Tail current rose by half under drive
-------------------------------------

With the lower common-mode impedance, the power bench measured 8.08 mA of
tail current locked at 0 dBm against 5.40 mA without drive at typical, a
49 % rise against the plan's 25 %. Q3's base took about an eighth of the
pin swing and rectified it. The input MIM went from 4 um to 2.9 um, which
gave a 24 % rise and 23.6 mW, and the lock range at slow_hot fell from
15.75 to 12.95 %, still above the specification's 5 %. A 3 um MIM, and a
3 um MIM with 5 um pair coupling, were also run. The first gave a 26 %
rise. The second cut the lock range at slow_hot to 8.62 %, so it was not
kept.

Run stopped at its last time point
----------------------------------

The stress bench's cycle_code0 run at ff, 1.89 V, -20 C with wcs
passives stopped with "timestep too small" in the pair at exactly its
4.8 ns stop time, after every measure had been taken. Away from the start
and from source breakpoints every step is exactly the 0.2 ps maximum, so a
stop time on that grid is reached a few hundred ulps short, and ngspice
tries one more slice of about 1e-21 s. A deck with its stop on the grid
reproduced the stall in Q1, and any last slice of 1 fs or less failed at
that corner. Each ramp after a breakpoint adds 0.3 ps, so the grid sits
half a step off the breakpoints. Every transient now ends a ninth of a step
after its nominal stop, which no sum of tenths and powers of two of the
step can reach, and the reproducing deck and the stress bench at that
corner then ran through.

Extracted run three times slower than the schematic
---------------------------------------------------

The first drawn core drew each bank bit as one to four unit cells, each
switch with five fingers. Magic lists every finger as its own MOS
instance, so the extracted core held 51 PSP instances and about 300 wiring
capacitors, and one 3.6 ns run took 65 s of CPU against 24 s on the
schematic. The whole sign-off would have taken 330 to 400 CPU minutes
against a budget of 200. Each bit is now one device of each kind, scaled
by width and MIM area, and the bank is packed beside the pair.

Fixed MIM re-size shorted the injector base
-------------------------------------------

Re-sizing the fixed MIM from 8.45 to 7.1 um for the extracted core made LVS
find one net where the schematic has three: the injector base b3 and both
pair bases. The layout script placed the input divider from the fixed MIM's
bottom edge, so the smaller MIM lifted the divider's b3 line across the pair
bases' Metal3 lines. The divider now sits against a fixed slot of 8.45 um
(CFIX_SLOT), so a re-size of the fixed MIM moves nothing else.

Bench probes missed the extracted core's nets
---------------------------------------------

On the extracted core the stress and power benches stopped with "RHS
invalid", because they probed nets and devices by their hierarchical names
(xdut.xcore.xbank.xb0.platep). The extraction is flat and writes them as
xbank_xb0_platep. The benches now name every net and device inside the core
through sim::inner, which reads the core's netlist and picks the form.

Whole sign-off over its CPU budget
----------------------------------

The whole sign-off on the extracted core takes more than its budget of 200
CPU minutes. Drawing each bank bit as one device cut an extracted 3.6 ns
run from 65 s to 33 s of CPU. Shorter free-running runs and two stress runs
a point instead of four followed, and the first whole run on a clean clone
still took 225 CPU minutes in 35 minutes of wall time, eight jobs at a time.
Four jobs at a time took 216 CPU minutes in 55 minutes, so the parallelism
was set back to the sign-off's default. The cost stays listed in
signoff/pending.

Lock runs judged in the free-running window
-------------------------------------------

Two whole sign-offs failed trimmed_lock at slow_hot, with 57.0 GHz on code 5
at 15.3 deg, after the lock window and the free-running window became bench
settings. sim::divider read the window's defaults as namespace variables and
then set its options with dict with, which wrote a free-running run's 1.0 to
2.1 ns window back into them. Every later run of that bench was then judged
from 1 ns, before a run near its window's edge had settled. The defaults are
now taken by value, and tests/sim.test checks that a free-running run leaves
the next run's window at 2.5 ns. An earlier reading blamed a move of the
lock window to 2 ns, which was undone at the same time.

Model lock width too wide
-------------------------

The first timed model used the width (2/pi)(Iinj/Iosc)/Q alone, with Q from
an ac run of the tank (pair bases at ac ground) and Iinj/Iosc from the fin
component of the tail current in a locked run at 0 dBm. On the extracted
core it gave 17.2 to 18.6 % of input range against 11.8 to 14.9 % from the
transistors at code 3, and its upper edge at typical fell 1.3 GHz outside
the transistors' edge. The error was worst at slow_hot, where the formula
gave its widest window (Q 3.5) while the transistors gave their narrowest.
Only the tank swing in the same locked run followed the ratio (0.58 V at
slow_hot, 0.76 to 0.86 V elsewhere). The model now scales the width by
k = 0.23 + 0.73 A/V, a line fitted through the four corners that leaves
k within 0.04 of each. The tank's Q, the tail's fin component and the
pair's own fin current were each tried as the cause and none tracked it.

Slow start taken for no oscillation
-----------------------------------

The model bench stopped at slow_hot, where code 6 reached only 11 mV of
output by 1.8 ns, still growing from 4 mV at 1 ns, and the free-running run
refused it against the 50 mV lock threshold. A free-running output now
counts as oscillating when its last 0.2 ns peak above 2 mV. A tank that
cannot oscillate (the coil fault) stayed below 0.6 mV there. Code 7 at
slow_hot stayed near 1 mV and does not free-run at all, so the model bench
reports it as such and model/parameters.txt gives it no f0 there
(signoff/pending, code7_start). These figures are from the extracted core.

Run cost over budget with the model bench
-----------------------------------------

The first whole run with the model bench and both circuit faults passed
every row but took 228 CPU minutes in 37 minutes of wall time, eight jobs
at a time, against the budget of 200. Seeding the edge searches from the
model had cut the lock-range bench from 15 runs a point to 8 to 10, but the
model bench added 15 to 17 runs at each corner. The trim (23 to 25 runs a
corner) and the sensitivity bench, which trims too, took over a third of
the total. Free-running runs now count from 1 to 1.8 ns instead of 1.5 to
2.6 ns, the timestep edges are halved to 0.0625 GHz instead of 0.05 GHz, the
sensitivity is bisected to 2 dB instead of 1 dB, and the sign-off runs six
jobs at a time, because a run of the divide bench took 55 s at eight jobs
against 42 s alone. The next whole run, at commit c648868, took 175 CPU
minutes in 34 minutes.

Quadrature error from the shared sink bias
------------------------------------------

The first quadrature stage put every sink (followers, limiter tails and the
limiter base bias) on vquad. Locked at 61.5 GHz with code 3 at typical, the
fundamentals of I and Q were 88.7 degrees apart at the filter outputs but
100.5 degrees apart at the limiter outputs, and the measured phase error was
8.4 degrees. Ideal current sources in place of the limiter tails brought the
outputs to 90.4 degrees, and an ideal source with 25 fF of collector
capacitance still gave 90.1 degrees, so the tails' own capacitance was not
the cause. The tails' collectors carry a ripple at fin whose phase follows
each limiter's own signal, and through the sinks' collector-base capacitance
and the shared, undecoupled vquad it modulated the other limiter's tail. A
MIM on vquad alone did not cure it. Each sink group (followers, I, Q) now
takes its bias through its own 1 kohm and 150 fF from vquad.

Followers slewing on the filter
-------------------------------

With 310 ohm in the filter the drive at the filter input carried 6 % of third
harmonic against 2 % at the tank, and the limiters turned the difference
between the harmonic on I and on Q into 3 to 4 degrees of phase error. The
filter's input draws up to 3 mA at the tank's peak, more than the 2.4 mA
follower sinks, so each follower cut off on the falling edge. Lifting the
collectors of the followers to 2.4 V changed nothing, which ruled out
saturation. The filter is now 620 ohm with half the capacitance and the
followers sink 3.2 mA, which brought the drive's harmonic to 3.7 %.

Limiter swing at slow_hot
-------------------------

With one limiter after the filter, I and Q reached 356 and 367 mV at
typical but only 166 mV at slow_hot, against the 250 mV limit. The tank
swing is 566 mV there against 881 mV at typical, and the filter with its
limiter load leaves about a quarter of it, so the limiter's input was 85 mV
and it never switched fully. A larger load resistor or coupling MIM gained
less than 10 %. An amplifier of 1 mA with 400 ohm loads now sits before each
limiter, DC-coupled into its bases, which raised slow_hot to 276 mV.

Loads moved the quadrature with floating Q inputs
-------------------------------------------------

The filter's joined Q inputs were held only by the 4 kohm returns. With them
floating, the outputs do not see equal source impedances, so equal loads no
longer keep exactly 90 degrees. A larger amplifier input moved I against Q
by 1.5 degrees at the limiter bases, and 5 fF across each pair of bases moved
the error from +3 to -2 degrees between corners. A 220 fF MIM now holds the
joined inputs at ac ground. At 61.5 GHz with code 3 the phase error became
2.15 degrees at typical, 1.20 at slow_hot, 0.58 at slow_cold and 2.35 at
fast_hot, with 0.26 dB of imbalance at most and 276 mV of swing at least.
With the bias feed of the next note these became 1.41, 1.42, 0.00 and 1.90
degrees, 0.25 dB at most and 294 mV at least, at 48.6 mW in all at typical.

Quadrature stage late after wake-up
-----------------------------------

The first quadrature-mode wake-up at 61.5 GHz and typical stopped the trim
bench, because the I output peaked at 3.3 mV in the window from 3 ns. vquad
was mirrored from pg, the gate line of every pmos mirror in the bias, which
only starts to fall once iref has charged its 100 fF (about 1 ns) and then
settles by about 3 ns, and 250 uA then had to charge 450 fF of sink bias
filters. vquad reached 0.62 V of its 0.86 V at 3 ns. vquad now comes from an
npn leg of its own on iref, gated by an hv nmos on quad in its emitter, into a
small pmos diode mirrored 4.5 times into two emitters, and the filters are
40 fF. The wake-up then gave 2.25 degrees and 523 mV from 3 ns, against 1.41
degrees and 538 mV in steady state.

Wake-up late at slow_hot with the quadrature stage
--------------------------------------------------

The first whole run with the quadrature stage failed wake_lock at slow_hot,
16.09 degrees of drift in the window from 3 ns against 4.31 degrees before.
The stage's followers, off in that run, add about 9 fF a side to the tank and
moved every code's f0 down by 1.6 %. The trim, which works at 27 C and 1.8 V,
still picked code 2 for 61.5 GHz, but at slow_hot code 2 then ran free at
30.01 GHz, so 61.5 GHz lay 1.5 GHz from its centre instead of 0.4 GHz, and
the oscillator pulled in more slowly. Shrinking the drawn core's fixed MIM
from 7.1 to 6.65 um broke the TopMetal1 spacing near the input divider in the
layout script. The coil was cut instead from 200 to 194 pH at the same Q,
which brings every code's f0 back to within 0.4 % of its value before the
stage. This note comes from the trim bench of that whole run, on the
extracted core with the bias, buffer, quadrature stage and coil as
schematics.

Run cost over budget with the quadrature stage
----------------------------------------------

The first whole CI run with the quadrature stage, at commit be257e6, passed
every row and both configurations but took 298 CPU minutes in 56 minutes of
wall time, against the budget of 200. The stage's 19 npn devices sit in
every run, also with quad low, and a 3.6 ns run at typical grew from 42 s to
52 to 59 s, and to about 70 s in quadrature mode. The trim bench alone went
from 51 to 103 minutes of ngspice. The cuts made with the stage (the lock
window from 2 ns, free-running runs to 1.5 ns, the sensitivity search to
4 dB) were far from enough. The next two notes give what followed.

These notes come from single 3.6 ns quadrature-mode runs at 61.5 GHz and 0 dBm
on the extracted core, with the bias, buffer, quadrature stage and coil as
schematics, made while the stage was sized and not kept.

CI stopped with six jobs on fewer cores
---------------------------------------

The CI run of commit 13f9326, which changed only documents after be257e6,
exited with code 2 after 3467 s. The part of its log that was kept shows
gonlock_core passing and then the pending list, so the gonlock run's failed
item was not seen. In the whole run of be257e6 on this machine the trim bench
took 1722 s at fast_hot, 96 % of the 30 minutes that signoff gives one bench
at one corner, with six jobs on eight cores. The Makefile started six jobs on
any machine, and on two cores each bench would share its core with two others,
so the trim bench would pass that limit at every corner. The job count now
follows the cores, at most four, and the cuts in the next note took the trim
bench at fast_hot to 817 s.

Run cost cut with the quadrature stage
--------------------------------------

The stage makes every run dearer, also with quad low. A 3.1 ns run at
61.5 GHz and typical took 44.7 s with the stage and 31.1 s with its instance
taken out of a copy of the netlist (1012 equations against 621), and nearly
all of the difference is the evaluation of its 19 npn devices. The devices
stay, so the runs were cut where no judgement gets easier.

* Runs that only decide lock (the edge searches, the trim's handover probes,
  the divide, core and sensitivity runs) are judged from 1.5 ns and end at
  2.6 ns. The 120 lock-window decks of the be257e6 run (trim, lockrange and
  model at every corner, and lockrange's four seeds) were rerun with the output saved from
  0 ns. Every decision read the same from 1.5 ns as from 2 ns, except the
  upper edge at slow_hot, where 62.434 GHz locked only from 1.8 ns, and no run
  that was unlocked from 2 ns read as locked from any earlier start. slow_hot
  at 57 GHz with code 5, which once settled late, drifted 13.1 deg from
  1.2 ns, 9.8 deg from 1.3 ns and 1.7 deg from 1.5 ns. The swing still fell
  from one window to the other (323 mV against 315 mV in the slow_hot
  quadrature run at 66 GHz), so the runs that give a swing, power or
  quadrature figure keep the window from 2 ns.
* Transients use KLU. The same run took 37 s against 40 s under Sparse 1.3,
  with outputs within 5 nV.
* lockrange and timestep take the model's edges from model/parameters.txt
  instead of running the model's block runs, the model bench runs code 3's
  free-running run alone in CI, and the sensitivity bench no longer runs
  0 dBm, which the trim bench runs with the same code.
* Jobs share the machine less. On eight cores a run took 21 % more CPU with
  four running at once than alone, 31 % with six and 40 % with eight.

The whole CI run of commit 4f3a4f3, held to two cores of this machine, then
took 152 CPU minutes in 77 minutes of wall time, and passed both
configurations.


Quadrature phase error at a crossed corner
------------------------------------------

make crossed at commit fe9567a, on the extracted core with the bias, buffer,
quadrature stage and coil as schematics, gave 3.31 deg of quadrature phase
error at ss with bcs passives, -20 C and 1.71 V, against the 3 deg that
quad_phase holds at the locked corners (worst 2.40 deg). The bcs passives
lower both the rppd and the MIM of the polyphase filter by about 10 %, which
moves its poles up by about 20 % against fin/2, and the slow transistors
give the amplifiers less gain to restore the swing. No run has yet split the
two causes. It is not fixed, and stands in signoff/pending
(quad_phase_crossed).

Wake-up with a strongly coupled coil
------------------------------------

make coils at commit fe9567a, on the extracted core with the bias, buffer,
quadrature stage and coil as schematics, coupled the coil's halves at
k = +0.5, which keeps 194 pH differential but lowers the common mode from
48.5 to 16.2 pH. At slow_hot the wake-up drifted 10.03 deg from 3 ns against
4.37 deg at k = -0.15, and the quadrature-mode wake-up was not locked by
3 ns and kept 3.6 to 3.8 deg of phase error from 4 ns. The common-mode
inductance sets the impedance that the tail's fin current meets at the tank,
so the coupling changes the injection, but no run has yet measured how much
of the later pull-in comes from it. The macro is signed off with k = 0, and the datasheet asks for a coil
whose halves couple at k = 0 or below. The design is not changed for it, and
it stands in signoff/pending (coil_coupling).

Buffer sinks above BVceo
------------------------

The stress bench at fast_hot, -20 C and 1.89 V measured the buffer sinks
(npn13G2, Nx = 10) at 1.53 V of Vce while carrying 2.16 mA, above the
npn13G2's open-base BVceo of 1.4 V. A DC sweep of one sink with its own
emitter degeneration and about 400 ohm at its base put the reversal of its
base current, where weak avalanche cancels it, at 1.66 V at 2.2 mA and
1.57 V at 0.8 mA (bcs, -20 C). A sink's collector follows the output over
twice the tank's single-ended swing, from 0.45 to 1.52 V at ff, -20 C with
code 0, while the output trough left it only 0.31 V at slow_cold. These
were tried and dropped:

* A resistor between the output and each sink, or more emitter
  degeneration, moves the trough down with the peak, and slow_cold had no
  room for it.
* A cascode on each sink needs two saturation voltages at the trough, about
  0.5 V, against 0.31 V.
* A lower collector supply for the followers saturates them at the tank's
  peak, where they already stand at 0.31 V of Vce.

The sinks are now npn13G2v (Nx = 4, le = 5 um), whose model card is rated
to 2.5 V of Vce and whose base current did not reverse below 2.4 V in the
same sweep, with the vbuf reference made of the same device (Nx = 1,
le = 1.6 um) so that the sinks carry 2.37 mA at typical, as before. They
load each output with 29 fF against 24 fF and fall more slowly into the
trough. In the whole CI run of commit 3fca0a4, on the extracted core with
the bias, buffer, quadrature stage and coil as schematics, the lowest sink
Vce at slow_cold rose from 0.319 to 0.344 V against the run of 4f3a4f3,
output_swing at slow_hot fell from 467 to 459 mV, and in the stress bench
the followers' Vce peak fell from 1.437
to 1.402 V, reached once in the first cycles of a run that starts enabled.
A probe of the same stress deck put their peak at 1.35 V after its disable and
re-enable.

Whole CI over its CPU budget with four jobs
-------------------------------------------

The whole CI run of commit 3fca0a4 on all eight cores of this machine, four
sign-off jobs at a time, passed in 54 minutes but took 203 CPU minutes,
over the budget of 200. The same commit held to two cores, two jobs at a
time, took 185 CPU minutes in 94 minutes and printed the same figures.
Jobs that share a machine each run slower (the trim points took 1226 to
1335 s of ngspice against 968 to 1081 s), and both runs took about 25 % more
ngspice time than the runs of commit 4f3a4f3 with the same run counts, of
which the buffer's npn13G2v sinks account for about 3 %. `make check` now
runs at most two sign-off jobs.

Third harmonic in the quadrature phase
--------------------------------------

Driven alone with 3 % of third harmonic at 1.3 V peak, the quadrature stage
reached 3.1 deg of phase error at typical and 3.3 deg at fast_hot (quadblock
bench). The error was already in the zero crossings of the filter outputs,
which carried 5.3 % and 3.9 % of harmonic on I and Q, and the amplifiers and
limiters kept it. Two Nx=10 sinks a side put 47 fF on each drive node, so
the followers slewed and the drive carried up to 6 % where the tank carried
3 %. The sinks are now two Nx=2 a side at 0.65 mA an emitter behind 32 ohm
(13 fF on the drive), a 7 fF MIM loads each filter output alike as a
low-pass ahead of the first nonlinear stage, and 600 ohm amplifier loads
make up the loss.

Quadrature npns at the onset of avalanche
-----------------------------------------

The stress bench's reversal sweep put the quadrature sinks (Nx=10 at 1.5
to 1.7 mA) 0.075 to 0.086 V below the Vce at which their base current
reverses, at fast_hot and -20 C, against the 0.1 V that the design keeps.
The limiter base-bias npn passed 1.61 to 1.83 V of Vce at 22 to 40 uA just
after each enable edge, because the MIM on vlimit holds that node at vcc
while vquad rises, and its margin fell to -0.32 V. The denser sinks
reverse later, 32 ohm in their collectors lowers their peak, and the
base-bias device is now an npn13G2v.

Bias settled after the wake-up window
-------------------------------------

At typical the tail current settled at 3.05 ns after the enable edge, vcc -
vbase at 3.23, vvar at 3.72, vlow at 4.37 ns, and voff and the off plates
after 5 ns (bias bench). The iref pin charged from its 100 uA alone, then
200 uA slewed pg over about 130 um of pmos gate, and the rails were
resistors fed from that mirror, with vlow's 2 kohm against its 290 fF
bypass. A MIM now kicks iref up from a buffered enable edge and another
kicks pg down from the inverted edge, the pg feed is doubled, and voff and
vlow are npn13G2v followers on a diode-referenced ladder.

Kick on the enable pin slowed the enable
----------------------------------------

With the iref kick and a wider enable switch hung on en itself, en slowed
through the bench driver's 1 kohm, charge kept flowing into iref for about
1 ns, and at fast_hot every leg ran 10 to 20 % high until 2.5 ns. en now
drives only a small inverter, and a buffer drives the switch gate and the
kick.

Off plates settled in hundreds of nanoseconds
---------------------------------------------

Each off plate hung on 220 kohm of rhigh from voff, a time constant of
about 24 ns, and bit 2's off plate sat at 0.02 V at 3 ns against voff at
0.38 V. The plate resistors are now the shortest rhigh, 1.0 to 2.1 kohm,
scaled with the plate, in both the bank schematic and the drawn core, and
voff comes from a follower.

Small plate resistors pulled up the pull rail
---------------------------------------------

Each on plate passes (voff - vlow)/R into vlow, about 0.73 mA at code 7,
and vlow's follower can only source. With a 2 kohm load vlow was pulled up,
and lv stress reached 1.336 V at fast_hot and -20 C against 1.32 V. vlow now
carries a 400 ohm load and holds 0.20 V at code 0 and 0.23 V at code 7.

Quadrature legs slow from their own feed
----------------------------------------

With the bias repaired, the quadrature currents still settled at 2.98 to
3.61 ns (bias bench at the four corners). Their diode pq took 100 uA from
its own feed, and the stage folded a tail unit through a pmos mirror into
the sinks' reference, whose 80 um of gate its 180 uA slewed after vquad
rose. A kick on pq and a smaller fold gave 2.45 ns at typical, but the
smaller fold's pmos saturated its feed npn. Feeding the legs from pg, which
settles by 1.5 ns, through pmos switches in their drains, dropped 0.4 to
0.5 V in the hv switch even at 64 um, which leaves the mirror in triode at
slow_cold and ran the stage at 63 % of its current. The sinks' reference
now sits in the bias on pq, whose feed is doubled to 200 uA, with a kick
from the inverted enable edge and a pull-up that holds pq at vcc with quad
low.

Runs between blocks lower f0
----------------------------

The runs from the tank to the buffer and the quadrature followers, taken
from a floorplan into the top level, add about 6 fF a side of differential
load on the tank and 7.1 pH in series to each input, which lowered f0 at
code 3 by 1.2 % at typical (30.92 to 30.56 GHz, divide bench). The trim
takes each part's own f0, and model/parameters.txt was regenerated.

A last attempt fed both quadrature legs from pg in both modes and dumped
them to vss through an nmos with quad low, driven by a NOR of quad and enb
that draws nothing while disabled. It costs about 2 mW in normal mode, and
the extra 114 um of gate on pg needed a larger pg kick: with 13 um the rails
and plates slowed to 2.1 to 2.3 ns, and with 17 um every quantity settled
by 1.55 ns at typical and 1.33 ns at fast_hot, but slow_hot took 2.07 ns and
slow_cold 3.97 ns, because the kick that suits one corner overshoots
another. It was dropped, and bias_settle stays unmet.

Quadrature phase under mismatch
-------------------------------

After the third-harmonic repair the quad bench with four mismatch samples
at typical gave 1.48, 1.88, 3.09 and 3.70 deg, against at most 3 deg and
0.33 deg before (whole CI run of commit e508d23, extracted core with the
bias, buffer, quadrature stage and coil as schematics). The same bench
with the 7 fF filter-output loads taken out gave 0.15 to 4.23 deg, and
with the 400 ohm amplifier loads back 1.44 to 3.81 deg, so neither is the
cause. With the 32 ohm collector resistors shorted the samples gave 0.37
to 3.22 deg, and with Nx=4 sinks (twice the current) 1.03 to 3.41 deg, so
the sinks are not the cause either. With every block as its schematic
(signoff sim --schematic) the same bench met the row, 0.68 to 1.57 deg,
with the plate resistors as drawn and with 16 times their area alike. The
miss therefore comes with the extracted core, whose f0 at code 3 sits
lower, or with a mismatch draw that its netlist splits differently; the
two are not yet separated. These probes were runs outside CI on commit
e508d23. The row stays in signoff/pending.

Whole CI over its CPU budget with the larger bias
-------------------------------------------------

The whole CI run of commit e508d23 on two cores took 220 CPU minutes in
113 minutes, against the budget of 200. The bias repair about doubled the
bias block's devices, which every macro run carries, and the trim bench
grew from 67 to 81 minutes of ngspice. The three block benches and a second
DRC of the core add about 8 minutes. No cut was made. The whole CI run of
commit 0b40cc1, on two cores of a faster machine, took 90 CPU minutes in
46 minutes, inside the budget, with the same benches and the longer stress
bench.

Bank gates lifted at each wake-up
---------------------------------

Started from the disabled operating point, the stress bench, on the
extracted core with the bias, buffer, quadrature stage and coil as
schematics, measured 1.370 V from bit 2's gate to vss at fast_hot, 85 C, code 7, and 1.367 V
with the trimmed code 4, against the 1.32 V limit. While the macro is
disabled, vlow, voff and the bank plates sit near 0 V. About 1 ns after the
enable edge they rise by 0.25 to 0.35 V within 0.3 ns, and couple into each
on gate through the gate capacitance of its switch and pulls, about 90 fF
on bit 2. That gate hung on a 9 um MIM (123 fF) and was fed from its code
pin through 26 kohm, so it rose 0.11 V above vddl and stayed up for
nanoseconds. The stress runs had woken the macro after only 1.2 ns off,
before the rails had fallen, and read 1.299 V.

In runs of the same wake-up on the extracted netlist with the devices
resized, the shortest rhigh feed (3.4 kohm) alone gave 1.351 V, because
the code pin's 1 kohm source then sets the time constant, and gate MIMs of
twice the area gave 1.332 V. Each gate MIM now has four times its area (9,
12.7 and 18 um a side), and the feed is the shortest rhigh. The stress bench
now wakes every run from the disabled operating point, and measured
1.298 V at fast_hot, 85 C. The core grew from 6038 to 6149 um2.

npn avalanche margin at the wake-up
-----------------------------------

The same wake-ups, on the same netlists, put Q3 and the quadrature limiter tails past the Vce at
which their base current reverses. While disabled, vbase rises to vcc and
node P follows one weak Vbe below it, so Q3 holds 1.32 to 1.75 V of Vce.
At the enable edge vtail turns Q3 on before node P falls, and Q3 peaks at
1.896 V with 0.095 mA at fast_hot, 85 C, 0.44 V past its reversal. The
limiter tails peak at 1.68 V with 16 uA at the wake-up even with quad low,
and the quadrature sinks at fast_hot, -20 C, with quad low, were still
rising at the end of the run (1.518 V at 49 uA). Every other conducting
npn keeps at least 0.105 V. This is a budget of the design plan rather than
a row, and it is not repaired yet. It is listed in signoff/pending.

Stress bench too costly with a trim at each point
-------------------------------------------------

The first wake-up stress bench trimmed the part at each of its eight points
to find the code for 61.5 GHz, and ran each woken run to 6.2 ns. Its
ngspice time grew from about 8 to 25 minutes in the whole CI run of commit
2210a55 (47 minutes of wall time on two cores of this machine). The last
landing's CI run took about 2.6 times as long as the same work here, so
this one would have taken an estimated 124 minutes there, against CI's 120. The stress bench now takes the trimmed code of each locked
corner from a table in benches/lib/trim.tcl, which the trim bench checks
against its own pick at every corner, and it trims only at a corner that
the table lacks. The runs end at 5.0 ns, 1.6 ns after the second enable
edge, later than the bank gate and Q3 peaks that follow an edge (1.2 and
0.6 ns after it). The quadrature sinks' Vce at fast_hot, -20 C was still
rising at the end of both versions of the run.
