Registered engine
=================

Failure
-------

The engine's arithmetic from the ring's head back into the ring takes about 4.7 ns, so the word-clock paths
close only at 4,488 ps after the clock tree against the 2,000 ps period. A version of the RTL split it into
registered stages: five lookahead stages on the ring entries ahead of the head (window centre, width, margin,
the copy farthest inside the range, the switch targets and the Vref run length), the checker results
registered a word clock ahead, the walk step at the head and a finishing stage on the way back into the
ring, with every walk three word clocks longer. The same version took the write toggle on the rising edge of
tx_clk2g and passed it to the falling edge through a flop of its own, so that byte 0 leaves on the second
falling edge as the later bytes do, and registered the slipped byte before the FIFO.

OpenSTA on its Yosys netlist (slow Liberty, ideal clocks, late derate 1.05) then met every clock before
placement: word_clk +1,170 ps (-987 before), tx_clk2g +116 ps (-379), rx_clk2g +82 ps (-94). The hardened
bit routed with a worst rx_clk2g setup slack of +19 ps at slow, against -69.6 ps without the register on the
slipped byte. But the version grew to 36,024 cells and 8,714 flops in the quick Yosys count (34,732 and 7,785
before), and in the model's tracking bench at tt its worst strobe margin fell from 0.148 UI to 0.086 UI,
below the 0.1 UI of model_strobe_margin, with 0 errors in 1.598·10^7 bits. The logic testbench ran its 645
checks with 9 misses, 5 of them on bits other than the listed ones.

Cause
-----

Each walk starts later, so every burst samples other noise from the model, and the window edges of a delay
scan are the first and last codes at which one burst passed. The trained centre therefore moves by about a code
from one noise sequence to the next, and the checks of a strobe within one delay step of the model's eye
centre fail on other bits whatever the timing. Between tracking events the model bench's ramp carries the
eye about 2.6 delay steps toward the strobe's right side, so the margin at the end of an interval depends on
where the last event left the strobe. A run without the register on the slipped byte gave 0.102 UI, one step
of the shadow samplers (0.98 ps) from the other, and a run without a four-burst recentre scan gave 0.086 UI
again, so neither change alone is the cause.

Fix
---

None kept. The RTL stays on the unregistered engine, whose model rows are met, until the centring precision
is solved: the window edges need a pass count over more words than one burst, so that the trained centre no
longer follows the noise sequence. The registered stages, the write toggle's own flop and the register on the
slipped byte are then to be made again. On the way, two smaller failures were met: a byte-0 select compared
across the two edges of tx_clk2g kept the half cycle (-169 ps before placement), and Icarus 13 rejected
variable part selects of packed struct members, so the walk step wrote plain vectors.

Figures come from Yosys and OpenSTA runs on that version's netlist, from ``signoff sim signoff/dq_slice.toml
model --corner tt`` and ``logic --corner tt`` (model, Verilator), and from the flow (flow/run.sh) for the
hardened bit.
