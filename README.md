# gonlock

gonlock is an injection-locked divide-by-two prescaler, a hard macro on IHP
SG13G2 for the first divider of a 60 GHz PLL. An npn13G2 LC oscillator runs
near half the input frequency, and the tail transistor under its
cross-coupled pair carries the input. The tail current at fin mixes to fin/2
in the switching pair and pulls the oscillator into lock. The tank is lossy
on purpose, because the locking range grows as (2/pi)(Iinj/Iosc)/Q
(the 65 nm CMOS millimetre-wave injection-locked divider paper, section V.A).
A 3-bit capacitor bank moves the free-running frequency, and a production
trim picks the code for each input from 57 to 66 GHz.

```
             vcc
              |
         gonlock_coil (200 pH, Q 10 at 30 GHz, centre tap on vcc)
           tankp     tankn
   +--------+---------+--------+---------------+
   | gonlock_core                              |
   |  pair: Q1 Q2, bases cross-coupled by Cc   |----> gonlock_buffer ---> outp, outn
   |  shunt rppd across the tank (sets Q)      |      (emitter followers)
   |  bank: 3 bits of cap_cmim, lv switches    |<--- code2..0
   |  varactor: lv pmos, AC-coupled            |<--- vfine
   |  injector: Q3 at node P, AC-coupled <-----|---- rfin
   +------------------^------------------------+
                      | vtail  vbase  voff  vbuf
                 gonlock_bias  <--- iref, en
```

## Ports

| Pin | Direction | Level | Function |
|---|---|---|---|
| vcc, vss | supply | 1.71 to 1.89 V | Main supply and ground |
| rfin | input | 0 dBm from 50 ohm, 57 to 66 GHz | Divider input, AC-coupled inside |
| outp, outn | output | about vcc - 0.9 V common mode | fin/2 into the next stage's CML latch |
| en | input | vddl logic (1.14 to 1.26 V) | High enables every bias path |
| code2, code1, code0 | input | vddl logic | Bank code. A set bit switches capacitance in, so the frequency falls as the code rises |
| vfine | input | 0 to 1.2 V | Fine tune, held at 0.6 V in every bench |
| iref | input | 100 uA into the pin, at most 100 fF outside | Reference current, gated by the SoC with en |

## Blocks

Each block is a hand-written SPICE subcircuit in spice/, with the reason for
each size beside its device.

| Block | File | Contents |
|---|---|---|
| gonlock | gonlock.sp | Top level: coil, core, bias and buffer |
| gonlock_core | gonlock_core.sp | Pair, injector, bank, varactor, a 425 ohm rppd tank shunt, the fixed MIM and the estimated wire loads (15 fF a tank node, 5 fF on node P) |
| pair | gonlock_pair.sp | npn13G2 Nx=4 pair, 54 fF MIM base coupling, 2.2 kohm rppd base bias from vbase |
| injector | gonlock_injector.sp | npn13G2 Nx=6 tail at node P. A 24 fF MIM from rfin and a 14 fF MIM to vss divide the drive at its base |
| bank | gonlock_bank.sp | 1, 2 and 4 units of 26 fF MIM a side, a floating sg13_lv switch and two plate pulls a unit, gates fed at 0.8 vddl |
| varactor | gonlock_varactor.sp | sg13_lv pmos, well and channel on vfine, gates AC-coupled and biased at vfine/2 |
| gonlock_bias | gonlock_bias.sp | npn mirror from iref under one hv enable switch, an hv pmos mirror, vtail (920 uA reference), vbase (vcc - 0.05 V), voff (0.4 V), vbuf (250 uA reference) |
| gonlock_buffer | gonlock_buffer.sp | Two npn13G2 emitter followers, 2.5 mA each from npn sinks on vbuf |
| gonlock_coil | gonlock_coil.sp | 200 pH differential, Q 10 at 30 GHz and 27 C, tc1 = 3.9e-3, 6 fF a side |

A set code bit switches its capacitance in, and code 3 is the middle code.
At typical, code 0 runs free at 33.71 GHz (67.4 GHz of input) and code 7 at
26.72 GHz (53.4 GHz), from the trim bench's free-running runs on the
schematic. That is narrower at the top than the plan's 71 GHz, because the
bank's off capacitance grew with the switches, but the lock range of 8.5 %
or more still gives every adjacent pair of windows 2.5 GHz of overlap.
An off bank plate sits at voff and follows the tank through its MIM, while
an on plate is held at 0 V. Every path from vcc to vss passes a device that
en turns off, and the nodes that rise to vcc while disabled (vbase, the
follower bases) touch only hv or npn devices.

## Results

Every figure below comes from the whole sign-off run that `make check`
makes (`signoff run signoff/gonlock.toml`), on the schematic with estimated
wire loads. The core is not drawn yet, so no figure is from an extracted
layout, and the timed model is not built yet. Where a row is judged at
several corners, the worst corner is given.

| Row | Limit | Figure | Worst corner | Source |
|---|---|---|---|---|
| timestep | lock edges move less than 0.24 GHz when the step is halved | 0.028 GHz | typ | schematic |
| lock_typical | 61.5 GHz locks with code 3, drift below 10 deg | 0.13 deg | typ | schematic |
| lock_centred | twice f0 locks from noise, code 3 | 0.16 deg | slow_cold | schematic |
| trimmed_lock | the five test inputs and the inputs beside each handover lock with the trimmed code | 0.32 deg | slow_cold | schematic |
| trim_overlap | adjacent windows overlap by at least 0.5 GHz | 2.525 GHz | slow_cold, slow_hot | schematic, trim procedure |
| lock_range | at least 5 % at code 3 | 8.51 % (55.95 to 60.92 GHz) | slow_hot | schematic |
| lock_range_mismatch | at least 5 %, four seeds at typ | 11.96 % | typ, seed 1 | schematic |
| wake_lock | locked from 3 ns after en | 1.00 deg | slow_hot | schematic |
| output_swing | at least 250 mV differential peak | 311 mV | slow_hot, 57 GHz | schematic |
| power | at most 28 mW, locked at 61.5 GHz | 24.96 mW (13.87 mA) | typ | schematic |
| idle_current | at most 2 uA disabled | 0.011 uA | fast_hot | schematic |
| lv_stress | at most 1.32 V on any sg13_lv device | 1.207 V | fast_hot, -20 C | schematic |
| model_agreement | model edges within 1 GHz | not built | | listed in signoff/pending |
| lock_range_wide (stretch) | at least 8 % | 8.51 % | slow_hot | schematic |
| sensitivity (stretch) | -10 dBm or better | -6.6 dBm (-15.0 dBm at typ) | slow_hot | schematic |

The lock range at code 3 is 11.96 % at typical (57.14 to 64.40 GHz) and
13.95 % at fast_hot. The stress bench also prints the injector's peak
forward collector-base voltage, which reaches 0.69 V at -20 C against the
plan's budget of 0.5 V (doc/failures.rst).

## Using it

You need the IHP SG13G2 kit under `PDK_ROOT`, ngspice 45 with the kit's
OSDI models, tclsh 8.6, Python 3 with pytest, and `signoff`, the sign-off
command that this project is judged by. Only a run whose last line reads
SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is listed
in signoff/pending.

| Command | What it does |
|---|---|
| `make` | Runs the whole macro at typical: the divide bench (free-running, 61.5 GHz with code 3, then twice f0) |
| `make test` | Runs the tests of the trim procedure and of the lock measurement |
| `make check` | Runs what CI runs: the tests, `signoff run` on every configuration in signoff/, then prints signoff/pending |

While you work on one block, run one bench at one corner, for example
`signoff sim signoff/gonlock.toml lockrange --corner typ`.

## Testbenches

The benches are Tcl scripts (benches/*.tcl) that write ngspice decks, run
them one after another in the run folder that signoff gives them, and judge
each run with one lock measurement (benches/lib/lock.tcl). Lock is judged on
the differential output over a 1 ns window that opens at 2.5 ns: the drift
against fin/2 over floor(1 ns x fin/2) periods must stay below 10 deg, and
the output must exceed 50 mV peak. Every run drives rfin with 0.632 V peak
behind 50 ohm ramped in over 50 ps, code and en from vddl through 1 kohm
with 20 ps edges, and iref from a current source with 1 Mohm and 100 fF.
The outputs drive benches/load_latch.sp, a CML latch's clock input on its
own supply. Every run starts from a noise current across the tank, sized
from a .noise run of the disabled macro: its input-referred noise current
at 30 to 32 GHz. The current is a multisine of tones every 0.5 GHz from 20
to 45 GHz with phases drawn from the run's seed, not a trrandom source,
because the breakpoints of a sampled source stopped ngspice with "timestep
too small" (doc/failures.rst). Transients use trapezoidal integration,
reltol 1e-4 and a 0.2 ps maximum step.

| Bench | Runs | Rows |
|---|---|---|
| timestep | Edges at 0.2 ps to 0.05 GHz, then at 0.1 ps: both bracket ends again, a walk outward and a bisection | timestep |
| divide | Free-running, 61.5 GHz, twice f0, code 3 | lock_typical, lock_centred |
| lockrange | Free-running and a bisection of each edge to 0.25 GHz, code 3 | lock_range, lock_range_mismatch, lock_range_wide |
| trim | Eight free-running runs at 27 C and 1.8 V, the trim procedure, the five test inputs and the inputs either side of each handover at the corner's own temperature and supply, and a wake-up | trimmed_lock, trim_overlap, wake_lock, output_swing |
| power | One locked run at 61.5 GHz | power |
| idle | One transient with en low, iref off and every code bit set | idle_current |
| stress | Codes 0 and 7, then a disable and enable, at vfine 0 and 1.2 V | lv_stress |
| sensitivity | The trim, then a bisection on input power to 1 dB | sensitivity |

The plan listed some of these as plain decks. They are Tcl benches so that
every row is judged by the same tested lock measurement and edge search.

## Run costs

One 3.6 ns run of the macro at a 0.2 ps maximum step takes 23 to 28 s of CPU
at typical on this machine (8 cores, with eight runs at a time). A whole
sign-off took 22.4 to 27 minutes of wall time and about 150 CPU minutes.
The longest bench points are timestep at typical (23 runs, 732 to 813 s of
ngspice over two whole runs), whose row is listed first so that it starts
first, and trim at fast_hot (25 runs, 718 to 829 s).

## Repository

| Folder | Contents |
|---|---|
| spice/ | One block a file: gonlock (top), core, pair, injector, bank, varactor, bias, buffer, coil |
| benches/ | The Tcl benches, the latch load, the bench drivers, the lock measurement and the simulation runner |
| trim/ | The production trim procedure (Python) |
| signoff/ | gonlock.toml, the locked limits copy and the pending list |
| tests/ | Tests of the trim procedure and the lock measurement, and their inputs in tests/cases/ |
| doc/ | The design review table and the design failure notes |
