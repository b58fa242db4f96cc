# gonlock

gonlock is an injection-locked divide-by-two prescaler, a hard macro on IHP
SG13G2 for the first divider of a 60 GHz PLL. An npn13G2 LC oscillator runs
near half the input frequency, and the tail transistor under its
cross-coupled pair carries the input. The tail current at fin mixes to fin/2
in the switching pair and pulls the oscillator into lock. The tank is lossy
on purpose, because the locking range grows as (2/pi)(Iinj/Iosc)/Q
(the 65 nm CMOS millimetre-wave injection-locked divider paper, section V.A).
A 3-bit capacitor bank moves the free-running frequency, and a production
trim picks the code for each input from 57 to 66 GHz. With the quad pin high, a
quadrature stage also gives I and Q at fin/2 for the receiver's I/Q mixers.

```
             vcc
              |
         gonlock_coil (194 pH, Q 10 at 30 GHz, centre tap on vcc)
           tankp     tankn
              |         |   tank runs, 1.9 pH a side
   +----------+---------+----------------------+
   | gonlock_core (drawn)                      |
   |  pair: Q1 Q2, bases cross-coupled by Cc   |----> gonlock_buffer ---> outp, outn
   |  shunt rppd across the tank (sets Q)      |      (emitter followers, tapped
   |  fixed MIM from each tank node to vss     |       at the coil side)
   |  bank: 3 bits of cap_cmim, lv switches    |<--- code2..0
   |  varactor: lv pmos, AC-coupled            |<--- vfine
   |  injector: Q3 at node P, AC-coupled <-----|---- rfin
   +------------------^------------------------+
                      | vtail vbase voff vvar vlow  vbuf
                 gonlock_bias  <--- iref, en, quad
                      | vquad, vsinkq, only while en and quad are high
              gonlock_quad (on tankp, tankn): followers, two-stage RC polyphase
              filter driven at its I inputs, amplifier and limiter for each of
              I and Q ---> outip, outin, outqp, outqn
```

## Ports

Every pin but vcc and iref is a gate or well load, so the DC currents below
are leakage. The disabled figures come from the idle bench at fast_hot with
en low, iref gated, code 7, vfine at 1.2 V and quad high, on the extracted
core with the bias, buffer, quadrature stage and coil as schematics
(`signoff run signoff/gonlock.toml`, the last CI run). Change quad only while
en is low, because a change while enabled has not been run on the
transistors.

| Pin | Direction | Level | Function | DC current |
|---|---|---|---|---|
| vcc, vss | supply | 1.71 to 1.89 V | Main supply and ground | 13.87 mA enabled at typical, 27.44 mA in quadrature mode, 0.024 uA disabled |
| rfin | input | 0 dBm from 50 ohm, 57 to 66 GHz | Divider input, AC-coupled inside | none |
| outp, outn | output | about vcc - 0.9 V common mode | fin/2 into the next stage's CML latch | into the latch's AC coupling |
| en | input | vddl logic (1.14 to 1.26 V) | High enables every bias path | 0.000 uA |
| code2, code1, code0 | input | vddl logic | Bank code. A set bit switches capacitance in, so the frequency falls as the code rises | 0.013 uA or less each |
| vfine | input | 0 to 1.2 V | Fine tune, held at 0.6 V in every bench | 0.000 uA |
| iref | input | 100 uA into the pin, at most 100 fF outside | Reference current, gated by the SoC with en | 100 uA enabled |
| quad | input | vddl logic | High selects the quadrature outputs as well. A gate load | 0.000 uA |
| outip, outin | output | about vcc - 0.3 V common mode | I at fin/2 into its own CML latch | into the latch's AC coupling |
| outqp, outqn | output | about vcc - 0.3 V common mode | Q at fin/2, lagging I by 90 degrees, into its own CML latch | into the latch's AC coupling |

## Blocks

Each block is a hand-written SPICE subcircuit in spice/, with the reason for
each size beside its device. The core is drawn by layout/gonlock_core.py.
signoff/gonlock.toml gives the core its layout key (build/gds/gonlock_core.gds),
so every row of the macro, the lock edges, swings and stress included,
simulates the core's extraction, with the bias, buffer, quadrature stage and
coil as schematics.

| Block | File | Contents |
|---|---|---|
| gonlock | gonlock.sp | Top level: coil, tank runs, core, bias, buffer, quadrature stage and the runs between blocks |
| gonlock_core | gonlock_core.sp | Pair, injector, bank, varactor, a 425 ohm rppd tank shunt and a 77 fF MIM from each tank node to vss |
| pair | gonlock_pair.sp | npn13G2 Nx=4 pair, 54 fF MIM base coupling, 2.2 kohm rppd base bias from vbase, 151 fF vbase bypass |
| injector | gonlock_injector.sp | npn13G2 Nx=6 tail at node P. A 13 fF MIM from rfin and a 14 fF MIM to vss divide the drive at its base |
| bank | gonlock_bank.sp | Bits of 26, 51 and 102 fF MIM a side, each with one floating sg13_lv switch (1, 3 and 5 fingers), two plate pulls to vlow, a 2.1, 1.5 or 1.0 kohm rhigh from each plate to voff, and a gate fed from its code pin through 3.4 kohm and held by a 9, 12.7 or 18 um MIM to vss |
| varactor | gonlock_varactor.sp | sg13_lv pmos, well and channel on vfine, gates AC-coupled and biased from vvar (0.6 V) |
| gonlock_bias | gonlock_bias.sp | npn mirror from iref under one hv enable switch driven by a buffered en, MIM kicks from the enable edge on iref, pg and pq, an hv pmos mirror (400 uA feed), vtail (920 uA reference, heated like the injector), vbase (vcc - 0.05 V), voff (0.4 V) and vlow (0.2 V) from npn13G2v followers, vvar (0.6 V), vbuf (250 uA into an npn13G2v), and from a 155 uA leg of its own that quad switches, vquad (380 uA into two emitters) and vsinkq (710 uA into one emitter, the quadrature sinks' density) |
| gonlock_buffer | gonlock_buffer.sp | Two npn13G2 emitter followers, 2.4 mA each from npn13G2v (high-voltage) sinks on vbuf with 80 mV of degeneration |
| gonlock_quad | gonlock_quad.sp | Two npn13G2 followers on the tank, each with two Nx=2 sinks (2.6 mA) on vsinkq behind 32 ohm, a two-stage RC polyphase filter of 620 ohm rppd and 8.9 and 7.9 fF MIM driven at its I inputs, its joined Q inputs held at ac ground, a 7 fF MIM on each filter output, and for each of I and Q an npn13G2 amplifier (1 mA, 600 ohm) and limiter (2.4 mA, 250 ohm). Every sink group takes its reference through its own RC |
| gonlock_coil | gonlock_coil.sp | 194 pH differential, Q 10 at 30 GHz and 27 C, tc1 = 3.9e-3, 6 fF a side, halves uncoupled (k = 0), so 48.5 pH common mode. It was 200 pH before the quadrature stage loaded the tank |

A set code bit switches its capacitance in, and code 3 is the middle code.
At typical, code 0 runs free at 33.87 GHz (67.7 GHz of input), code 3 at
30.66 GHz (61.3 GHz) and code 7 at 27.28 GHz (54.6 GHz), from the trim
bench's free-running runs in the last CI run. The fixed MIM was sized on the
extracted core, which ran 6 % below the schematic with the first MIM, and
the coil was cut from 200 to 194 pH when the quadrature stage's followers
added about 9 fF a side to the tank (doc/failures.rst). With each code's
own width from the model, the trim leaves 57 and 66 GHz at least 2.69 GHz
inside the windows that hold them at every corner, and the judged windows
overlap by 4.37 GHz or more. The runs between blocks lowered f0 at code 3
by about 1.2 % at typical (divide bench, 30.92 to 30.56 GHz on the extracted
core with the other blocks as schematics, a run outside CI), and
model/parameters.txt was characterised again with them (`make model-params`
on the circuit of commit 2e2072a).
The fixed MIM goes from each tank node to vss rather than across the tank,
so it also loads the tank's common mode, which the pair drives with the
tail current at fin. The common-mode impedance is about 11 ohm at 61.5 GHz
(the divide bench prints it at every corner), against 37 ohm in the first
cut, and that raised the lock range and the output swing. An off bank
plate sits at voff and follows the tank through its MIM, while an on plate
is held at vlow. Each plate is biased through the shortest rhigh (1.0 to
2.1 kohm), so that an off plate reaches voff within the wake-up, and voff
and vlow come from npn13G2v followers that can charge about 0.4 pF of off
plates at code 0. At each enable edge, MIM kicks from a buffered enable
put most of the charge on iref, on the pmos mirror line pg and on the
quadrature line pq, so that the lines do not wait for 100 uA to slew them. Every path from vcc to vss passes a device that en turns
off, and the nodes that rise to vcc while disabled (vbase, the follower
bases) touch only hv or npn devices.

The core is drawn from the kit's PCells by layout/gonlock_core.py, which
`make layout` runs. It is 6149 um2. The pair, the bank bits and the
varactor are mirrored about the tank's axis, the injector sits on the axis
under node P, and each bank switch sits on the axis between its plates.

![Drawn core](doc/gonlock_core_layout.png)

The coil is defined at the core's tank pins. The pair's collectors are
8.5 um below the pins, but the bank hangs 24 to 60 um down a TopMetal2 bus,
so gonlock.sp carries 1.9 pH a side of run inductance, worked out from the
drawn lengths by the formula beside it. gonlock.sp also carries the runs
between blocks from a floorplan of the four blocks (the buffer west of the
coil's leads, the quadrature stage east of them): 7.1 pH and 1.6 fF a side
with 1.75 fF across from the tank to each of the buffer and the quadrature
followers, and 2 fF a side with 2.1 fF across from each output pair to its
pins. The block schematics no longer carry these loads, and the block
benches place the same runs. The coil's coupling k is a
parameter of its subcircuit. `make coils` reruns the lock range, swing and
stress at k = -0.15 and +0.5 (doc/coil_variants.rst), and `make crossed`
runs the benches at five crossed corners (doc/crossed_corners.rst). Both
records were made on the extracted core, with the bias, buffer,
quadrature stage and coil as schematics: the coil variants at commit
fe9567a, and the crossings at commit e508d23 with the trim and power
benches only. At the crossings every trim row held except the quadrature
phase error, 3.08 deg at ss with bcs passives and -20 C, and the quadrature
power reached 52.42 mW at ff with wcs passives and -20 C against a limit set
at typical. The buffer sinks kept 0.31 V at the output trough there, inside
the plan's 0.3 V. With the coil's halves coupled at k = +0.5, wake_lock and
the quadrature wake-up missed at slow_hot. Each miss stands in
signoff/pending.

## Timed model

model/gonlock.sv is a timed SystemVerilog model of the macro for chip
simulation, at 1 fs resolution in Icarus Verilog and Verilator. It takes
rfin, en, code and quad, and drives outp, outn, outi and outq as logic. It measures fin from
rfin's rising edges. Inside its lock window it toggles outp on every rising
edge of rfin, so it runs at exactly fin/2. Outside the window it beats at the
pulled frequency fin/2 + sign(d) sqrt(d^2 - dL^2), with d = f0 - fin/2. When
rfin stops for two periods it runs at f0, and with en low both outputs sit
low. With quad and en high, outi follows outp, and in lock outq toggles on
rfin's falling edges, so Q lags I by a quarter period. Outside the window Q
lags I by a quarter of the pulled or free-running period. With quad or en low,
outi and outq sit low. The one-sided output range is dL = f0 w / 2 with the relative input
width of code c

    w(c) = k(c) (2/pi) (Iinj/Iosc)(c) / Q(c),   k(c) = 0.23 + 0.73 A(c) / 1 V

where A(c) is the tank's differential swing in lock at that code. The factor k
is the correction that the transistors show: the plain formula gave windows 19
to 58 % too wide against the extracted core's edges at code 3 in the model
bench's runs, the most at the lowest swing (doc/failures.rst). Each code takes
its own Q, Iinj/Iosc and A, because the bank moves all three: at typical Q runs
from 5.6 at code 0 to 3.5 at code 7, and A from 1.15 to 0.61 V. Where they are
not given, a code takes code 3's.

Its parameters come from block runs of the extracted core at each corner,
made by the model bench (benches/model.tcl): f0 from free-running runs, Q from
an ac run of the tank with the pair's bases held at ac ground, and Iinj/Iosc
and A from a locked run at twice f0 and 0 dBm, where Iinj is the fin component
of the tail transistor's collector current and Iosc its mean. In CI the bench
runs code 3 alone. Under `make model-params` it runs every code that
free-runs. The bench then finds the model's edges at code 3 in
Icarus (model/gonlock_edges.sv), walks the transistors' edges to 0.25 GHz
from them, and prints the larger edge error as model_agreement's figure.
`make model-params` runs it at every corner and writes
model/parameters.txt, which the trim reads. The lock-range and timestep
benches start their edge searches from the model's edges in the same way.

| Parameter | Meaning |
|---|---|
| F0_CODE0_GHZ to F0_CODE7_GHZ | Free-running output frequency of each code |
| Q | Loaded tank Q at code 3 |
| ETA | Iinj/Iosc at 0 dBm at code 3 |
| SWING_V | Differential tank swing in lock at code 3, V peak |
| Q_CODE0 to Q_CODE7 | Each code's loaded tank Q, Q unless set |
| ETA_CODE0 to ETA_CODE7 | Each code's Iinj/Iosc, ETA unless set |
| SWING_V_CODE0 to SWING_V_CODE7 | Each code's swing, SWING_V unless set |
| SHIFT | Relative shift of the window's centre from 2 f0, 0 in every corner's set |

At slow_hot code 7 does not free-run (its output stays near 1 mV)
and code 6 starts slowly, so model/parameters.txt has no f0 for code 7
there. The trim never picks code 7 for 57 to 66 GHz on an ss part.

`make model-test` runs the model's testbench (model/gonlock_tb.sv) in Icarus
and in Verilator: lock inside the window, beats on both sides, free-running
before and after the input, every code, en low, quadrature in lock and
outside it with Q lagging I by a quarter period, quad low, en low with quad
high, and a reset case in Icarus with quad set that fails on any unknown
output.

## Trim

The production trim (trim/gonlock_trim.py) takes the free-running frequency
of each code, measured at 27 C and 1.8 V with injection off. It gives each
code the input window 2 f0 (1 + s -+ w/2), with that code's own w from its
narrowest corner in model/parameters.txt (the columns width_code0 to
width_code7) and that corner's s, which is 0 at every corner. A part is
rejected when 57 or 66 GHz lies less than 0.5 GHz inside the window that
holds it, or when two windows that the pick passes between from 57 to 66 GHz
overlap by less than 0.5 GHz. Each input gets the code whose window holds it
with the most margin. With unequal widths a narrow window can lie inside a
wider one and never be picked, so the handovers are found where the margins
of any two windows are equal, not only between neighbours in frequency.

## Results

Every figure below comes from the whole sign-off run that `make check`
makes (`signoff run signoff/gonlock.toml`), from `bash .ci/run` on a clean
clone at commit 0b40cc1. Every transistor figure is on the extracted core
with the bias, buffer, quadrature stage and coil as schematics, which
signoff reports as "met on the schematic". Its last line for the macro is
SIGNOFF OPEN: 17 of 18 rows and 2 of 2 faults pass, and quad_phase_mismatch,
missed under mismatch (3.69 deg against at most 3), is listed in
signoff/pending. The macro is not signed off. Where a row is
judged at several corners, the worst corner is given. The datasheet
(doc/datasheet.rst) gives the same rows for the SoC team, with the plots.

| Row | Limit | Figure | Worst corner | Source |
|---|---|---|---|---|
| timestep | lock edges move less than 0.24 GHz when the step is halved | 0.062 GHz | typ | extracted core, schematic bias, buffer, quadrature stage and coil |
| lock_typical | 61.5 GHz locks with code 3, drift below 10 deg | 0.03 deg | typ | the same |
| lock_centred | twice f0 locks from noise, code 3 | 0.09 deg | slow_cold | the same |
| trimmed_lock | the five test inputs and the inputs beside each handover lock with the trimmed code | 0.11 deg | fast_hot | the same |
| trim_overlap | adjacent windows overlap by at least 0.5 GHz | 4.370 GHz | slow_cold | the same, and the trim procedure |
| lock_range | at least 5 % at code 3 | 10.46 % | slow_hot | the same |
| lock_range_mismatch | at least 5 %, four seeds at typ | 12.96 % | typ, seed 2 | the same |
| wake_lock | locked from 3 ns after en | 0.44 deg | slow_hot | the same |
| output_swing | at least 250 mV differential peak | 441.2 mV | slow_hot | the same |
| power | at most 28 mW, locked at 61.5 GHz | 24.97 mW (13.87 mA) | typ | the same |
| idle_current | at most 2 uA disabled, summed over every pin | 0.046 uA | fast_hot | the same |
| lv_stress | at most 1.32 V on any sg13_lv device | 1.298 V | fast_hot, 85 C | the same |
| model_agreement | model edges within 1 GHz of the transistors' at code 3 | 0.375 GHz | slow_hot | model against the same |
| quad_phase | at most 3 deg, trimmed code at 57 and 66 GHz and from 3 ns after en at 61.5 GHz | 1.70 deg | typ | the same |
| quad_balance | at most 0.5 dB in the same runs | 0.305 dB | slow_hot | the same |
| quad_swing | at least 250 mV from I and from Q in the same runs | 308.7 mV | slow_hot | the same |
| quad_phase_mismatch | at most 3 deg at 61.5 GHz, code 3, four seeds at typ | 3.69 deg, missed (3.69, 1.48, 1.89 and 3.08) | typ, seed 1 | the same |
| quad_power | at most 50 mW in quadrature mode, locked at 61.5 GHz | 49.39 mW (27.44 mA) | typ | the same |
| lock_range_wide (stretch) | at least 8 % | 10.46 % | slow_hot | the same |
| sensitivity (stretch) | -10 dBm or better, searched to 4 dB | -11.2 dBm (-26.2 dBm at best) | slow_hot | the same |

Before the third-harmonic repair (commit 3fca0a4) quad_phase_mismatch
read 0.33 deg. Runs of the quad bench at typ with four samples, outside CI,
put the cause elsewhere than the stage's repair: without the 7 fF
filter-output loads, with 400 ohm amplifier loads, with the 32 ohm sink
resistors shorted or with Nx=4 sinks, one or more samples still missed,
while with the core as its schematic every sample met the row (0.68 to
1.57 deg). doc/failures.rst gives the figures.

The lock range at code 3 is 13.78 % at typical (56.98 to 65.41 GHz) and
14.32 % at fast_hot. The model's edges lie 0.125 to 0.375 GHz from the
transistors'. The tank's common-mode impedance at 61.5 GHz is 9.4 to
11.3 ohm over the corners. The tail current is 5.44 mA without drive and
6.63 mA locked at 0 dBm at typical, a 22 % rise. The lowest buffer sink Vce
at an output trough is 0.340 V, at slow_cold. In the quadrature runs the
normal output's third harmonic reaches 3.3 to 4.9 % and the drive at the
filter input 2.7 to 3.3 % at each corner.

Both wake-ups of the trim bench print the window from 2 ns after the enable
edge, which judges nothing. It is locked at every corner: the normal output
drifts 0.16 to 1.83 deg and the quadrature-mode wake-up 0.17 to 0.65 deg,
where at commit aefe051 the same window at typical drifted 230 deg, still
unlocked. From 3 ns wake_lock reads 0.05 to 0.44 deg, against 2.03 to
5.76 deg before the bias repair.

The drawn core's own configuration (`signoff run signoff/gonlock_core.toml`)
passes DRC and LVS, and its row core_lock locks twice the free-running
frequency at code 3 with the extracted core at every corner (worst 0.09 deg at slow_cold, extracted core with the bias, buffer, quadrature stage and coil as schematics).
The planted layout fault, a tank wire shifted off its contact
(tests/faults/tank_wire_off_contact.patch), is caught by lvs.

The bias, the buffer and the quadrature stage each have a configuration of
their own (signoff/gonlock_bias.toml, gonlock_buffer.toml and
gonlock_quad.toml), with one locked row each, judged by a plain ngspice deck
(see Testbenches). None of the three blocks is drawn yet, so none of these
runs can end with SIGNOFF PASS. In the same CI run buffer_gain was met on
the schematic at every corner (worst -1.105 dB at slow_hot, against at
least -1.5 dB), and quad_block_phase was met on the schematic at every corner (worst
1.56 deg at typical, against at most 2 deg, with 4.5 to 6.3 % of third
harmonic at the filter input). bias_settle was missed on
the schematic: 2.17 ns at typical, 2.68 ns at slow_cold, 2.64 ns at
slow_hot and 1.39 ns at fast_hot, against at most 2 ns. It is listed in
signoff/pending with the five attempts that doc/failures.rst records, so
gonlock_bias ended with SIGNOFF OPEN. The bias bench also
prints the quadrature amplifier and limiter tails, which the row does not
name: 2.06 to 3.46 ns. The bias configuration lists the drawn core, so it
also passes the core's DRC and LVS.

Two circuit faults are planted in blocks that stay schematic, because a
patch on a core file would not reach the extracted netlist that every row
simulates. Each is a patch applied to a copy, and both aim at lock_typical,
which runs the divide bench at typical alone. The coil's series resistance
typed ten times too large (tests/faults/coil_series_r_tenfold.patch) lowers
the model's Q, and the tail reference pmos typed ten times too wide
(tests/faults/tail_mirror_wide.patch) raises the tail current, the model's
Iosc. The coil fault stops the oscillation, and the mirror fault moved f0 to
28.8 GHz so that 61.5 GHz no longer locked, in single divide runs at
typical before the quadrature stage was added. A tail reference ten times too narrow still locked 61.5 GHz with
256 mV of swing there, so it was not used.

The stress bench also prints the peak forward collector-base voltage of the
pair and of Q3, and the peak Vce of every npn in the signal path with its
collector current at that moment. Q3 reaches 0.403 V forward at most
(ss, 1.71 V, -20 C), inside the plan's 0.5 V. The pair reaches 0.820 V
(fast_hot, -20 C) against the plan's 0.4 V. At each wake-up Q3 and the
quadrature limiter tails pass the Vce at which their base current
reverses, at small currents (Q3 1.896 V with 0.095 mA at fast_hot, 85 C),
against the plan's margin of 0.1 V. Both misses are listed in
signoff/pending. The datasheet's device stress table gives every npn's
peaks against BVceo and BVcbo.

## Using it

You need the IHP SG13G2 kit under `PDK_ROOT`, ngspice 45 with the kit's
OSDI models, KLayout 0.30 with the kit's PCells, tclsh 8.6, Python 3 with
pytest, and `signoff`, the sign-off command that this project is judged by.
Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN
means that every failure is listed in signoff/pending.

| Command | What it does |
|---|---|
| `make` | Runs the whole macro at typical: the divide bench (free-running, 61.5 GHz with code 3, then twice f0) |
| `make test` | Runs the model's testbench in Icarus and Verilator, and the tests of the trim procedure and of the lock and quadrature measurements |
| `make model-test` | Runs the model's testbench in Icarus and Verilator, and its edge finder once |
| `make model-params` | Runs the model bench at every corner outside CI and writes model/parameters.txt |
| `make lock-power` | Finds the input power to lock at code 3 from 55 to 69 GHz at typical outside CI, and writes doc/lock_power.csv |
| `make datasheet` | Runs the divide and quad benches at typical and writes the datasheet's plots (doc/datasheet_*.png) |
| `make layout` | Draws the core into build/gds/gonlock_core.gds |
| `make layout-png` | Draws the core and writes doc/gonlock_core_layout.png |
| `make check` | Runs what CI runs: the tests, the layout, `signoff run` on every configuration in signoff/, then prints signoff/pending |
| `make crossed` | Runs the benches at five crossed corners outside CI and writes doc/crossed_corners.rst (records/crossed_corners.tcl) |
| `make coils` | Runs lock range, swing and stress with the coil at k = -0.15 and +0.5 outside CI and writes doc/coil_variants.rst |
| `make code-edges` | Walks the transistors' lock edges of every code at every corner from the model's, outside CI, and writes doc/code_edges.rst |

While you work on one block, run one bench at one corner, for example
`signoff sim signoff/gonlock.toml lockrange --corner typ`.

## Testbenches

The benches are Tcl scripts (benches/*.tcl) that write ngspice decks, run
them one after another in the run folder that signoff gives them, and judge
each run with one lock measurement (benches/lib/lock.tcl). Lock is judged on
the differential output over a 1 ns window: the drift against fin/2 over
floor(1 ns x fin/2) periods must stay below 10 deg, and the output must
exceed 50 mV peak. A run that only decides lock or no lock (an edge search,
a handover probe, the divide and core benches' lock runs, the sensitivity
search) opens its window at 1.5 ns and ends at 2.6 ns. A run that also gives
a swing, a power or quadrature figures (the trim's five test inputs, its
quadrature runs, the model's locked run at twice f0, power, quad) opens it at
2 ns and ends at 3.1 ns, because the swing still falls by about 2 % between
the two windows. A run that settles late reads as unlocked, so the earlier
window can only move an edge inward. Every run drives rfin with 0.632 V peak
behind 50 ohm ramped in over 50 ps, code and en from vddl through 1 kohm
with 20 ps edges, and iref from a current source with 1 Mohm and 100 fF.
The outputs drive benches/load_latch.sp, a CML latch's clock input on its
own supply. Every run starts from a noise current across the tank, sized
from a .noise run of the disabled macro: its input-referred noise current
at 30 to 32 GHz. The current is a multisine of tones every 0.5 GHz from 20
to 45 GHz with phases drawn from the run's seed, not a trrandom source,
because the breakpoints of a sampled source stopped ngspice with "timestep
too small" (doc/failures.rst). Transients use trapezoidal integration,
reltol 1e-4 and a 0.2 ps maximum step, and end a ninth of a step after
their nominal stop, because a stop on the step grid once stopped ngspice
at its last point. A free-running run counts the frequency from 1 to
1.5 ns, and a code whose output stays below 2 mV over the run's last 0.2 ns
counts as not oscillating.

A quadrature-mode run drives quad high and puts a latch load of its own on
each of the I and Q outputs. The quadrature measurement
(benches/lib/quad.tcl) takes the rising and falling zero crossings of both
outputs over the lock window. The phase error is the magnitude of 90 degrees
less the mean delay from I's crossings to Q's of the same sense, in degrees
of the output period, so a duty-cycle error on one output cancels and a
swapped pair reads 180 degrees. The imbalance is the magnitude of 20 log10
of the ratio of the two peaks. A run whose normal output is unlocked, or
whose I or Q output is silent or off frequency, gets failing quadrature
figures.

| Bench | Runs | Rows |
|---|---|---|
| timestep | Edges at code 3 walked at 0.2 ps from the model's edges of typical in model/parameters.txt in 0.25 GHz steps and halved twice to 0.0625 GHz, then at 0.1 ps: both bracket ends again, a walk outward and a bisection | timestep |
| divide | Free-running, 61.5 GHz, twice f0, code 3, and an ac run of the tank's common-mode impedance | lock_typical, lock_centred |
| lockrange | Each edge at code 3 walked in 0.25 GHz steps from the model's edge of the corner in model/parameters.txt (a corner without a row there runs the model's block runs first) | lock_range, lock_range_mismatch, lock_range_wide |
| model | A free-running run of code 3 (of every code under `make model-params`), the tank's ac run, a locked run at twice f0 at code 3, the model's edges in Icarus, then the transistors' edges walked from them to 0.25 GHz | model_agreement |
| trim | Eight free-running runs at 27 C and 1.8 V, the trim procedure (stopping where its pick for 61.5 GHz differs from the stress bench's table), the five test inputs and the inputs either side of each handover at the corner's own temperature and supply, and a wake-up, all with quad low. Then quadrature-mode runs at 57 and 66 GHz and a quadrature-mode wake-up at 61.5 GHz with the trimmed codes, judged over the same windows from 3 ns. Both wake-ups also print their window from 2 ns, which judges nothing. Prints the lowest buffer sink Vce, and in the quadrature runs the normal output's third harmonic and the drive's at the filter input | trimmed_lock, trim_overlap, wake_lock, output_swing, quad_phase, quad_balance, quad_swing |
| quad | 61.5 GHz with code 3 in quadrature mode | quad_phase_mismatch |
| power | One locked run at 61.5 GHz, one in quadrature mode, and one without drive, for the tail current | power, quad_power |
| idle | One transient with en low, iref off, every code bit set, vfine at 1.2 V and quad high, summing the current of every source | idle_current |
| stress | Code 7 with quad low at vfine 0, code 0 with quad high at vfine 1.2 V and the code that the trim picks for 61.5 GHz at 0.6 V, each woken from the disabled operating point at 61.5 GHz, disabled 2.1 ns later for 1.2 ns and enabled again. The trimmed code comes from a table in benches/lib/trim.tcl, which the trim bench checks against its own pick at every corner. Prints the peak Vce, reverse Vcb and the collector current at the Vce peak of every npn in the signal path, and for each npn that conducts at its peak its margin to the Vce at which its base current reverses (npn_margin_v) | lv_stress |
| sensitivity | The trim, the -30 dBm end, which fails the bench where it locks, then a bisection on input power to 4 dB from 0 dBm, whose lock the trim bench runs | sensitivity |
| core | Free-running and twice f0 at code 3, with the drawn core alone listed (signoff/gonlock_core.toml) | core_lock |
| bias | benches/bias.sp, a plain deck: two macros at code 0 in quadrature mode, one woken at 20 ps and one held enabled, each oscillator started by a 30 ps kick across its tank (the woken one at 1 ns), 4 ns at 1 ps. Each quantity's 50 ps means must stay inside the held macro's range of means from 1.5 ns on, widened by 5 % of their average, and the deck prints each one's time from the enable edge. The quadrature amplifier and limiter tails, which the row does not name, are printed and not judged (signoff/gonlock_bias.toml, with the drawn core) | bias_settle |
| buffer | benches/buffer.sp, a plain deck: three buffers, each with its own bias schematic and the runs to and from it, driven at 0.5 V peak differential at 28.5, 30.75 and 33 GHz into a latch load; the fundamental from six periods (signoff/gonlock_buffer.toml) | buffer_gain |
| quadblock | benches/quadblock.sp, a plain deck, and benches/quadblock.tcl, which measures each case with the project's quadrature measurement: the stage with its bias schematic and runs, driven at 0.5 and 1.3 V peak with 3 % of third harmonic at 0, 90, 180 and 270 degrees at 28.5, 30.75 and 33 GHz, 24 cases in a loop of 0.55 ns transients judged from 0.4 ns (signoff/gonlock_quad.toml) | quad_block_phase |

An edge search fails when twice f0 does not lock, or when a walk does not
change its lock state within 40 steps.

## Run costs

The last whole CI run (`bash .ci/run` on a clean clone of commit ae4a316,
with an empty HOME and a read-only copy of ../shared beside it, held to two
cores of this machine with `taskset -c 0,1`, so that the Makefile ran two
sign-off jobs at a time) took 91 CPU minutes (5407 s user, 42 s system) in
46 minutes of wall time, inside the budget of 200 CPU minutes. Its rows and
values were those of the run of commit 0b40cc1 that the Results name, which
took 90 CPU minutes. The ngspice
time by bench was trim 30 minutes, stress 14, lock range 11, sensitivity 9,
model 7, timestep 4, divide 3 and quad 2, and the power, idle, fault and
block runs make up the rest (run of 0b40cc1). The longest bench point was
the trim bench at fast_hot, 496 s of ngspice.

CPU minutes depend on the machine. The whole run of commit e508d23 took
220 CPU minutes and 113 minutes on the machine of that record, where its
trim bench took 81 minutes of ngspice against 27 minutes for the same bench
here (whole run of commit 2210a55). The last landing's CI run, of commit
3fcfaf0, took 102 minutes. The stress bench's wake-ups from the disabled
state, added since, cost about 6 more CPU minutes here.

`make check` runs one sign-off job a core and at most two, and takes a
container's CPU quota (cgroup cpu.max) as its core count. More jobs than
cores would time-slice every bench, and signoff stops a bench point after
30 minutes.

## Repository

| Folder | Contents |
|---|---|
| spice/ | One block a file: gonlock (top), core, pair, injector, bank, varactor, bias, buffer, quadrature stage, coil |
| layout/ | The core's KLayout script and the picture's generator |
| benches/ | The Tcl benches, the block benches (plain decks bias.sp, buffer.sp and quadblock.sp), the latch load, the bench drivers, the lock measurement and the simulation runner |
| model/ | The timed model, its testbench and edge finder, the characterisation script and its output, model/parameters.txt |
| records/ | Runs outside CI that write the records in doc/: `make crossed`, `make coils`, `make code-edges` and `make lock-power`, and the scratch-configuration runner that they share |
| trim/ | The production trim procedure (Python) |
| signoff/ | gonlock.toml, gonlock_core.toml and the three block configurations, the locked limits copies and the pending list |
| tests/ | Tests of the trim procedure and the lock measurement, their inputs in tests/cases/, and the planted faults in tests/faults/ |
| doc/ | The datasheet and its plots (doc/plots.py), the design review table, the design failure notes, the crossed-corner, coil and lock power records, and the layout picture |
