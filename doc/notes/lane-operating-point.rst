Operating point of the lane
===========================

Failure
-------

The first lane decks started from a DC operating point. At tt it converged only by
source stepping after gmin stepping had failed, which took 6,700 iterations and
97 CPU seconds of the lane run. With ``noopiter`` and ``gminsteps=0`` the same
point took 427 iterations at tt, but at ss the clock-path front run then failed
outright ("Transient op failed, timestep too small").

Cause
-----

The dividers and the demux are built from single-phase flops whose internal nodes
have no DC path while a clock is stopped, and the 4 GHz ring of clk_div can hold
several patterns, so the slice has no unique DC solution (see the demux note on
the operating point of the dynamic flops).

Fix
---

Every lane deck now starts from rest (``uic``) with its supplies ramping from zero in
50 ps, and div_rst_n is held low until the forwarded clock has run for several
periods. The reference DAC outputs, which settle behind 2.5 pF over about 100 ns,
start at their DC values through ``.ic``. The read burst starts 1.31 ns into the run,
after the channel has charged to its idle level.

The iteration counts and times come from the lane decks that scripts/lane.py writes, ngspice on the transistor schematics.
