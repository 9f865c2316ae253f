Capture window of rx_retime
===========================

Failure
-------

rx_retime captured the mux output two inverters after the opposite phase's strongarm
clock. The chain testbench at 20 mV overdrive measured 15.8 ps of setup against 62.4 ps
of hold at ss, and 38.6 ps of setup against 33.0 ps of hold at ff. The capture sat at
the start of the mux output's window at ss and nearer its end at ff.

Cause
-----

The mux output of a phase holds a bit from the moment its own decision passes the
strongarm, the rs_latch and the mux until the other phase's decision changes the
select, about one UI. Both ends lie a decision after a strongarm clock, and the
strongarm decides slowest at ss, so at ss the window moves later than two inverters
follow.

Fix
---

The capture clock passes four gates after the opposite phase's strongarm clock: an
inverter, a copy of the rs_latch nand with its other input held on, an inverter, and the
2-fin driver of the flop clocks. The extra gates move the capture by about 13 ps at ss
and 8 ps at ff, and with the resized strongarm (see the note on its resolution) the
margins are:

====== ========= ======== ==================================
Corner Setup, ps Hold, ps d_even change after sampling, ps
====== ========= ======== ==================================
tt     41.4      32.3     127 to 129
ss     32.3      46.4     153 to 156
ff     47.7      24.4     112 to 113
====== ========= ======== ==================================

d_even and d_odd change later by the same amount, still inside the window of the
demux's first flops, which read every bit in the same runs.

All figures come from testbench/chain_bench.sp through signoff's sim command, ngspice on
the transistor schematics. The first-cut figures are from its runs at ss and ff before
the change.
