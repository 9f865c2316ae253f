CPU time of the offset testbench
================================

Failure
-------

The offset testbench (scripts/offset.py) took 1,243 to 1,723 CPU seconds a run against the plan's 4 CPU
minutes, and the sign-off runs it at six corners and three more times for the trim fault. A run by hand at tt
with the present cs_sampler (--jobs 2, other benches sharing the machine, ngspice on the transistor schematics)
took 1,496 s: 1,326 s in the ten seed decks, 165 s in the trim table deck and 1.6 s in the reference run.

Cause
-----

Every period of a deck simulates the whole slice copy, about 1.2 CPU s at tt, and a deck runs until the last
of its four samplers is done. ngspice starts from the initial conditions (uic), so start-up costs no operating
point, only the four warm-up periods of each deck. The periods of that run, counted per sampler and per search,
were:

.. list-table::
   :header-rows: 1

   * - Search
     - Sampler periods
     - Periods a sampler
   * - untrimmed threshold (two checks at ±150 mV and ten halvings)
     - 480
     - 12
   * - calibration sweep from code -31
     - 3,182
     - 80
   * - trimmed threshold
     - 360
     - 9
   * - trim table, 33 codes on each of four samplers
     - 500
     - 125

The seed decks ran 103 to 119 periods each (1,154 in all) and the table deck 129. The calibration sweep was
two thirds of the work, because the logic's sweep starts at code -31 and every sampler flips near code 0.

Fix
---

The trim table now runs first, and each sampler's sweep is simulated from the first code whose decision the
table does not settle (first_code). A code is passed over only when the sampler's own untrimmed threshold,
moved by that code's step in the table of the sampler without mismatch, lies more than 6 mV plus a quarter of
the step below the tied input. From there on the logic's sweep runs as before, with the same settling and the
same holds on a 0, and it still steps down below its start from a settled 0. At the kept code the trimmed
threshold is compared with the table's prediction, and where they differ by more than the bound that sampler's
sweep is run again from code -31 (calibration_swept_again). This runs only with --from-table, for the reason below.

The bound was checked on the decisions of the full sweep at tt (the run above): of every code that read 0 in
any settled period on the 40 samplers, none lies inside the codes that would have been passed over, and the
closest lies 2.0 mV inside the bound of 4 mV then tried (a code predicted 3.7 mV below the input that still
read 0 in calibration), so the bound was raised to 6 mV. The table's prediction at the kept code was within
2.8 mV of the trimmed threshold on every sampler.

The ±150 mV checks now run only when the untrimmed search finds no threshold, to tell a dead chain from an
offset beyond the search.

Results
-------

.. list-table::
   :header-rows: 1

   * - Run
     - CPU s
     - Deck periods, seeds and table
     - Trimmed, untrimmed, sigma
     - Range over sigma, reversals
   * - tt, full sweep (by hand)
     - 1,496
     - 1,154, 129
     - 5.45, 28.77, 15.71 mV
     - 3.99, 17
   * - tt, sweep from first_code, same netlist as the full sweep (by hand)
     - 752
     - 420, 125
     - 6.24, 28.76, 15.70 mV
     - 3.99, 17
   * - tt, wire 0.3 fF (signoff sim)
     - 775
     - 444, 125
     - 4.97, 29.18, 15.98 mV
     - 3.41, 15
   * - ss, wire 0.3 fF (signoff sim)
     - 1,184
     - 896, 125
     - 6.67, 62.43, 20.69 mV
     - 1.94, 23

The first two rows ran with sampling capacitors of 5.5 fF on the same netlist, the others with 6.2 fF, all
three with the first version of first_code, which started a sweep below code 0 after the two periods of the
change of mode only. Against the full sweep at tt the untrimmed worst, the sigma, the range over sigma and the
reversals held within 0.02 mV, 0.01 mV, 0.05 % and none, and 39 of the 40 codes were the same. Seed 9 e_hi kept
code -8 where the full sweep kept -7, and the trimmed worst rose from 5.45 to 6.24 mV. Its code -7 lies on its
flip (it read 0 and then 1 in the full sweep), and its settled decision there depended on how long ago the
sweep had moved the bank to the other output: about 50 periods from -31, 12 from a start at -12. A start below
code 0 now holds its first code for SIGN_SETTLE (12) more periods. Run again on the same netlist at tt (by hand,
791 CPU s, 542 and 125 deck periods), seed 9 e_hi kept -7 as in the full sweep, but seed 2 o_lo kept -3 where
the full sweep kept -2, and the trimmed worst stayed at 6.24 mV. The figures are therefore not the same, and
the default stays the full sweep from code -31; --from-table is left for runs made while designing. At ss with doubled
wires the table's prediction at the kept code lay outside the bound on four of the 40 samplers, so their sweeps
ran again from code -31, and seeds 4 and 7 took 251 and 288 s where the others took 57 to 75 s. On the other
36 it lay within 10.8 mV of the trimmed threshold, where it had been within 2.9 mV at tt.

The limit of 4 CPU minutes is not met, and with the default full sweep the run takes about what it took
before. Not run after these changes: ss, ff and ff with doubled wires. The seed decks now spend about 10 periods on the untrimmed threshold,
22 on the sweep, 9 on the trimmed threshold and 4 warming up, and the table deck its 125.
