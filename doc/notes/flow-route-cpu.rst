Detailed routing cost of the logic
==================================

Failure
-------

The first flow run on a two-bit part of the logic (6,140 cells from synthesis, 7,141 instances placed) took
3,948 CPU s, 3,167 of them in detailed routing, on three cores of a shared machine. That part holds about a
sixth of the cells of the whole logic, against a share of 60 CPU minutes for all of it.

Cause
-----

Global routing was not congested (at most 35 % of M2 used), but the first pass of the detailed router left
1,884 violations, most of them end-of-line keep-outs and rechecks on M2 and M3 where the pins of neighbouring
cells meet. Each later pass rips up and reroutes those regions, and every pass costs minutes.

Attempt
-------

A site of padding beside every cell in global and detailed placement, 40 % utilisation and a placement
density of 0.55 (50 % and 0.6 before) still left 1,672 violations after the first pass. The run took
4,240 CPU s with 3,654 in detailed routing, no better than before within the spread of a shared machine
(a run of the same settings on a copy with the rx_clk2g period fault took 3,131 s). Every run routed with 0
violations. The settings went back to 50 % and 0.6.

The cost per cell stays near 0.5 CPU s in detailed routing, so the flow of the whole logic fits its share only
once the logic is far smaller, as design review D41 asks. All runs were made with scripts/flow.py on the same
part.

Hardened bit
------------

Under the plan's fallback the per-bit datapath (dq_bit) is hardened once and placed 16 times, so detailed
routing pays for one copy of it. On the present RTL the block synthesised to 1,938 cells and its run took 1,895 CPU
s (765 s of wall time on four cores), routed with 0 violations:

========== ======= ========
Stage      CPU (s) Wall (s)
========== ======= ========
synth         19.7     19.7
floorplan     37.6     36.6
place         81.3     66.7
cts          191.8     78.0
grt          363.6    157.4
route       1149.1    361.4
finish        37.0     33.9
abstract      15.2     11.6
========== ======= ========

Detailed routing still costs about 0.6 CPU s a cell. Global routing is inflated by timing repair on the
receive path that misses its period (flow-block-rx-data-entry). The top synthesised to 13,057 cells of its own
beside the 16 macros, 44,065 cells for the whole logic, so at the same rate its detailed routing alone would
take about 7,800 CPU s. The flow of the whole logic therefore fits its share only once the engine is far
smaller. The top's run took 68 CPU s in synthesis, 130 in floorplan and 499 in placement, and was stopped in
the timing repair after the clock tree, with a worst setup slack of -2,362 ps after placement (from
``engine.ring[15][64]`` to the control pins of ``lane[7].slice``, 130 cells deep). It did not reach routing.
These figures come from the flow (flow/run.sh into build/flow_a, run by scripts/flow.py) on the present RTL.

A run on the registered engine's RTL (doc/notes/logic-registered-engine.rst), with 8 um of rows between the
blocks and 45 % utilisation (flow-top-leaf-buffers), went further. Its block synthesised to 1,890 cells and
took 1,186 CPU s, 854 of them in detailed routing. Its top synthesised to 13,116 cells of its own and took 73
CPU s in synthesis, 55 in floorplan, 502 in placement, 288 in the clock tree and 1,158 in global routing.
Detailed routing then ran for 8,099 CPU s (2,071 s of wall time on four threads), ended its first pass with
5,985 violations and was stopped in its second. The top alone thus takes well over 10,000 CPU s against the
3,600 of the flow's whole share. These figures come from the flow (flow/run.sh, run by scripts/flow.py).

Two rows of bits
----------------

The 4 x 4 array spread the top's ports and the macro pins over a die of about 180 um square, and every port
net crossed it. The bits now stand in two rows of 8 along the top and bottom edges (flow/lanes.tcl), the far
row mirrored. Each bit's ports to its analog slice and to the user (therm, hi, lo, trim, rx_clk2g, rx_data,
rd_word, rd_valid) sit on its outward edge and the engine's ports on the edge that faces the band between the
rows (flow/dq_bit/io.tcl). Every bit's top ports sit on the die edge beside it, the register bus on the left
edge and the clocks, reset and status on the right (flow/io.tcl). The block has a fixed footprint and routes
on M2 to M5 (flow-block-upper-layers), and the top's die is fixed at 254 um by 103 um.

Detailed routing reuses the access points that global routing's pin access writes to the database
(``-no_pin_access``), where it had analysed every pin a second time. On the block's routed run of build/r1 the
router, started by hand on the same global route with two threads, went through the same passes (442, 36,
17, 1, 1 and 0 violations, 8,141 um of wire either way) in 939 CPU s against 1,049 with its own pin access.

The top no longer buffers its ports (DONT_BUFFER_PORTS), because every port meets a bit's pin or an engine
cell a few microns away. On main's RTL (build/r2) the port buffers were 3,079 of the top's nets.

All runs were made with scripts/flow.py on four threads:

========== ============================ ================ ======================================
Run        RTL, layout                  Block            Top
========== ============================ ================ ======================================
build/r1   main, block 24.3 x 32.4 um   1,938 cells,     stopped in the power grid step
           routed to M7                 1,754 CPU s,     (flow-block-upper-layers)
                                        706 s wall
build/r2   main, block to M5, reused    1,938 cells,     13,073 cells, stopped in global
           pin access                   1,411 CPU s,     routing's timing repair after 1,521
                                        642 s wall       CPU s up to the clock tree
flow_sim   smaller engine, block 21.6 x  1,874 cells,     9,516 cells, 12,887 CPU s,
           32.4 um, no port buffers     1,425 CPU s,     4,091 s wall
                                        641 s wall
========== ============================ ================ ======================================

Global routing of the top on build/r2 found 292,126 um of wire with no overflow, against 336,236 um for the
4 x 4 array on the same RTL. The bits' own control paths are now the shortest part, and most of the wire
lies in the engine's cells and its broadcast nets along the rows.

The run of build/flow_sim was started through the sign-off (``signoff sim signoff/dq_slice.toml flow --out
build/flow_sim``) on the RTL with the smaller engine and 7-bit value ports. The top synthesised to 9,516 cells
of its own and took these CPU and wall times before detailed routing:

========== ======= ========
Stage      CPU (s) Wall (s)
========== ======= ========
synth         56.3     54.9
floorplan    117.3     81.9
place        649.9    387.9
cts         1606.5    552.7
grt         1575.6    583.3
========== ======= ========

The block of the same run routed with 0 violations after four passes (476, 35, 13 and 0) and took 1,425.4 CPU
s (640.8 s of wall time): 14.7 in synthesis, 33.4 in floorplan, 68.2 in placement, 171.3 in the clock tree,
430.1 in global routing, 664.0 in detailed routing, 29.4 in finishing and 14.3 in its abstract. Its corner
report gave worst setup slacks of -54.48 ps at slow (the rx_data path to a fifo entry,
flow-block-rx-data-entry) and 163.92 ps at fast, and worst hold slacks of 51.25 ps and 28.44 ps.

Of these, 484 s of the clock tree step and 358 s of global routing were setup repair, most of it in its last
gasp (flow-top-repair-last-gasp). Global routing found 158,380 um of wire with no overflow (9.4 % of the
routing resource used), and its pin access took 137 s. After global routing the worst setup slack was
-2,388.4 ps (the engine's paths to the bits' control pins, ``lane[9].slice/next_target[5]``) and the worst
hold slack 10.3 ps. The first detailed-route pass then took 3,022 CPU s (773 s of wall time) over 139,695 um
of wire and ended with 4,239 violations, 1,293 of them end-of-line keep-outs on M2 and most of the rest
rechecks, shorts and spacing on M2 and M3 among the engine's cells. The second pass took 3,531 CPU s (905 s of wall time) and ended with 698 violations, the third 1,340 CPU s
with 493 and the fourth 683 CPU s with 18, and the fifth ended with 0. Detailed routing took 8,738.6 CPU s
(2,312.4 s of wall time) and finishing 142.9 CPU s, so the top took 12,887.2 CPU s (4,090.9 s of wall time)
and the whole flow 14,312.7 CPU s (4,731.6 s of wall time), four times its share. Its figures through the
sign-off were 0 routing violations, worst setup slacks of -2,236.2 ps at slow and -358.3 ps at fast, worst
hold slacks of 23.93 ps at slow and -40.07 ps at fast (both the top's), 39,500 cells, a 5 % derate and
2 GHz for the fast clocks. The negative hold slack at fast appeared after global routing, whose repair had
ended at 10.3 ps over both corners. It lies on the ``tx_data`` outputs, whose minimum output delay counts from
the slow corner's clock arrival while the fast corner's clock reaches the 32:8 stage about 120 ps after the
edge. The worst setup path at fast (-358.3 ps, -443.9 ps at slow) is byte 0 of ``wr_word`` into the 32:8
stage, which has half a ``tx_clk2g`` cycle after its 400 ps input budget. OpenSTA on the routed database
(``open_final``) gave both paths.

Against the 4 x 4 array the wire of the first pass fell from 306,099 um to 139,695 um and its CPU time from
5,760 s to 3,022 s, but the pass alone still takes most of the flow's share, and the violations ask for
several more. The top's detailed routing therefore fits its share only with a far smaller engine or a way to
route the engine's cells with few end-of-line violations, which has not been found. The power grid step
gave no PDN-0110 warning in any run with two rows (build/r1, build/r2, build/flow_sim). In the 4 x 4 array
the 59 warnings lay in one line 2 um above the top row of blocks, at the edge of their halo.




First pass of the top
---------------------

The first pass of the top's detailed routing was studied on main's RTL. The block and the top up to global
routing ran once (``flow/run.sh /work/runs/flow4/base grt`` on four threads), and each choice below was then
routed from its own 5_1_grt.odb with the flow's call, stopped after the first pass (``-droute_end_iter 0``,
or stopped by hand as the second pass began). The CPU and wall times are the router's own for that pass (DRT-0267), all on four threads. The machine
was shared with other runs, and the comb run shared it with a whole flow run of four more threads.

The base run took much less than build/flow_sim before detailed routing. The block took 900.5 CPU s in all
(392 s of wall time) against 1,425.4, its detailed routing 405.8 CPU s against 664.0. The top took 33.1 CPU s
in synthesis, 44.9 in floorplan, 333.3 in placement, 193.9 in the clock tree and 523.7 in global routing,
1,128.9 in all against 4,006 (flow-top-repair-last-gasp). The top synthesised to 9,567 cells of its own, and
global routing found 159,646 um of wire.

========== ==================================== ======= ======== ========== ==========
Run        Choice                               CPU (s) Wall (s) Violations Wire (um)
========== ==================================== ======= ======== ========== ==========
drt_base   main's settings                        1,751      447      5,035    140,914
d035_drt   placement density 0.35 (0.60)          1,878      479      4,509    153,150
pdn54_drt  M5 and M6 straps at a 5.4 um pitch     1,718      439      3,874    140,458
comb_drt   the same straps, tx_data budget from     1,890      598      3,724    140,190
           a reference pin
pad1_drt   comb with a site of padding beside      2,141      549      4,016    143,561
           every cell
========== ==================================== ======= ======== ========== ==========

The run names are folders under /work/runs/flow4, each beside the run that made its global route (base,
d035, pdn54, comb, pad1). The comb run is the top from synthesis with both committed changes, and it shared the
machine with a whole flow run, which shows in its wall time. Its new output budget left 49 hold buffers in
the clock tree step and global routing against 317 in base (flow-tx-output-budget).

Density
~~~~~~~

The top's own cells take 1,640 um2 of the 9,432 um2 that the bits leave free, so at a placement density of
0.60 the global placer packs the engine into about a third of the band between the rows, left of centre. At
0.35 the engine spreads over 140 um of the band's 250 um, and the first pass left 10 % fewer violations but
routed 9 % more wire in 7 % more CPU time. The band's height bounds the spread, and the cost did not follow the
local density. The density stays at 0.60.

A site of padding on each side of every cell in global and detailed placement (pad1, from comb's floorplan)
left more violations than comb, 1,419 of them eolKeepOut on M2 against 1,245, and the pass took 2,141 CPU s.
The padding is not used.

Power grid
~~~~~~~~~~

The top's grid came from the kit's strategy for a top with macros, with M5 straps every 2.16 um and M6 straps
every 4.32 um. Each M5 strap meets every M2 rail through a via stack with pads on M3 and M4, and the router
held 50,055 V2 shapes and 50,071 M3 shapes (the block 1,890 of each). With both straps at the 5.4 um pitch of
the kit's grid for a flat design, the top holds 21,420 V2 shapes, and the first pass left 23 % fewer violations
(3,874), with fewer violations of every kind on M3 and M4 and fewer rechecks on M2. Its CPU time did not
change. The power grid step gave no warning. flow/pdn.tcl holds this grid.

Where the time goes
~~~~~~~~~~~~~~~~~~~

The pass's time is spread over the whole die. In drt_base the first fifth of the pass found no violation and
still took 73 s of its 447 s of wall time. A sample of 60 s of the pass (perf, 45,307 samples) found about 20 %
in the maze search, 10 % in building each worker's grid graph, 9 % in minimum-spacing costs and 10 % in memory
allocation, with the design rule checks at a few per cent and some samples without a symbol. The router's memory
rose to 7.4 GB to 8.4 GB in every run, against 1.6 GB for the block. The cost of the pass therefore does not
follow the violations that it leaves, and none of the choices above changed it by more than the spread between
runs. The layers are no lever either. The router takes them from set_routing_layers (it refuses
``-bottom_routing_layer`` as deprecated, /work/runs/flow4/layers_drt), so the top's detailed routing already
keeps to M2 to M7, and its wire ends at M7. The later passes rework only the regions with violations
(build/flow_sim: 3,531, 1,340 and 683 CPU s after 4,239, 698 and 493 violations), so fewer violations after the
first pass should shorten them. No whole detailed route was run with the new grid.

Setting DETAILED_ROUTE_ARGS drops no option that matters here. The stock call adds the via-in-pin layers, the
seed, the process node, the via generation switch and the power-via repair only where the platform or the
design sets them, and asap7 sets none of them. What is left is ``-droute_end_iter 64``, which equals the
router's own limit, and the router's own pin access, which ``-no_pin_access`` replaces with global routing's.

The grid of flow/pdn.tcl passes check_power_grid on both nets (all shapes connected), as the kit's grid did,
on the floorplan of /work/runs/flow4/pdncheck.

The block
~~~~~~~~~

The block's first pass takes about 150 CPU s of its 406 CPU s of detailed routing. Its own grid has M5 straps
every 2.976 um. From the same synthesis and floorplan, a grid with M5 straps every 5.4 um halved its V2 shapes
(945 against 1,890) and left 435 violations against 476, in the same 153 CPU s (/work/runs/flow4/blk_pdn54_drt
against /work/runs/flow4/blk_it0, the first pass of base's block). Its cells fill 64 % of a fixed footprint,
so a lower density cannot be had without a larger bit. The block's grid is unchanged.

Runs with the lookahead engine
------------------------------

Once the engine worked out the head's values from the entries behind it in the ring (doc/notes/logic-engine-lookahead.rst),
setup repair stopped churning and the top's detailed routing took fewer passes. Three whole runs of
scripts/flow.py on four threads followed, each into its own folder:

=========== ========================================= ========== ========== ============== ===============
Run         Change                                    CPU (s)    Wall (s)   Setup slow     Hold fast
=========== ========================================= ========== ========== ============== ===============
flow_rtl5   lookahead engine, byte 0 on the second    7,883.9    2,643.7    −267.81 ps     −40.54 ps
            falling edge, slipped byte registered                           (reg_rdata)    (tx_data)
flow_i3     registered read data, per-bit byte        7,500.4    2,478.2    −503.95 ps     +14.42 ps
            selects, straps at 5.4 um, tx budget at                         (window
            each corner                                                     search)
flow_r7     the window's search in two word clocks    5,907.3    1,979.6    −39.45 ps      +17.12 ps
=========== ========================================= ========== ========== ============== ===============

In flow_r7 the block took 716.6 CPU s and the top 5,190.8, of which 123.4 in the clock tree, 457.6 in global
routing and 4,148.9 in detailed routing (4,729, 483, 11 and 0 violations after its passes). Every run routed
with 0 violations, and every slack other than setup at slow is met in flow_r7. doc/flow.png shows the routed
logic of flow_r7 (M2 to M7 of 6_final.gds, made with flow/image.py at 1,000 pixels), from the flow.

