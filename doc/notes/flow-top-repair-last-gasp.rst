Last-gasp timing repair on paths that no sizing closes
======================================================

Failure
-------

In the run of build/flow_sim (the logic with the bits in two rows) the top's clock tree step took 1,607 CPU s
and its global routing 1,576 CPU s, together almost the flow's whole share. Setup repair took 484 s of wall
time after the clock tree and 358 s in global routing. The block's repair in global routing took 146 s.

Cause
-----

Both repairs work on the engine's paths to the bits' control pins (``lane[9].slice/next_target[5]``), which
miss the 2 ns word clock by about 2.3 ns on this RTL. After its main moves the repair enters a last-gasp
phase that runs to its cap of iterations. After the clock tree the main phase ended at iteration 279 with a
worst slack of -2,308.179 ps, and the last gasp ran on to iteration 1,200 and ended at -2,308.177 ps. In global
routing the main phase ended at iteration 257 at -2,381.051 ps, and 942 last-gasp iterations left the worst
slack unchanged. In the block the last gasp ran from iteration 524 to 651 on the rx_data path to a fifo entry
(flow-block-rx-data-entry), and its worst slack stayed at -64.840 ps.

Fix
---

Both designs skip the last gasp (SKIP_LAST_GASP = 1). The main phases, hold repair and every constraint stay as
they were. The saving has not yet been measured in a whole run. The figures above come from the step logs of
build/flow_sim.

Measured
--------

The run of main's RTL to global routing with the last gasp skipped (/work/runs/flow4/base, four threads)
took these CPU times against build/flow_sim. The RTL had changed in between (tracking), so the comparison is
not of the setting alone, but the repair's own times and end points show where the time went.

==================== ============== ===================== ======================
Design, step         build/flow_sim /work/runs/flow4/base Repair in base, wall
==================== ============== ===================== ======================
top, clock tree      1,606.5 CPU s  193.9 CPU s           40 s, 265 iterations
top, global route    1,575.6 CPU s  523.7 CPU s           63 s, 292 iterations
block, global route  430.1 CPU s    280.3 CPU s           68 s
==================== ============== ===================== ======================

The main phase ended at -2,003.6 ps after the clock tree and at -2,166.5 ps in global routing, on paths that
the pipelined engine is to remove. In the block it ended at -64.840 ps on the same rx_data path, the slack at
which the last gasp of build/flow_sim had also ended.
