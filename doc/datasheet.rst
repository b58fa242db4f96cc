gonlock datasheet
=================

gonlock is an injection-locked divide-by-two prescaler, a hard macro on IHP
SG13G2 for the first divider of a 60 GHz PLL. After a production trim it
locks any input from 57 to 66 GHz at 0 dBm from a 50 ohm source and drives
fin/2 differentially into the clock input of a CML latch.

An npn13G2 LC oscillator runs near half the input frequency. The input
drives the tail transistor under the cross-coupled pair, and the tail
current at fin mixes down to fin/2 in the switching pair and pulls the
oscillator into lock. The tank is made lossy on purpose, because the
locking range grows as (2/pi)(Iinj/Iosc)/Q. A 3-bit capacitor bank sets the
free-running frequency, and the code table that the trim writes for each
part gives the code to use at each input frequency. The macro holds no
clocked logic.

Block diagram
-------------

::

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
                 gonlock_quad (on tankp, tankn): followers, two-stage RC
                 polyphase filter driven at its I inputs, amplifier and
                 limiter for each of I and Q ---> outip, outin, outqp, outqn

The core (pair, injector, bank, varactor, tank shunt and fixed MIM) is
drawn from the PDK's parameterized cells and has an area of 6149 um2. Only
the core is drawn. The bias block, the output buffer, the quadrature stage
and the coil are verified as schematics around the extracted core, so every
transistor figure below is labelled "extracted core, schematic bias, buffer,
quadrature stage and coil".

.. figure:: gonlock_core_layout.png
   :width: 80 %

   The drawn core.

Pins
----

Every pin except vcc and iref is a gate or well load, so the DC currents
given for them are leakage. The enabled supply current comes from the power
bench at typ, locked at 61.5 GHz. The disabled figures come from the idle
bench at fast_hot with en low, iref gated, code 7, vfine at 1.2 V and quad
high. Both are from the extracted core with the bias, buffer, quadrature
stage and coil as schematics, in the sign-off run named under Results.

.. list-table::
   :header-rows: 1
   :widths: 14 10 26 32 18

   * - Pin
     - Direction
     - Level
     - Function
     - DC current
   * - vcc, vss
     - supply
     - 1.71 to 1.89 V
     - Main supply and ground
     - 13.87 mA enabled at typ, 27.44 mA in quadrature mode, 0.024 uA
       disabled
   * - rfin
     - input
     - 0 dBm from 50 ohm, 57 to 66 GHz
     - Divider input, AC-coupled inside
     - none
   * - outp, outn
     - output
     - about vcc - 0.9 V common mode
     - fin/2 into the next stage's CML latch
     - into the latch's AC coupling
   * - en
     - input
     - vddl logic (1.14 to 1.26 V)
     - High enables every bias path
     - 0.000 uA
   * - code2, code1, code0
     - input
     - vddl logic
     - Bank code. A set bit switches capacitance in, so the frequency falls
       as the code rises
     - 0.013 uA or less each
   * - vfine
     - input
     - 0 to 1.2 V
     - Fine tune, held at 0.6 V for every lock figure
     - 0.000 uA
   * - iref
     - input
     - 100 uA into the pin, at most 100 fF outside
     - Reference current, gated by the SoC together with en
     - 100 uA enabled
   * - quad
     - input
     - vddl logic
     - High selects the quadrature outputs as well. Change it only while en
       is low
     - 0.000 uA
   * - outip, outin
     - output
     - about vcc - 0.3 V common mode
     - I at fin/2 into its own CML latch, in quadrature mode
     - into the latch's AC coupling
   * - outqp, outqn
     - output
     - about vcc - 0.3 V common mode
     - Q at fin/2, lagging I by 90 degrees, into its own CML latch
     - into the latch's AC coupling

The outputs are verified into the clock input of an npn13G2 CML latch with
its own AC coupling, bias and 1.8 V supply. A load with more capacitance
than that latch lowers the swing, so check the swing with your own latch.
Drive code and en from vddl, never from vcc, because the bank switches and
the varactor are sg13_lv devices. The benches drive both through 1 kohm
with 20 ps edges.

Operating conditions
--------------------

The macro is verified at the four corners below. The junction temperature
range is -20 to 85 C. Device stress is checked at both ends of it at every
corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - vcc (V)
     - Junction (C)
     - res, cap, hbt
     - vddl (V)
   * - typ
     - tt
     - 1.8
     - 27
     - typ
     - 1.2
   * - slow_cold
     - ss
     - 1.71
     - -20
     - wcs
     - 1.14
   * - slow_hot
     - ss
     - 1.71
     - 85
     - wcs
     - 1.14
   * - fast_hot
     - ff
     - 1.89
     - 85
     - bcs
     - 1.26

The input is a sine of 0 dBm available power (0.632 V peak open circuit)
behind 50 ohm. vfine is held at 0.6 V. The iref source is modelled as
100 uA with 1 Mohm and 100 fF in parallel.

Coil
----

The coil is not part of the macro. The macro was verified with the lumped
coil below, defined at the core's tank pins. The series resistance is
split between the two halves and sets Q, with a temperature coefficient
tc1 of 3.9e-3.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - Differential inductance
     - 194 pH
   * - Q
     - 10 at 30 GHz and 27 C
   * - Coupling k between the halves
     - 0
   * - Common-mode inductance
     - 48.5 pH
   * - Capacitance to vss
     - 6 fF a side
   * - Centre tap
     - vcc

The wiring between the coil's pins and the tank is carried as 1.9 pH of
series inductance a side. Your coil should keep the same differential
inductance and Q. Its common-mode inductance also matters, because the fin
current of the tail flows into the tank's common mode. The lock range, the
trim bench's rows and the device stress were also run (make coils, commit
fe9567a) on the extracted core, with the bias, buffer, quadrature stage and
coil as schematics, with the halves coupled, at 65.6 pH (k = -0.15, a single turn) and 16.2 pH
(k = +0.5, two turns) of common mode (doc/coil_variants.rst). Every row held
at k = -0.15. At k = +0.5 the wake-up at slow_hot drifted 10.03 deg from
3 ns, just over the 10 deg of wake_lock, and the quadrature-mode wake-up had
not locked by 3 ns and kept 3.6 to 3.8 deg of phase error once locked. Keep
the coupling between the halves at or below zero.

Power-up and trim
-----------------

Operation
~~~~~~~~~

Every path from vcc to vss passes a device that en turns off, so with en
low and iref gated the macro draws leakage only. To start the divider:

1. Apply vcc and vddl with en low and iref off.
2. Hold vfine at 0.6 V, and set code2..0 to the code that the part's code
   table picks for the input frequency.
3. Apply the input, then raise en and start iref together.

The output is locked from 3 ns after the enable edge. The row wake_lock
checks this at 61.5 GHz with the trimmed code at every corner, with the
input present and the code set before en rises. The bias kicks its lines
at the enable edge, and the trim bench's wake-ups find the output already
locked in the window from 2 ns at every corner (0.16 to 1.83 deg of drift,
and 0.17 to 0.65 deg in quadrature mode), which no row judges. The bias
settles its currents, rails and bank plates within 5 % by 1.4 to 2.7 ns
(bias_settle, see Not met). Both figures come from the whole CI run of
commit 0b40cc1, on the extracted core with the bias, buffer, quadrature
stage and coil as schematics. Lower en and gate iref to
power the macro down between bursts. Change the code only while en is low,
because a code change while enabled has not been run on the transistors.

Quadrature mode
~~~~~~~~~~~~~~~

With quad high, the quadrature stage gives I (outip, outin) and Q (outqp,
outqn) at fin/2 as well as outp and outn, each into a CML latch clock input
of its own. Q lags I: outqp's rising zero crossing comes a quarter of an
output period after outip's. Two followers of the stage's own sit on the
tank and drive a two-stage RC polyphase filter at its I inputs alone. Its Q
inputs are joined and held at ac ground, so that each stage is an RC-CR pair
whose outputs lie 90 degrees apart for any RC, and the spread of the
resistors and MIMs shows up only as amplitude, which the limiters remove.
The stage's phase error comes from mismatch and from the divider's third
harmonic, which the quadrature runs print. The followers' sinks are dense
(two Nx=2 a side at 0.65 mA an emitter, behind 32 ohm), so that the
followers do not slew and add harmonic of their own, and an equal 7 fF MIM
on each filter output takes the harmonic down before the first nonlinear
stage. An amplifier and a limiter for each of I and Q drive the latch
loads.

Set quad with the code, before en rises, and change it only while en is low.
quad is a static strap and a gate load. With quad low the stage draws no
current, and every row of the specification is judged in that mode.
Quadrature mode costs 13.57 mA at typical (49.39 mW in all, power bench in
the whole CI run of commit 0b40cc1, extracted core with the bias, buffer,
quadrature stage and coil as schematics).
The bias repair that settles the lines within the wake-up adds 0.90 mA in
both modes (doubled pg feed, rail followers, level shift and the doubled
quadrature feed). The stage's third-harmonic repair returns 0.45 mA: its
sinks fall from 3.3 to 2.6 mA a side (-1.40 mA), their own reference in the
bias takes 0.71 mA, and the feed of the quadrature legs 0.07 mA more (design
values; the measured sums are 23.35 to 24.97 mW in normal mode and 48.58 to
49.39 mW in quadrature mode against commit 3fca0a4). The
quadrature outputs are running from 3 ns after the enable edge, like the
normal output.

Production trim
~~~~~~~~~~~~~~~

Each part is trimmed once in production. The tester measures the
free-running output frequency f0 of every code at 27 C and 1.8 V (vddl at
1.2 V), with en high, vfine at 0.6 V and no input on rfin. It writes one
line a code, the code and f0 in GHz, and ``#`` starts a comment. The trim
procedure then reads that file and writes the part's code table::

   python3 trim/gonlock_trim.py measurements.txt --out table.txt

It stops with an error and writes no table when a code is missing or
repeated, when a value is not a finite number, when an f0 lies outside 25
to 40 GHz, or when f0 does not fall from each code to the next, which
points to swapped code wires or tester records.

Each code gets the input window from 2 f0 (1 + s - w/2) to
2 f0 (1 + s + w/2). Each code's relative lock width w is its own, taken
from the corner where that code's width is smallest in model/parameters.txt
(the timed model's parameters, columns width_code0 to width_code7), with
that corner's centre shift s. The part is rejected when 57 or 66 GHz lies
less than 0.5 GHz inside the window that holds it, or when two windows
that the pick passes between from 57 to 66 GHz overlap by less than
0.5 GHz. Each input frequency then gets the code whose window holds it
with the largest margin, and the lower code on an exact tie. Because the
widths differ, a narrow window can lie inside a wider one and never be
picked, so the handovers are found wherever the margins of two windows are
equal. The procedure exits with one of these statuses:

.. list-table::
   :header-rows: 1

   * - Status
     - Meaning
   * - 0
     - Part accepted, table written
   * - 1
     - Table could not be written
   * - 2
     - Invalid input, no table
   * - 3
     - Part rejected, no table

The table picks codes for 57, 59.25, 61.5, 63.75 and 66 GHz. You can add
your own channel frequencies with ``--pick F``, once for each. Lines that
start with ``#`` are comments, and every other line is a keyword followed
by fields separated by single spaces. Frequencies are in GHz.

.. list-table::
   :header-rows: 1

   * - Line
     - Contents
   * - ``width CODE W SOURCE``
     - One line a code: relative lock width, from ``model CORNER`` or ``option``
   * - ``shift CODE S SOURCE``
     - One line a code: relative shift of the window centre from 2 f0
   * - ``overlap_ghz X``
     - Smallest judged overlap of the windows that the pick passes between
   * - ``edge_margin_ghz Y``
     - Smaller margin of 57 and 66 GHz inside their windows
   * - ``code CODE F0 LOW HIGH``
     - One line a code: f0 and the input window
   * - ``pick F CODE``
     - Code picked for input frequency F
   * - ``handover F BELOW ABOVE``
     - Frequency at which the pick moves from code BELOW to code ABOVE
   * - ``probe F CODE``
     - Two after each handover, the codes picked 0.1 GHz below and above it

For example, the test part in the trim procedure's own tests has these
f0 values::

   0 36.3
   1 34.2
   2 32.56
   3 31.3
   4 30.0
   5 28.9
   6 27.8
   7 26.4

With w = 0.06 and s = 0 given as options (``--width 0.06 --shift 0``),
which give every code the same window, it gives this table::

   # gonlock trim table
   # lock window from --width and --shift
   width 0 0.060 option
   width 1 0.060 option
   width 2 0.060 option
   width 3 0.060 option
   width 4 0.060 option
   width 5 0.060 option
   width 6 0.060 option
   width 7 0.060 option
   shift 0 0.000 option
   shift 1 0.000 option
   shift 2 0.000 option
   shift 3 0.000 option
   shift 4 0.000 option
   shift 5 0.000 option
   shift 6 0.000 option
   shift 7 0.000 option
   overlap_ghz 1.078
   edge_margin_ghz 0.934
   code 0 36.3000 70.422 74.778
   code 1 34.2000 66.348 70.452
   code 2 32.5600 63.166 67.074
   code 3 31.3000 60.722 64.478
   code 4 30.0000 58.200 61.800
   code 5 28.9000 56.066 59.534
   code 6 27.8000 53.932 57.268
   code 7 26.4000 51.216 54.384
   pick 57.000 5
   pick 59.250 4
   pick 61.500 3
   pick 63.750 3
   pick 66.000 2
   handover 58.867 5 4
   probe 58.767 5
   probe 58.967 4
   handover 61.261 4 3
   probe 61.161 4
   probe 61.361 3
   handover 63.822 3 2
   probe 63.722 3
   probe 63.922 2

Timed model
-----------

model/gonlock.sv is a timed SystemVerilog model of the macro for chip
simulation in Icarus Verilog and Verilator. It runs at a 1 fs time unit
and precision. It has no supply, iref or vfine pins, and it models the
macro at 0 dBm only.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - ``rfin``
     - input
     - Input clock. Its rising edges are timed
   * - ``en``
     - input
     - High enables the outputs
   * - ``code[2:0]``
     - input
     - Bank code
   * - ``quad``
     - input
     - High selects the quadrature outputs, taken as en rises
   * - ``outp``, ``outn``
     - output
     - Complementary fin/2, both low while en is low
   * - ``outi``, ``outq``
     - output
     - I and Q at fin/2, Q lagging I by a quarter period, both low while
       quad or en is low

.. list-table::
   :header-rows: 1

   * - Parameter
     - Meaning
   * - ``F0_CODE0_GHZ`` to ``F0_CODE7_GHZ``
     - Free-running output frequency of each code, GHz
   * - ``Q``
     - Loaded tank Q of code 3
   * - ``ETA``
     - Injection ratio Iinj/Iosc at 0 dBm of code 3
   * - ``SWING_V``
     - Differential tank swing in lock at 0 dBm of code 3, V peak
   * - ``Q_CODE0`` to ``Q_CODE7``
     - Each code's loaded tank Q, ``Q`` unless set
   * - ``ETA_CODE0`` to ``ETA_CODE7``
     - Each code's Iinj/Iosc, ``ETA`` unless set
   * - ``SWING_V_CODE0`` to ``SWING_V_CODE7``
     - Each code's swing, ``SWING_V`` unless set
   * - ``SHIFT``
     - Relative shift of the window centre under drive

The model times each input period from two rising edges of rfin and judges
it whenever the period or the code changes. The window is centred on
fc = f0 (1 + SHIFT) of output frequency, and the relative width of code c
is w = k (2/pi) ETA_CODEc/Q_CODEc, where k = 0.23 + 0.73 SWING_V_CODEc/(1 V)
accounts for the transistors locking over less than the ideal width, and
less still at a small swing. Each code takes its own Q, ETA and swing,
because the bank moves all three: at typical Q falls from 5.6 at code 0 to
3.5 at code 7 and the swing from 1.15 to 0.61 V. The line for k was fitted
at code 3, for swings of 0.58 to 0.86 V, so the outer codes use it beyond
the swings that it was fitted on. With the detuning d = fc - fin/2 and dL = fc w/2, an input
locks when d is no larger than dL in magnitude, and the outputs then
toggle on rfin's rising edges at exactly fin/2. Outside the window the
outputs beat at fin/2 + sign(d) sqrt(d^2 - dL^2). When rfin stops for two periods, the
outputs run at the code's f0. An unknown code runs as code 3. outp starts
low as en rises. With quad high, outi follows outp, and in lock outq
toggles on rfin's falling edges, so Q lags I by exactly a quarter period.
Outside the window outq lags outi by a quarter of the pulled or
free-running period.

At slow_hot, code 7 does not free-run on the transistors (its output stays
near 1 mV), so model/parameters.txt gives it no f0 there and the model
must not be run with code 7 at that corner. The trim never picks code 7
for 57 to 66 GHz on an ss part.

The model's edges were compared with the transistors' for every code at
every corner (make code-edges, commit e12ddb3, doc/code_edges.rst, extracted
core with the bias, buffer, quadrature stage and coil as schematics). Between
57 and 66 GHz every edge lies within 0.5 GHz of the transistors' except code
4's upper edge at slow_hot, 0.625 GHz inside the model's, where the code's
swing (0.48 V) lies below the swings that k was fitted on. Outside the band
the model holds less well. The upper edges of codes 0 to 2, above 66 GHz,
lie up to 1.625 GHz inside the model's, because the transistors' windows at
those codes sit below 2 f0 while the model centres them on it, and at
slow_hot the lower edges of codes 4 to 6 lie up to 0.875 GHz inside. The
trim never picks a code near those edges for 57 to 66 GHz.

A change from lock to a beat, or from a stopped input to f0, takes effect
up to two input periods late, and a new pulled frequency applies from the
half period in progress. The model locks at once, so it does not show the
3 ns wake-up of the transistors. A chip simulation that relies on the divided clock must allow
that time after en rises.

The parameters for each corner are in model/parameters.txt, one row a
corner, made by ``make model-params`` from block runs of the extracted core
at that corner. f0 comes from free-running runs, Q from an ac run of the
tank with the pair's bases held at ac ground, and ETA and SWING_V from a
locked run at twice f0, each code on its own. Instantiate the model with
the columns of the corner you simulate (f0_code0_ghz to f0_code7_ghz,
q_code0 to q_code7, eta_code0 to eta_code7, swing_v_code0 to swing_v_code7,
q, eta, swing_v and shift)::

   gonlock #(
       .F0_CODE0_GHZ(f0_code0_ghz), /* ... */ .F0_CODE7_GHZ(f0_code7_ghz),
       .Q(q), .ETA(eta), .SWING_V(swing_v), .SHIFT(shift),
       .Q_CODE0(q_code0), /* ... */ .Q_CODE7(q_code7),
       .ETA_CODE0(eta_code0), /* ... */ .ETA_CODE7(eta_code7),
       .SWING_V_CODE0(swing_v_code0), /* ... */ .SWING_V_CODE7(swing_v_code7)
   ) u_prescaler (
       .rfin(rfin), .en(en), .code(code), .outp(clk_p), .outn(clk_n)
   );

The model's own testbench, model/gonlock_tb.sv, checks reset with unknown
inputs, free running, lock on both sides of the centre, the beat on both
sides of the window, a stopped input, en, every code, and codes with their
own Q, Iinj/Iosc and swing beside codes that take the shared ones. To run it in
Icarus::

   iverilog -g2012 -o gonlock_tb.vvp model/gonlock.sv model/gonlock_tb.sv
   vvp -n gonlock_tb.vvp

and in Verilator::

   verilator --binary --timing --no-sched-zero-delay --top-module gonlock_tb \
       -o gonlock_tb model/gonlock.sv model/gonlock_tb.sv
   obj_dir/gonlock_tb

``make model-test`` runs both. Verilator is two-state, so an unknown input
reads as 0 there. model/gonlock_edges.sv sweeps the input of one code in
0.01 GHz steps and prints the model's lock edges as ``lower_ghz = X`` and
``upper_ghz = Y``. Its parameters are those of the model with ``F0_GHZ``
for the code's f0, and ``LOW_GHZ`` and ``HIGH_GHZ`` for the sweep::

   iverilog -g2012 -o edges.vvp -P gonlock_edges.F0_GHZ=30.93 \
       -P gonlock_edges.LOW_GHZ=51.86 -P gonlock_edges.HIGH_GHZ=71.86 \
       model/gonlock.sv model/gonlock_edges.sv
   vvp -n edges.vvp

Plots
-----

``make datasheet`` redraws the layout picture, runs the divide and quad
benches at typ and writes the plots below with doc/plots.py. The lock power plot reads
doc/lock_power.csv, which ``make lock-power`` writes and which must be
made first.

.. figure:: datasheet_windows.png

   Lock windows of all eight codes at each corner from the timed model,
   each code with its own Q, Iinj/Iosc and swing, with the transistors'
   edges at code 3 on the extracted core with the bias, buffer, quadrature
   stage and coil as schematics, found to 0.25 GHz. Both come from
   model/parameters.txt, which make model-params wrote on the circuit of
   commit e12ddb3, the circuit of the Results run.

.. figure:: datasheet_lock_power.png

   Input power needed to lock against input frequency at code 3 and typ,
   on the extracted core with the bias, buffer, quadrature stage and coil as
   schematics. Each power is found by bisection to 2 dB between 0 and
   -30 dBm. An input that 0 dBm does not lock is marked at 0 dBm, and one
   that still locks at -30 dBm is marked at that floor. make lock-power
   wrote doc/lock_power.csv at commit 6c80f5b, where 66 GHz no longer locks
   at code 3 (the trim gives it code 1 at typ).

.. figure:: datasheet_output.png

   Differential output into the latch load at 61.5 GHz, code 3, 0 dBm and
   typ, on the extracted core with the bias, buffer, quadrature stage and
   coil as schematics, from 2.3 to 2.5 ns. It comes from the divide bench
   that make datasheet ran on the circuit and layout of commit 2e58cb9,
   which the Results run's circuit matches.

.. figure:: datasheet_quadrature.png

   I and Q into their latch loads at 61.5 GHz, code 3, 0 dBm and typ, on
   the extracted core with the bias, buffer, quadrature stage and coil as
   schematics, from 2.3 to 2.5 ns. Q lags I by 91.5 degrees, and both peak
   at 539 mV. It comes from the quad bench that make datasheet ran on the
   circuit and layout of commit 2e58cb9, which the Results run's circuit
   matches.

Results
-------

Every figure below comes from the whole sign-off of the macro
(``signoff run signoff/gonlock.toml``) that ``bash .ci/run`` made on a clean
clone at commit 0b40cc1, which ended with SIGNOFF OPEN: quad_phase_mismatch
is missed under mismatch and listed as open, and the macro is not signed
off. Each row simulates
the extracted core with the bias, buffer, quadrature stage and coil as
schematics. Where a row is judged at several corners, the figure is that of
the worst corner.

.. list-table::
   :header-rows: 1
   :widths: 16 30 14 14 12 14

   * - Row
     - Requirement
     - Limit
     - Judged at
     - Figure
     - Worst corner
   * - timestep
     - Shift of the lock edges when the maximum step is halved
     - below 0.24 GHz
     - typ
     - 0.062 GHz
     - typ
   * - lock_typical
     - Locks 61.5 GHz at 0 dBm with code 3
     - drift below 10 deg
     - typ
     - 0.03 deg
     - typ
   * - lock_centred
     - Locks twice its own f0 from noise, code 3
     - drift below 10 deg
     - every corner
     - 0.09 deg
     - slow_cold
   * - trimmed_lock
     - Locks 57, 59.25, 61.5, 63.75 and 66 GHz at 0 dBm with the trimmed code, and the inputs 0.1 GHz either side of each handover
     - drift below 10 deg
     - every corner
     - 0.11 deg
     - fast_hot
   * - trim_overlap
     - Overlap of adjacent code windows, so the trim accepts the part
     - at least 0.5 GHz
     - every corner
     - 4.370 GHz
     - slow_cold
   * - lock_range
     - Locking range at code 3, vfine fixed, 0 dBm, untrimmed
     - at least 5 %
     - every corner
     - 10.46 % (55.72 to 61.87 GHz)
     - slow_hot
   * - lock_range_mismatch
     - Locking range at code 3 under mismatch
     - at least 5 %
     - typ, four seeds
     - 12.96 %
     - typ, seed 2
   * - wake_lock
     - Locked at 61.5 GHz from 3 ns after the enable edge, trimmed code
     - drift below 10 deg
     - every corner
     - 0.44 deg
     - slow_hot
   * - output_swing
     - Differential output peak into the latch load at every locked test frequency
     - at least 250 mV
     - every corner
     - 441.2 mV
     - slow_hot
   * - power
     - Enabled power, locked at 61.5 GHz
     - at most 28 mW
     - typ
     - 24.97 mW
     - typ
   * - idle_current
     - Disabled supply current with iref gated, summed over every pin
     - at most 2 uA
     - fast_hot
     - 0.046 uA
     - fast_hot
   * - model_agreement
     - Model lock edges at code 3 against the transistors
     - within 1 GHz
     - every corner
     - 0.375 GHz
     - slow_hot
   * - lv_stress
     - Largest voltage between any two terminals of an sg13_lv device
     - at most 1.32 V
     - every corner at -20 and 85 C
     - 1.298 V
     - fast_hot, 85 C
   * - quad_phase
     - Quadrature phase error with the trimmed code at 57 and 66 GHz and at 61.5 GHz from 3 ns after the enable edge
     - at most 3 deg
     - every corner
     - 1.70 deg
     - typ
   * - quad_balance
     - Amplitude imbalance of I and Q in the same runs
     - at most 0.5 dB
     - every corner
     - 0.305 dB
     - slow_hot
   * - quad_swing
     - Differential peak of I and of Q into their latch loads in the same runs
     - at least 250 mV
     - every corner
     - 308.7 mV
     - slow_hot
   * - quad_phase_mismatch
     - Quadrature phase error at 61.5 GHz, code 3, under mismatch
     - at most 3 deg
     - typ, four seeds
     - 3.69 deg, missed
     - typ, seed 1
   * - quad_power
     - Enabled power in quadrature mode, locked at 61.5 GHz
     - at most 50 mW
     - typ
     - 49.39 mW
     - typ
   * - sensitivity (stretch)
     - Input power needed to lock 61.5 GHz with the trimmed code, searched to 4 dB
     - -10 dBm or better
     - every corner
     - -11.2 dBm
     - slow_hot
   * - lock_range_wide (stretch)
     - Locking range at code 3
     - at least 8 %
     - every corner
     - 10.46 %
     - slow_hot

The model's figure compares the timed model with the transistors. The trim
overlap is the trim procedure's reading of production measurements made on
the same circuit. At typical the lock range is 13.78 % (56.98 to
65.41 GHz), the supply current 13.87 mA (27.44 mA in quadrature mode), and
the sensitivity at 61.5 GHz -22.5 dBm. The quadrature phase error at
typical is 1.70 and 0.56 degrees locked at 57 and 66 GHz and 1.29 degrees in
the wake-up windows from 3 ns. The normal output carries 3.3 to 4.9 % of
third harmonic in the quadrature runs at each corner, and the drive at the
quadrature filter's input 2.7 to 3.3 %. Under mismatch at typical the
quadrature phase error reached 3.69 degrees in one of four samples (3.69,
1.48, 1.89 and 3.08), which misses quad_phase_mismatch; before this
release's third-harmonic repair it was 0.33 degrees at most.

The drawn core's own sign-off (``signoff run signoff/gonlock_core.toml``)
passes DRC and LVS, and its row core_lock locks twice the free-running
frequency at code 3 at every corner.

Device stress
-------------

The stress bench wakes the macro from its disabled operating point at every
corner, at -20 and 85 C, runs it locked at 61.5 GHz for 2.1 ns, disables it
for 1.2 ns and enables it again. It does this with code 7 (quad low, vfine 0),
code 0 (quad high, vfine 1.2 V) and the code that the trim picks for
61.5 GHz (quad low, vfine 0.6 V). The table gives each npn group's largest
collector-emitter voltage with its collector current at that moment, its
largest reverse collector-base voltage, and its Vce while disabled, each at
the corner and temperature where it is largest. The slow corners give the
same figures at the same temperature, so they are named ss, 1.71 V. The
npn13G2 is rated BVceo 1.4 V with an open base and BVcbo 3.8 V. The buffer
sinks are npn13G2v, whose model card is rated to 2.5 V of Vce. A device
whose base is held by a low impedance stands more than BVceo, and one that
is off at its peak carries no avalanche current to run away with.

.. list-table::
   :header-rows: 1
   :widths: 18 20 18 16 28

   * - Devices
     - Vce peak, current then
     - Reverse Vcb peak
     - Vce disabled
     - Base at the Vce peak
   * - Pair (Q1, Q2)
     - 1.530 V, off (ss, 1.71 V, -20 C)
     - 0.964 V (ss, 1.71 V, -20 C)
     - 0.393 V
     - Pulled low through the 54 fF coupling MIM from the other collector,
       2.2 kohm to the bypassed vbase
   * - Injector Q3
     - 1.896 V, 0.095 mA (fast_hot, 85 C)
     - 1.915 V (fast_hot, 85 C)
     - 1.754 V (fast_hot, 85 C)
     - 0.68 V and rising from vtail through 1 kohm, 0.59 ns after the
       enable edge, before node P has fallen from its disabled level
   * - Buffer followers
     - 1.433 V, 0.97 mA (fast_hot, -20 C)
     - 0.598 V (fast_hot, -20 C)
     - 0.483 V
     - The tank node through its run, about 140 ohm differential at resonance
   * - Buffer sinks (npn13G2v)
     - 1.606 V, off (fast_hot, 85 C)
     - 1.267 V (fast_hot, 85 C)
     - 1.538 V
     - vbuf, the 250 uA diode reference, about 0.4 kohm with its
       degeneration
   * - Quadrature followers
     - 1.462 V, 1.01 mA (fast_hot, -20 C)
     - 0.598 V (fast_hot, -20 C)
     - 0.467 V
     - The tank node through its run
   * - Quadrature sinks
     - 1.547 V, off (fast_hot, 85 C)
     - 1.266 V (fast_hot, 85 C)
     - 1.521 V
     - vsinkq through 1 kohm and 40 fF
   * - Quadrature amplifiers and limiters
     - 1.195 V, 0.59 mA (fast_hot, -20 C)
     - 0.414 V (fast_hot, -20 C)
     - 0.479 V
     - AC-coupled filter output, 2 kohm to vlimit
   * - Quadrature limiter tails
     - 1.683 V, 0.016 mA (fast_hot, 85 C)
     - 1.251 V (fast_hot, 85 C)
     - 1.547 V
     - vsinkq through its own RC, which the enable edge's kick on pq
       lifts briefly with quad high or low
   * - Quadrature bias leg
     - 1.899 V, 0.010 mA (fast_hot, -20 C)
     - 1.613 V (fast_hot, 85 C)
     - 1.890 V
     - vquad, pulled low with quad low

While the macro is disabled, vbase rises to vcc and node P follows it one
weak Vbe below, so Q3 holds 1.32 V (ss, 1.71 V, -20 C) to 1.75 V
(fast_hot, 85 C) of Vce for as long as the macro is off. The buffer and
quadrature sinks and the quadrature tails and bias leg also hold most of
vcc while disabled, and pass leakage only.

The stress bench also sweeps each npn that conducts at its Vce peak alone,
with its own base resistance and current at the run's process and
temperature, and prints its margin to the Vce where its base current
reverses, the onset of avalanche for that base. Apart from the three
cases below, every such device keeps at least 0.105 V (Q1 at fast_hot,
85 C), against the 0.1 V that the design keeps. The buffer followers keep 0.207 V and the
quadrature followers 0.182 V, both at fast_hot, -20 C. At the wake-up Q3
passes its reversal by up to 0.440 V (fast_hot, 85 C, at 0.08 mA), the
limiter tails by up to 0.293 V (fast_hot, 85 C, at 13 uA), and at
fast_hot, -20 C with quad low the quadrature sinks reach their reversal
(1.518 V at 49 uA), still rising at the end of the run (see Not met).

These figures come from the stress bench in the whole CI run of commit
0b40cc1, on the extracted core with the bias, buffer, quadrature stage and
coil as schematics.

Not met
-------

One row of the specification is missed, and the three block rows are not
signed off, because the blocks are not drawn:

* quad_phase_mismatch: under mismatch at typical the quadrature phase error
  reached 3.69 deg in one of four samples, against at most 3 deg.
* bias_settle: the quantities that the bias sets settle within 5 % by
  2.17 ns at typical, 2.68 ns at slow_cold, 2.64 ns at slow_hot and 1.39 ns
  at fast_hot, against at most 2 ns. The output is locked from 2 ns at every
  corner all the same (see Operation).
* buffer_gain and quad_block_phase are met on the schematics, and wait for
  the drawn buffer and quadrature stage.

These budgets of the design plan and records are not met either, and you
should know them:

* The pair's forward collector-base voltage reaches 0.820 V at fast_hot
  and -20 C, against the plan's 0.4 V. It is not a row of the specification.
* At each wake-up from the disabled state, Q3 and the quadrature limiter
  tails pass the Vce at which their base current reverses, at 0.2 mA or
  less, against the plan's margin of 0.1 V below it (see Device stress).
* The timed model gives each code its own width, but centres every window
  on 2 f0. The record of every code at every corner (make code-edges,
  commit e12ddb3, doc/code_edges.rst), model against the extracted core
  with the bias, buffer, quadrature stage and coil as schematics, puts code
  4's upper edge at slow_hot 0.625 GHz inside the model's, the only edge
  between 57 and 66 GHz that is off by more than 0.5 GHz (see Timed model).
* The tank runs from the coil pins to the bank are 24 to 60 um long against
  the plan's 10 um. Their 1.9 pH a side is included in every simulation.
* At one crossed corner (ss with bcs passives, -20 C and 1.71 V) the
  quadrature phase error reached 3.08 deg, against 3 deg at the locked
  corners, and in quadrature mode at ff with wcs passives, 1.89 V and
  -20 C the macro drew 52.42 mW, above the 50 mW that holds at typical
  (make crossed, commit e508d23, trim and power benches only,
  doc/crossed_corners.rst, on the extracted core with the bias, buffer,
  quadrature stage and coil as schematics). At ff with wcs passives and
  85 C the power bench's 61.5 GHz run with code 3 did not lock (194 deg),
  so its power figure there is that of an unlocked run; the trim picks
  another code for 61.5 GHz at that crossing.
* With a two-turn coil whose halves couple at k = +0.5, wake_lock and the
  quadrature rows miss at slow_hot (see Coil).
* At slow_hot code 7 does not free-run. The trim does not pick it for 57 to
  66 GHz on an ss part.
