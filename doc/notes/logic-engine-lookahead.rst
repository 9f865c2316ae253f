Engine paths through the head of the ring
=========================================

Failure
-------

The whole flow on asap7 (the bit hardened once and placed 16 times, slow and fast corners, 5 % derate) left a
worst word-clock setup slack of −2,236 ps at slow in the top. The failing paths ran from ``engine.ring[15]``
through the walk's arithmetic to the control pins of the bits (for example ``lane[9].slice/next_target[5]``)
and back into ``ring[0]``, about 130 cells deep. The hardened bit leaves 1,400 ps of the 2,000 ps word clock to
the top on these paths.

Cause
-----

Every value that a walk sends or writes back was worked out from the head in the same clock: the margin
product, the window with its choice among the copies one UI apart, the moved edges, the probe start with its
UI shift, the ref_dac taps after the level had been chosen, and the bits' results picked through a 16-way
multiplexer of the head's number.

Fix
---

The values that depend only on a bit's own fields and on register fields are worked out one place before the
head, the window and the margin product two places, and registered. The ring moves every word clock without
condition, so at the head they equal what the old logic gave, and the logic testbench printed the same codes in
every case (runs ``logic_main`` and ``logic_final2``). The bits' held results, all but the outside probe's, and
the head's slip and trim are taken a clock ahead, and the head's select is a one-hot register. The engine grew
from 6,754 to 8,318 cells in the quick Yosys count.

On the way, the first version with everything one place before the head left the window's search at −300 ps
between flops (Yosys with ABC's buffering and sizing), so the window moved one place further back. The ref_dac
taps of the Vref probe levels, worked out in the lookahead behind ``right_side``, gave −15 ps in the same
mapping, so only the taps that need no ``right_side`` stayed there. Without buffering, the quick mapping put
129 loads on one decode of the head's number (1,141 ps on one cell), which the one-hot select removed.

OpenSTA on the engine's Yosys netlist at the slow library, buffered before placement, now gives +265.2 ps
between flops and +496.4 ps from flops to the bits' inputs, against −687.7 and −1,432.4 ps before (doc/logic.rst,
Timing). These figures come from Yosys and OpenSTA with ideal clocks and no wires, not from the flow, whose run
has not been made again.

After routing
-------------

The whole flow on this RTL with the top's sparser straps (scripts/flow.py into /work/runs/coord/flow_i3, four
threads) routed with 0 violations but left −503.95 ps at slow on the window's search, from ``engine.ring[1]``
into ``engine.window[12]``: about 60 cells of adders, compares and the choice among the copies one UI apart
took 2,468 ps after the clock's arrival, where the estimate before placement had left +265 ps. The search now
takes two word clocks. The edges, width, middle and margin product are worked out on ``ring[BITS-4]`` and
registered, and the choice of the copy farthest inside the range follows on ``ring[BITS-3]``, so the window
still reaches the head unchanged. The logic testbench printed the same codes in every case (run
``logic_rtl7``), and a write of MARGIN now acts three word clocks late.
