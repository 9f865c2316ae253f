CPU time of the offset testbench
================================

Failure
-------

The offset testbench (scripts/offset.py) took 1,243 to 1,723 CPU seconds a run against the plan's 4 CPU
minutes, and the sign-off runs it at six corners and three more times for the trim fault. A run by hand at tt
with the present cs_sampler (--jobs 2, other benches sharing the machine, ngspice on the transistor schematics)
took 1,496 s: 1,326 s in the ten seed decks, 165 s in the trim table deck and 1.6 s in the reference run.

With the full sweep kept as the default, the clean-clone run took 979, 936 and 994 CPU s at tt, ss and ff and
1,234 to 1,281 s with doubled wires, about 112 of the sign-off's 277 CPU minutes.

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

The cost of one period was measured on the deck of seed 1 at tt, run as a plain transient over 41.6 periods with
ngspice's own counters. It took 74 time points a period, 56 of them at the 2 ps step limit and the rest near the
four corners of the bench clock, and 3.7 Newton iterations a point. Device evaluation took 92 % of the analysis
time and the matrix factor and solve 5 %, so the cost follows the number of transistors in the deck. ref_dac is
not among them, because the decks already carry each of its outputs as a source with the output resistance and
decoupling of the reference run, which is the only run of ref_dac itself (about 1 CPU s). The slice copy holds
310 transistors: 212 in the four sampler chains, 26 in clk_buf and the strongarm clock inverters, 32 in the two
dfe muxes and 40 in the two retimes. Run with a pause before each read, as the bench runs, the same deck took
3,496 points and 12,568 iterations against 3,076 and 11,306 in the plain transient, because each pause falls
0.5 ps before a corner of the bench clock and ngspice places a time point at the pause as well.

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

The decks were then made cheaper without changing the searches. The slice copy leaves out the two dfe muxes and
the flops of the two retimes, because every decision is read at the rs_latch ahead of them, and each retime
keeps its first clock stage (two transistors), its load on the strongarm clock. That leaves 242 transistors.
Each read now falls on a corner of the bench clock (the rise of the next period for the even phase, the start
of the fall for the odd phase), 105.5 ps after the sampling edge instead of 105 ps, so a pause adds no time
point. The next input is then set 19.5 ps before the sampling edge instead of 20 ps. The periods of every search,
the sweep from code -31 with its settling, and the step limit are unchanged.

These changes were made one at a time and each was run at tt and at ss before the next (see Results). The
decisions read again a period later at ss went from 101 to 104, 108, 89 and 91. The last two fell because the
rs_latch output, which the dfe muxes load through dec_b, falls up to 5.6 ps earlier without them (toggling data
in a plain transient of the ss deck). The calibration codes did not move.

Other ways were measured on short transients of the deck of seed 1 and were not taken further.

.. list-table::
   :header-rows: 1

   * - Change
     - Cost
     - Effect on the sampler
   * - step limit 3 ps or 4 ps instead of 2 ps
     - 27 % or 41 % fewer time points
     - latch differential at the strongarm clock moved by up to 0.54 mV or 1.9 mV at the input, enough to move
       codes whose step is about 2 mV
   * - step limit 1 ps
     - 84 % more time points
     - up to 0.19 mV at the input against 2 ps, a measure of the time-step error in the figures
   * - KLU instead of Sparse 1.3
     - no faster, with the same iterations
     - none
   * - retime clock stages kept whole (9 transistors each) instead of the first stage
     - 14 more transistors
     - below 0.1 µV at the input, against at most 0.8 µV with the first stage alone

Fewer periods were not tried again. The earlier runs with --from-table showed that a calibration decision next
to the flip depends on how long ago the sweep moved the trim bank, whose floating plates settle over tens of
periods, so dropping a period of the sweep or its settling can move a code. The warm-up and the first period at
each code are part of that history in the same way.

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

With the default full sweep the run took about what it took before first_code, and ss, ff and ff with
doubled wires were not run with first_code.

With the full sweep a sampler spends about 10 periods on the untrimmed threshold, 80 on the sweep and 9 on the
trimmed threshold, a seed deck warms up for 4, and the table deck runs 125. The runs below compare the smaller
decks and the reads on the clock corners, added one at a time, with the full sweep before them. Each row is one
run of 40 samplers and the trim table, by hand with one ngspice run at a time, except the first row of each
corner, which ran two at a time. Codes moved counts the calibration codes that differ from the first row of the
same corner.

.. list-table::
   :header-rows: 1

   * - Run
     - CPU s
     - Deck periods, seeds and table
     - Trimmed, untrimmed, sigma
     - Range over sigma, reversals
     - Codes moved, decisions read again
   * - tt, full sweep before these changes (signoff sim)
     - 791
     - 1,052, 125
     - 5.445, 28.794, 15.676 mV
     - 3.973, 19
     - reference, 0
   * - tt, retime flops left out
     - 874
     - 1,052, 125
     - 5.444, 28.795, 15.674 mV
     - 3.974, 19
     - 0, 0
   * - tt, and reads on the clock corners
     - 709
     - 1,052, 125
     - 5.444, 28.801, 15.673 mV
     - 3.976, 19
     - 0, 0
   * - tt, and dfe muxes left out
     - 627
     - 1,052, 125
     - 5.447, 28.799, 15.663 mV
     - 3.978, 19
     - 0, 0
   * - tt, and each retime cut to its first clock stage
     - 533
     - 1,052, 125
     - 5.447, 28.799, 15.653 mV
     - 3.981, 19
     - 0, 0
   * - ss, full sweep before these changes
     - 940
     - 1,095, 125
     - 7.181, 29.090, 15.962 mV
     - 3.112, 25
     - reference, 101
   * - ss, retime flops left out
     - 872
     - 1,100, 125
     - 7.181, 29.092, 15.957 mV
     - 3.112, 25
     - 0, 104
   * - ss, and reads on the clock corners
     - 722
     - 1,100, 125
     - 7.183, 29.106, 15.955 mV
     - 3.113, 25
     - 0, 108
   * - ss, and dfe muxes left out
     - 544
     - 1,092, 125
     - 7.192, 29.091, 15.933 mV
     - 3.117, 25
     - 0, 89
   * - ss, and each retime cut to its first clock stage
     - 535
     - 1,094, 125
     - 7.192, 29.098, 15.933 mV
     - 3.117, 25
     - 0, 91

Against the first row of its corner the last row moved no code, the trimmed and untrimmed worst by at most
0.011 mV, the sigma by 0.029 mV and the range over sigma by 0.21 %, and the reversals not at all. The CPU seconds
of these runs depend on what else the machine runs by up to about a quarter, so they show the trend only.

At tt and at ff the bench before and after these changes also ran side by side, one ngspice run each, so that
both saw the same load until the faster one ended. The first row at tt is the same run as the hand run before
the changes, whose figures matched the signoff sim run above exactly.

.. list-table::
   :header-rows: 1

   * - Run
     - CPU s
     - Deck periods, seeds and table
     - Trimmed, untrimmed, sigma
     - Range over sigma, reversals
     - Codes moved, decisions read again
   * - tt, full sweep before these changes
     - 904
     - 1,052, 125
     - 5.445, 28.794, 15.676 mV
     - 3.973, 19
     - reference, 0
   * - tt, with all of them
     - 621
     - 1,052, 125
     - 5.447, 28.799, 15.653 mV
     - 3.981, 19
     - 0, 0
   * - ff, full sweep before these changes
     - 711
     - 1,048, 125
     - 5.576, 28.616, 15.594 mV
     - 4.422, 14
     - reference, 0
   * - ff, with all of them
     - 537
     - 1,048, 125
     - 5.588, 28.629, 15.559 mV
     - 4.430, 14
     - 0, 0

At tt with doubled wires (wire 3e-16) the bench before the changes (by hand) and after them (signoff sim) kept
the same 40 codes, with trimmed worst 4.440 and 4.440 mV, untrimmed worst 29.336 and 29.338 mV, sigma 16.010
and 16.017 mV, range over sigma 3.399 and 3.400, 15 reversals each and 15 and 5 decisions read again. These two
ran at different times (969 and 313 CPU s), so their CPU seconds are not compared.

The changes cut the CPU time by about 30 % (31 % at tt and 24 % at ff side by side). Run with its pauses as in
the bench, the deck of seed 1 now takes 11,150 iterations on 242 transistors over 41.6 periods against 12,568 on
310, 31 % fewer device evaluations. The same tt run through signoff sim on a quieter machine took 317 CPU s, so
the 4 CPU minutes are not met even then. The rest of the cost lies in the 212 transistors of the four sampler
chains and in the periods of the searches, which these changes leave alone. Not run after them: the
doubled-wire rows at ss and ff, and the sign-off as a whole.

The figures come from scripts/offset.py, run by hand except for the first tt row of the stepwise runs and the tt
runs after all changes at 317 CPU s and with doubled wires, which ran through signoff sim, and from plain
transients of its seed 1 deck at tt and ss, all ngspice on the transistor schematics.
