Design review
=============

The plan was reviewed before design work by reviewers who had only the
specification, the locked limits and the plan. They worked concrete cases
by hand and reported faults they could show. A second review of the plan
added the cases C1 to C5. The plan was fixed for every serious case. The
table gives each failing case, its severity, the fix and the test or run
that covers it. Tests are named by file, benches by sign-off bench and row.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The tank swing was counted single-ended. With 0.34 V of differential
       swing the outputs reach only 0.24 V at fast_hot.
     - Serious
     - Swings are differential peaks. Tail 5.5 mA, output targets 450 mV at
       typical and 350 mV at fast_hot.
     - trim bench, output_swing. The divide bench prints fixed_swing_mv.
   * - R2
     - 0 dBm on a bare injector base overdrives it tenfold. The tail
       rectifies and Q3's collector-base junction opens at slow_cold.
     - Serious
     - A capacitive divider at Q3's base (cin, csh) sets the drive.
     - power bench, power (measured locked at 0 dBm). The stress bench
       prints q3_vbc_v, 0.36 V at slow_cold on the extracted core, inside
       the 0.5 V budget (T7 below).
   * - R3
     - The N-th crossing fell after the end of a 3.5 ns run.
     - Serious
     - Steady-state runs end at 3.6 ns, the wake-up run at 6.1 ns.
     - tests/lock.test, the 66 GHz cases. In a locked 66 GHz run to
       3.6 ns the N-th crossing falls by 3.53 ns and one more follows, so
       it is never the last crossing of the run. The tests use the full run
       and a run cut 5 ps after the N-th crossing.
   * - R4
     - A signed drift accepted every input below the lower lock edge.
     - Serious
     - Lock is judged on the magnitude of the drift.
     - tests/lock.test, the pulled-oscillator and offset cases.
   * - R5
     - An inverted code polarity needed a 1.2 V supply inside the macro.
     - Serious
     - A set bit switches capacitance in. The middle code is 3.
     - divide bench, lock_typical at code 3. The trim bench's free-running
       sweep, which the trim procedure rejects unless f0 falls with code.
   * - R6
     - The top code missed 66 GHz at the slow corners.
     - Serious
     - The bank spans 71 GHz (code 0) to 54 GHz (code 7) at typical.
     - trim bench, trimmed_lock and trim_overlap at slow_cold and slow_hot.
   * - R7
     - The trim accepted a part whose edge window ends short of 66.5 GHz.
     - Serious
     - 57 and 66 GHz must each lie 0.5 GHz inside a window. The width is to
       come from the narrowest characterised corner of the model.
     - tests/test_trim.py, the edge_66, edge_57, guard_low, guard_high and
       model-file cases. The trim reads each code's width, and the centre
       shift, from that code's narrowest corner in model/parameters.txt,
       made by make model-params.
   * - R8
     - A timestep search inside the coarse bracket could never fail.
     - Serious
     - Both bracket ends are re-tested at 0.1 ps, then a walk outward and a
       bisection.
     - tests/lock.test, the edge_shift cases. timestep bench, timestep.
   * - R9
     - An on switch's gate sits at vddl, above the 1.0 V stress budget.
     - Minor
     - On gates are budgeted at vddl. Other pairs stay below 1.0 V.
     - stress bench, lv_stress.
   * - R10
     - A measured nan passed every overlap test.
     - Minor
     - Every f0 must be finite and within 25 to 40 GHz.
     - tests/test_trim.py, the nan, inf, out-of-range and missing cases.
   * - R11
     - The model went silent without input.
     - Minor
     - The model runs at f0 after two missing input periods.
     - model/gonlock_tb.sv, the free-running case after the input stops
       (make model-test, in Icarus and Verilator).
   * - R12
     - Wake-up was judged only from 3 to 4 ns.
     - Minor
     - The wake-up run ends at 6.1 ns and reports the worst of three windows.
     - trim bench, wake_lock. tests/lock.test, the worst-window cases.
   * - R13
     - The run-time estimate left out the planted faults.
     - Minor
     - The timestep row is listed first. Run costs are recorded.
     - README.md, run costs.
   * - C1
     - The trim bench re-trimmed at every temperature and supply, so a
       table that fails when the part warms up was never tested.
     - Serious
     - The table is made once for each process at 27 C and 1.8 V, and used
       at the corner's own temperature and supply.
     - trim bench, trimmed_lock, wake_lock and output_swing.
   * - C2
     - Inputs near a code handover were never simulated, so a modelled
       window wider than the real one could pick a code that does not lock.
     - Serious
     - The trim bench also locks inputs 0.1 GHz either side of each
       handover with the code that the table picks.
     - trim bench, trimmed_lock (trim.drift_deg holds the worst).
   * - C3
     - The iref pin had no capacitance to charge at wake-up.
     - Serious
     - Every bench puts 100 fF on iref, the largest the port table allows.
     - trim bench, wake_lock.
   * - C4
     - Sorting windows by frequency hid swapped code wires.
     - Serious
     - The trim stops unless f0 falls strictly as the code rises.
     - tests/test_trim.py, the swapped case.
   * - C5
     - lv stress was measured only at vfine = 0.6 V.
     - Serious
     - The varactor gate was biased at vfine/2, and is now biased at 0.6 V
       from vvar, so vfine draws no current (T4 below). The stress bench
       runs vfine at 0 and 1.2 V, enabled and disabled.
     - stress bench, lv_stress.

Review of the first cut
-----------------------

The first cut, with every row met on the schematic, was read as netlists
and waveforms, and runs were made outside CI at crossed corners and with
coupled coils. A later review of the changed plan added the cases V1 to
V10. Figures below are from the schematic unless the extracted layout is
named.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1, V4, V5
     - The fin component of the pair's emitter current drove the tank's
       common mode, 37 ohm at 61.5 GHz. At slow_cold, 61.5 GHz, code 3 each
       tank node swung from 0.95 to 2.28 V, which put the pair and Q3 into
       forward bias together.
     - Serious
     - The fixed MIM was split into one MIM from each tank node to vss, so
       the same differential capacitance also loads the common mode. The
       common mode fell to 9.4 ohm at 61.5 GHz at typical, and the tank's
       common-mode swing at slow_cold fell to 0.18 V peak to peak with its
       trough at 1.20 V. The lock range at slow_hot rose from 8.51 to
       15.75 % before the drive cut of V9.
     - divide bench, cm_57_ohm, cm_61p5_ohm, cm_66_ohm and the peak over 40
       to 80 GHz at every corner. stress bench, pair_vbc_v and q3_vbc_v.
       make coils (doc/coil_variants.rst) for k = -0.15 and +0.5.
   * - T2
     - vbase carried 0.22 V peak to peak at fin through the two pair base
       resistors.
     - Serious
     - A 10 um MIM bypasses vbase at the pair. A divide run at slow_cold,
       61.5 GHz, made outside CI, gave 3 mV peak to peak.
     - Run outside CI, recorded here.
   * - T3, V6
     - The buffer sinks had about 0.18 V of Vce at each output trough at
       slow_cold.
     - Serious
     - The sink degeneration fell from 0.2 V to 80 mV. The lower tank
       common mode also raised the trough.
     - trim bench, sink_vce_min_v, the lowest over the five test inputs at
       every corner.
   * - T4, V7
     - Each set code pin drew 11 uA into a gate divider and vfine 5.5 uA
       into a bias divider, while the idle bench counted vcc alone.
     - Serious
     - The code pins feed gates alone. The varactor gates take 0.6 V from a
       new bias output, vvar, so vfine is a well load. The bank's on
       plates are pulled to vlow (0.2 V), which holds the gate oxide under
       the limit with the gates at vddl (doc/failures.rst).
     - idle bench, idle_ua as the sum of vcc, en, code2..0 at code 7,
       vfine at 1.2 V and iref, with each pin printed. stress bench,
       lv_max_v, at vfine 0, 0.6 and 1.2 V, woken from the disabled state
       and then through a disable and enable.
   * - T5
     - A run stopped with "timestep too small" at exactly its stop time.
     - Serious
     - Every transient ends a ninth of a step after its nominal stop
       (doc/failures.rst).
     - The stress bench rerun at ff, 1.89 V, -20 C with wcs passives,
       outside CI. make crossed runs that crossing.
   * - T6, V8
     - The edge searches took their outer ends as unlocked without running
       them.
     - Serious
     - The searches run the centre and both outer ends, 8 GHz either side
       of twice f0, and fail with a message naming the end that misbehaves.
       One extracted 3.6 ns run took 33 s of CPU against 28 s on the
       schematic once each bank bit was drawn as one device.
     - tests/lock.test, the edge and edges cases. lockrange and timestep
       benches. README.md, run costs of the whole sign-off.
   * - T7
     - Q3's collector-base junction reached 0.69 V forward at -20 C.
     - Minor
     - Retried after T1, T2 and V9: 0.36 V at slow_cold on the extracted
       core with the 2.9 um input MIM, inside the plan's 0.5 V budget.
     - stress bench, q3_vbc_v.
   * - V1
     - Extraction can move code 0's window so that 66 GHz falls less than
       0.5 GHz inside it.
     - Serious
     - The fixed MIM is sized on the extracted core. At 8.45 um the
       extracted core ran 6 % below the schematic (code 3 at 29.4 GHz at
       typical), and at 7.1 um code 3 runs at 31.0 GHz and code 0 at
       33.1 GHz at ss, 27 C, 1.8 V, which leaves 66 GHz 3.0 GHz inside
       code 0's trim window.
     - trim bench, edge_margin_ghz, trimmed_lock at the slow corners, on
       the extracted core.
   * - V2
     - Capacitance-only extraction leaves out the tank runs' inductance.
     - Serious
     - spice/gonlock.sp carries the series inductance of the drawn tank
       runs, 1.9 pH a side, computed from their lengths by the formula
       beside it. The runs to the bank are 24 to 60 um, longer than the
       plan's 10 um, which is listed in signoff/pending.
     - Every row of the macro, which simulates it.
   * - V3
     - A circuit fault in a core file never reaches the simulated netlist
       once the core is drawn.
     - Serious
     - Circuit faults go into blocks that stay schematic, aimed at
       lock_typical. The coil's series resistance typed ten times too large
       stops the oscillation. A tail reference mirror ten times too narrow
       still locked 61.5 GHz at typical with 256 mV of swing, so the fault
       that moves the tail current is the mirror ten times too wide, which
       moved f0 to 28.8 GHz.
     - tests/faults/coil_series_r_tenfold.patch and
       tests/faults/tail_mirror_wide.patch, the faults check of
       signoff/gonlock.toml.
   * - V9
     - The tail current rose 49 % under drive against the plan's 25 %.
     - Minor
     - The input MIM went from 4 to 2.9 um, a 24 % rise at typical.
     - power bench, tail_driven_ma, tail_undriven_ma and tail_ratio_pct.
   * - V10
     - A bank switch with an even finger count puts both outer diffusions
       on one plate.
     - Minor
     - Each bit's switch has an odd finger count (1, 3 and 5).
     - lvs and pex of gonlock_core.
   * - Pair Vbc
     - The pair's forward collector-base voltage reaches about 0.8 V at
       -20 C against the plan's 0.4 V budget, because the larger swing
       that the lower common mode allows adds to it.
     - Minor
     - Not fixed. Cutting the base coupling from 6 to 5 um left 0.78 V and
       cut the lock range at slow_hot to 8.62 %. On the extracted core it
       is 0.87 V at fast_hot, -20 C. It is a budget of the plan, not a row,
       and is listed in signoff/pending.
     - stress bench, pair_vbc_v.
   * - Crossed corners
     - The locked corners pull process, passives and supply the same way,
       so a crossing could hide a miss.
     - Serious
     - Every bench but timestep and sensitivity was run outside CI at five
       crossings (ff at 85 C and 1.71 V, ss with bcs passives at -20 and
       85 C, ff with wcs passives at -20 and 85 C), first on the schematic
       and then on the extracted core with the quadrature stage. On the
       schematic every row held, and the idle bench's run at ss, bcs, -20 C
       was refused by the sign-off because 0.001 uA looked like a figure in
       the wrong unit, so the idle bench now declares idle_ua as printed. On
       the extracted core the quadrature phase error reached 3.31 deg at ss,
       bcs, -20 C, and the lowest buffer sink Vce 0.281 V there, under the
       plan's 0.3 V. Both are listed in signoff/pending.
     - make crossed, doc/crossed_corners.rst.

   * - QP1
     - The quadrature stage did not fit its current budget. Sized at their
       least, followers, four more followers after the filter, two limiters
       and bias took 13.3 mA, 47 mW in all.
     - Serious
     - No followers after the filter. The filter is driven by followers of
       the stage's own on the tank, and each of I and Q has an amplifier
       (1 mA) and a limiter (2.4 mA). The stage takes 14 mA, 48.63 mW in
       all at typical in the power bench.
     - power bench, quad_power.
   * - QP2
     - A filter with its I and Q inputs tied lets RC set the phase, 2.2
       degrees at fast RC and 28.5 GHz.
     - Serious
     - The I inputs alone are driven. The Q inputs are joined, returned to
       the drive's level through 4 kohm and held at ac ground by a 220 fF
       MIM, because with them floating a load on the outputs moved I
       against Q (doc/failures.rst). The quadrature runs print the normal
       output's third harmonic.
     - trim bench, quad_phase at every corner and quad_h3_pct. quad bench,
       quad_phase_mismatch.
   * - QP3
     - The stage and two latch loads in every run would take one CI run
       from 168 to about 290 CPU minutes.
     - Serious
     - One run with the stage was timed before any quadrature row landed,
       and the I/Q latch loads sit only in quadrature-mode runs. The first
       whole run still took 298 CPU minutes. Runs that only decide lock are
       now judged from 1.5 ns, slow_hot at 57 GHz with code 5 was rerun to
       show that it locks from there, transients use KLU, the lock range and
       timestep searches are seeded from model/parameters.txt, and jobs
       follow the cores (doc/failures.rst). The whole run took 152 CPU
       minutes in 77 minutes on two cores.
     - README.md, run costs of the whole sign-off.
   * - QP4
     - A follower behind the buffer's outputs has no headroom at slow_cold.
     - Minor
     - The drive followers hang on the tank nodes.
     - trim bench, quad_swing at slow_cold.
   * - QP5
     - A quadrature-mode wake-up is the easier case, because the stage's
       followers add negative resistance to the tank.
     - Minor
     - wake_lock keeps its quad-low run. A separate quadrature-mode wake-up
       gives the I/Q figures from 3 ns, which made the stage's own bias
       feed faster (doc/failures.rst).
     - trim bench, wake_lock and quad_phase.
   * - QP6
     - The quadrature rows were not locked when the plan was read.
     - Minor
     - The five rows are in the locked limits and stand in signoff/pending
       until met.
     - signoff/pending.
   * - X1
     - The model holds only near the middle code. At typical code 0 locked
       from 64.3 to 71.7 GHz against the model's 63.7 to 73.6 GHz.
     - Serious
     - ``make code-edges`` records the model's and the transistors' edges of
       every code at every corner. With the middle code's width for every
       code it put 4 of 62 edges between 57 and 66 GHz more than 0.5 GHz
       from the model's (commit 0f60b46). The model now takes each code's
       own Q, Iinj/Iosc and swing from that code's ac and locked runs, and
       the trim takes each code's own width from its narrowest corner. The
       record at commit e12ddb3 puts 1 of 62 edges off in band (code 4's
       upper edge at slow_hot, 0.625 GHz), and the datasheet states where
       the model holds. The rest stays listed in signoff/pending.
     - make code-edges, doc/code_edges.rst (every corner); model/gonlock_tb.sv
       (codes with their own Q, Iinj/Iosc and swing); tests/test_trim.py
       (unequal widths, dashes, nested windows).
   * - X2
     - Every macro figure was labelled as extracted, while the bias,
       buffer and coil are schematics.
     - Serious
     - Every transistor figure in the README and the datasheet reads
       "extracted core, schematic bias, buffer, quadrature stage and coil".
     - README.md and doc/datasheet.rst.
   * - X3
     - No bench printed the npn collector-emitter peaks, and at 1.89 V and
       -20 C the pair reached 1.67 V and the buffer sinks 1.51 V against a
       BVceo of 1.4 V.
     - Minor
     - The stress bench prints each npn's peak Vce, its reverse Vcb and the
       collector current at the Vce peak, at both temperatures, for the
       pair, Q3, the buffer and the quadrature stage. The datasheet gives
       them against BVceo and BVcbo. The buffer sinks, which carried
       2.16 mA at 1.53 V, are now npn13G2v, rated to 2.5 V in the kit's
       model card, and their slower fall brought the buffer followers from
       1.437 to 1.402 V (doc/failures.rst, "Buffer sinks above BVceo", with
       the three cures that were tried and dropped). The quadrature stage's
       devices were repaired with Y7 below. Every npn that conducts at its
       Vce peak keeps at least 0.105 V from the Vce at which its base
       current reverses, except Q3, the limiter tails and the quadrature
       sinks after a wake-up (S2 below, signoff/pending).
     - stress bench, the group figures such as sink_vce_v.
   * - X4
     - The crossed-corner and coil records were made on the schematic core.
     - Minor
     - Both were rerun on the extracted core with the quadrature rows, and
       their misses are kept on their pages and in signoff/pending: the
       quadrature phase error reached 3.31 deg at ss with bcs passives and
       -20 C, and with the coil's halves coupled at k = +0.5 wake_lock and
       the quadrature wake-up missed at slow_hot.
     - make crossed, doc/crossed_corners.rst. make coils,
       doc/coil_variants.rst.
   * - X5
     - The sensitivity search never ran its -30 dBm end.
     - Minor
     - The bench runs -30 dBm before the bisection and fails with a message
       where 61.5 GHz still locks there.
     - sensitivity bench.
   * - X6
     - ``make`` on a fresh clone stopped, because the divide target did not
       draw the core first.
     - Minor
     - Every target that simulates depends on ``layout``.
     - Makefile (divide, crossed, coils, model-params, lock-power,
       code-edges, datasheet).
   * - Y1, DP3
     - The drive's third harmonic set the quadrature error: the followers
       slewed on 47 fF of their own sinks, the drive carried 4.5 to 5.8 %
       against 1.4 to 1.5 % at the tank, and the stage alone reached 3.1
       to 4.3 deg at 1.3 V peak.
     - Serious
     - Two Nx=2 sinks a side at 0.65 mA an emitter behind 32 ohm (13 fF),
       with their own reference in the bias, a 7 fF MIM on each filter
       output and 600 ohm amplifier loads. The stage draws 0.45 mA less
       in quadrature mode than before. Under mismatch the phase error now
       reaches 3.70 deg at typical, which misses quad_phase_mismatch and is
       listed in signoff/pending. Every quadrature run prints the third
       harmonic at the filter's input.
     - quadblock bench, quad_block_phase (signoff/gonlock_quad.toml);
       trim bench, quad_phase, quad_h3_drive_pct; make crossed,
       doc/crossed_corners.rst.
   * - Y2, DP1
     - The bias lines settled 1.0 to 5.5 ns after the enable edge, and a
       2 % band on a line at one Vbe does not show that its current has
       settled.
     - Serious
     - MIM kicks from a buffered enable edge on iref, pg and pq, a doubled
       pg feed, npn13G2v followers for voff and vlow, and mirror pairs sized
       for equal heating (qt shifted 0.15 V above its base line, qv behind
       8 kohm). The tail and buffer sink currents, the rails and every off
       plate settle within 5 % by 1.1 to 1.9 ns, but the quadrature sinks
       take 2.17 ns at typical, so bias_settle stays listed in
       signoff/pending with five attempts in doc/failures.rst.
     - bias bench, bias_settle (signoff/gonlock_bias.toml), which judges
       currents and plates on 50 ps means against a run with en held high.
       The trim bench prints its wake-up windows from 2 ns.
   * - Y3, DP2
     - The bank's off plates hung on 220 kohm and settled in hundreds of
       nanoseconds.
     - Serious
     - The plate resistors are the shortest rhigh, 1.0 to 2.1 kohm, in the
       bank schematic and in layout/gonlock_core.py, and voff is a follower
       that draws nothing while disabled. vlow carries 400 ohm, because the
       on plates now pass current into it.
     - bias bench (each off plate at code 0); gonlock_core drc, lvs and
       pex; stress bench, lv_stress; idle bench, idle_current.
   * - Y4
     - quad_power had 2.7 % of margin and quad_swing 7 %.
     - Minor
     - The stage's repair returns 0.45 mA in quadrature mode, against
       0.90 mA that the bias repair adds in both modes: quad_power is
       49.39 mW at typical and 52.42 mW at ff with wcs passives and -20 C
       (make crossed), and quad_swing 308.7 mV at slow_hot.
     - power bench, quad_power; trim bench, quad_swing; make crossed for
       the crossings' power.
   * - Y5
     - crossings/ held more than crossings, and two files shared a name.
     - Minor
     - The runs outside CI that write records in doc/ are in records/, each
       named for the page that it writes.
     - records/ (make crossed, coils, code-edges, lock-power).
   * - Y7
     - The output sinks ran 0.04 to 0.08 V from the Vce at which their base
       current reverses.
     - Minor
     - The quadrature sinks are denser and sit behind 32 ohm, the limiter
       base bias is an npn13G2v, and the buffer sinks were already
       npn13G2v.
     - stress bench, npn_margin_v: every npn that conducts at its Vce peak
       gets a DC sweep at the run's process and temperature with its own
       base resistance and current, and the bench prints its margin and
       any device under 0.1 V.
   * - DP4
     - Drawing would drop the runs between blocks with the blocks' wire
       loads.
     - Serious
     - The runs from the tank to the buffer and the quadrature followers
       (7.1 pH and 1.6 fF a side, 1.75 fF across) and from each output to
       its pins (2 fF a side, 2.1 fF across) are in spice/gonlock.sp from a
       floorplan of the four blocks, and left the block schematics in the
       same change. The block benches place the same runs.
     - spice/gonlock.sp; buffer and quadblock benches.
   * - DP5
     - The filter's ring forces one crossing of I over Q.
     - Serious
     - Each output is to get equal crossings with both neighbours when the
       stage is drawn. The stage is not drawn yet.
     - Not built yet: gonlock_quad's lvs and extraction, listed in
       signoff/pending until the stage is drawn.
   * - S1
     - Waking from the disabled state lifted the on bank gates to 1.370 V
       at fast_hot, 85 C.
     - Serious
     - Gate MIMs of four times the area, fed through 3.4 kohm, hold them
       at 1.298 V.
     - stress bench wake-ups, lv_stress.
   * - S2
     - The npn stress table came from 1.2 ns disable cycles and missed the
       wake-up peaks (Q3 1.896 V).
     - Minor
     - The table is taken from the wake-up runs, with each peak's corner
       and the disabled Vce.
     - stress bench group figures.
