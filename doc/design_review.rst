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
       prints q3_vbc_v, which still misses the 0.5 V budget at slow_cold
       (doc/failures.rst).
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
     - tests/test_trim.py, the edge_66 and edge_57 cases. The width and a
       centre shift are provisional constants from slow_hot until the model
       exists.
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
     - Not built yet. Listed in signoff/pending under model.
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
     - The varactor gate is biased at vfine/2, which holds whether the macro
       is enabled or not. The stress bench runs vfine at 0 and 1.2 V,
       enabled and disabled.
     - stress bench, lv_stress.
