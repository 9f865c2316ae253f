Logic
=====

The logic of the DQ slice (``dq_logic``) runs on the 500 MHz word clock and serves 16 DQ bits. It holds the
register block, one training and tracking engine, and per bit the datapath that must run at the bit's own rate
or drive its own slice: the 8:32 stage with its FIFO and bit slip, a self-synchronising PRBS7 checker, the
delay stepper with its registered thermometer, and the registered codes. The 32:8 stage of all bits runs on
``tx_clk2g``. The RTL is synthesisable SystemVerilog in ``rtl/``, one module a file.

The engine runs each burst on all 16 bits at once and then visits the bits one at a time. The state of each
bit (working code, window edges, Vref window, codes per UI, status flags and a few scratch fields) is kept in
a ring of 16 entries that moves one place every word clock. Only the entry at the head of the ring passes
through the engine's arithmetic, so a walk of 16 word clocks updates every bit once and no arithmetic is
repeated per bit. A walk reads the bit's checker results, which hold until the next burst clears them, and
loads the bit's codes (delay target, ref_dac taps, trims, slip, probe edge) into the bit's own registers as it
passes. The engine sends the new codes and one load strobe of each kind to every bit at once, with a one-hot
select of the bit at the head, so a bit loads only while it is selected. Two trims travel at a time, one for
the ``e`` samplers and one for the ``o`` samplers. The register block reads a bit's own fields through a
7-bit port of each bit, the widest field. The logic holds no strobe table. It learns the number of delay codes
in one UI from its own delay scan, so it needs nothing that depends on the corner.

.. list-table::
   :header-rows: 1

   * - File
     - Module
   * - ``dq_logic_pkg.sv``
     - constants: ``ALIGN_WORD``, ``DRAM_LATENCY_WORDS``, step codes, register addresses, reset values, the PRBS7
       function that the model's DRAM also uses
   * - ``dq_logic.sv``
     - top level
   * - ``dq_regs.sv``
     - register block
   * - ``dq_sequencer.sv``
     - training and tracking engine with the ring of per-bit state
   * - ``dq_bit.sv``
     - datapath of one bit: its registered codes, probe edge and probe results, and the three modules below
   * - ``dq_prbs_check.sv``
     - PRBS7 checker and calibration counts of one bit
   * - ``dq_rx_lane.sv``
     - byte-path bit slip, 8:32 stage and FIFO into the word clock of one bit
   * - ``dq_delay_step.sv``
     - delay code of one bit, moved one step a word clock, and its registered thermometer
   * - ``dq_tx_serial.sv``
     - 32:8 stage of all bits
   * - ``dq_reset_sync.sv``
     - reset synchroniser

Ports
-----

Per-bit fields are flattened: bit ``i`` of a field ``W`` wide is ``[i*W +: W]``.

.. list-table::
   :header-rows: 1

   * - Port
     - Dir
     - Width
     - Function
   * - ``word_clk``
     - in
     - 1
     - word clock, 500 MHz
   * - ``tx_clk2g``
     - in
     - 1
     - write clock, 2 GHz, rising edges together with ``word_clk``
   * - ``rst_n``
     - in
     - 1
     - asynchronous reset, released through a synchroniser in each clock domain
   * - ``reg_write``, ``reg_addr``, ``reg_wdata``
     - in
     - 1, 12, 32
     - register write on ``word_clk``
   * - ``reg_rdata``
     - out
     - 32
     - read data of ``reg_addr``, registered on ``word_clk`` one word clock after ``reg_addr``, with the
       per-bit fields of the engine held back until the bit number has been held (see Registers)
   * - ``dram_pattern``
     - out
     - 2
     - 0 user data, 1 PRBS7, 2 the align word, 3 bus idle
   * - ``dly_therm``
     - out
     - 16×63
     - strobe delay, thermometer code, one unit a word clock at most
   * - ``hi_code``, ``lo_code``
     - out
     - 16×7
     - ref_dac taps, Vref + h1 and Vref − h1
   * - ``trim``
     - out
     - 16×24
     - sampler trims, sign and magnitude, sampler ``s`` of bit ``i`` at ``[i*24 + s*6 +: 6]``
   * - ``cal_en``, ``dfe_force``
     - out
     - 16, 16×2
     - calibration inputs of the samplers
   * - ``term_en``, ``drv_en``
     - out
     - 16, 16
     - termination for reads, driver for writes
   * - ``div_rst_n``
     - out
     - 1
     - divider reset, released four word clocks after the logic leaves reset
   * - ``rx_clk2g``, ``rx_data``
     - in
     - 16, 16×8
     - each bit's receive clock and byte
   * - ``tx_data``
     - out
     - 16×8
     - write bytes, changed on the falling edge of ``tx_clk2g``
   * - ``rd_word``, ``rd_valid``
     - out
     - 16×32, 16
     - delivered read words on ``word_clk``
   * - ``wr_word``
     - in
     - 16×32
     - write words on ``word_clk``
   * - ``train_busy``, ``train_done``, ``train_fail``
     - out
     - 1 each
     - training status
   * - ``track_active``, ``probe_active``, ``idle_gap``
     - out
     - 1 each
     - tracking runs, a probe burst is under way, the read bus is idle for a recalibration

Sampler order is 0 ``e_hi``, 1 ``e_lo``, 2 ``o_hi``, 3 ``o_lo``, where ``e`` samples on ck0 (even bits) and
``o`` on ck180 (odd bits). Word bit 0 is the earliest bit on reads and the first bit out on writes.

Registers
---------

Addresses are word addresses. Every writable field has a range. A write outside it, a write with bits set
outside the fields, and a write to a read-only or unmapped address are refused: the old value stays and
ERROR bit 0 is set. ERROR bit 0 is sticky and is cleared by writing 1 to it. Unmapped addresses, among them
0x005 and 0x040 to 0x07F, read 0.

.. list-table::
   :header-rows: 1

   * - Address
     - Name
     - Fields
     - Range
     - Reset
   * - 0x000
     - CTRL
     - bit 0 START (reads 0), bit 1 TRACK_EN, bit 2 WRITE_MODE
     - 0..7
     - 0x2
   * - 0x001
     - STATUS (RO)
     - [3:0] step, 8 busy, 9 done, 10 fail, 11 timeout, [15:12] step that timed out, 16 any calibration failure
     -
     - 0
   * - 0x002
     - ERROR
     - bit 0 refused write
     - 0..1
     - 0
   * - 0x003
     - H1
     - [6:0] h1 preload, DAC codes
     - 0..40
     - 16
   * - 0x004
     - VREF
     - [6:0] Vref preload, DAC codes
     - 20..107
     - 68
   * - 0x006
     - BURST_WORDS
     - [10:0] words per PRBS check
     - 4..1024
     - 16
   * - 0x007
     - SETTLE_WORDS
     - [5:0] words waited after a ref_dac code change
     - 1..63
     - 40
   * - 0x008
     - TRACK_INTERVAL
     - [15:0] words between the starts of two tracking events
     - 16..65535
     - 8192
   * - 0x009
     - PROBE_CODES
     - [3:0] probe distance from a window edge, and the step of a window that has moved, delay and DAC codes
     - 1..8
     - 3
   * - 0x00A
     - MARGIN
     - [7:0] least distance from the strobe to each edge of a window with full margin, 1/256 UI
     - 0..128
     - 26
   * - 0x00B
     - SCAN_RAISE
     - [4:0] DAC codes by which both thresholds move up for the raised delay scan
     - 1..31
     - 24
   * - 0x010..0x018
     - TIMEOUT[1..9]
     - [4:0] exponent N, the time-out of steps 1 to 9 is 2^N word clocks
     - 4..24
     - see below
   * - 0x100 + 16·bit + k
     - per bit (RO)
     - see below
     -
     -

.. list-table:: Time-out defaults
   :header-rows: 1

   * - Step
     - Name
     - N
     - Word clocks
   * - 1
     - preload
     - 6
     - 64
   * - 2
     - calibrate
     - 13
     - 8192
   * - 3
     - delay scan, with the raised scan where one is needed
     - 14
     - 16384
   * - 4
     - Vref scan
     - 14
     - 16384
   * - 5
     - h1 scan
     - 16
     - 65536
   * - 6
     - recalibrate
     - 13
     - 8192
   * - 7
     - recentre
     - 14
     - 16384
   * - 8
     - align
     - 12
     - 4096
   * - 9
     - track, each probe event, window switch or idle gap
     - 12
     - 4096

.. list-table:: Per-bit registers
   :header-rows: 1

   * - k
     - Contents
   * - 0
     - delay code now applied
   * - 1, 2
     - hi_code, lo_code
   * - 3..6
     - trims as signed values, sampler order
   * - 7
     - cal_fail[3:0], one bit a sampler
   * - 8, 9
     - window left and right edge, delay codes, signed; an edge beyond the range is the same edge of the
       neighbouring window moved by one UI of codes, so it can lie below 0 or above 63
   * - 10, 11
     - Vref window low and high, DAC codes
   * - 12
     - bit slip, 32..63 after align
   * - 13
     - step status: bit 0 trained, 1 no delay window, 2 no Vref window, 3 no alignment, 4 a calibration
       failure, 5 no window had the margin and the widest was taken, 6 a Vref edge lies at the scan bound,
       7 the codes per UI came from the raised scan, 8 no codes per UI could be learned (the bit fails)
   * - 14
     - codes per UI that the bit learned, 0 until learned

``reg_rdata`` is registered. It shows the data of the address that ``reg_addr`` held at the previous rising
edge of ``word_clk``, so a read takes one word clock and reads 0 during reset. Fields 0 to 6 and 12 are read
from the bit's own registers. The other fields are kept in the engine's ring, and the engine copies those of
the bit that ``reg_addr[7:4]`` selects each time that bit passes the head of the ring, which is once every 16
word clocks. A read of field 7 to 11, 13 or 14 is therefore valid once ``reg_addr[7:4]`` has held the bit's
number for 16 word clocks, and reaches ``reg_rdata`` one word clock later. The fields of one bit can then be
read one after another, each one word clock after its address. While the engine runs, such a value can be up
to 16 word clocks old. Note that a write or a read of any address below 0x100 also sets ``reg_addr[7:4]``, so
it moves the selection as well.

Training
--------

Writing START runs the steps below for all 16 bits together. Each step has its own time-out. When one expires,
training stops with STATUS fail and timeout set and the step in STATUS[15:12]. A bit that finds no window fails
alone, the other bits train on, and STATUS fail is set at the end. Done with fail clear means every bit trained.
While training runs, ``term_en`` is on and ``drv_en`` off whatever WRITE_MODE holds.

Every measurement is one burst. A walk loads the new codes, the engine waits until each bit's delay has
reached its target one unit a word clock, then waits six words (the byte path, the 8:32 stage, the FIFO and
the read register), or five words plus SETTLE_WORDS when a ref_dac code has changed, clears the checkers and
counts the words. A burst ends when every bit has delivered its words, so a bit that delivers none holds the
step until its time-out. The next walk reads each bit's result while the checkers hold it.

A PRBS burst passes when the checker saw no error and at least one 1. The checker predicts each bit from the
bits 6 and 7 earlier in the received stream (x^7 + x^6 + 1), so it needs no seed and no word alignment. An
error-free stream under that rule is either all zeros or PRBS7 itself, whose share of ones over four or more
words lies between 47 and 53 %, so the test is the 40 to 60 % ones test and keeps a lane stuck at 0 from
passing.

1. Preload. Vref and h1 come from the VREF and H1 registers, so the thresholds are conditioned from the start.
   Trims are cleared, the slip goes to 32 and the codes per UI to 0.
2. Calibrate. ``cal_en`` ties every sampler to its own threshold. With ``dfe_force`` 1 the two hi samplers are
   calibrated together, then with ``dfe_force`` 2 the two lo samplers. The signed trim is swept upward from
   −31. Each step counts 64 decisions of each sampler, the first four even and four odd bits of 16 words. The
   flip is the first step whose majority is 0 after a majority of 1, and the sampler ends on whichever of the
   two codes around it has its count of ones nearer 32 (the lower code on a tie). A sampler whose majority is
   0 at −31 or still 1 at +31 has no flip: its cal_fail bit is set and it keeps the end code.
3. Delay scan. All 64 codes, one PRBS burst each. A run of at least four passing codes is a window, and its
   edges are its first and last codes. An edge at code 0 or 63 lies outside the range. Each bit keeps its first
   left and first right edge inside the range, and takes its codes per UI from the next like edge (left after
   left or right after right) at least 12 codes later, as the mean of both pairs where it finds a left and a
   right pair. Where the scan holds no such pair, a raised scan
   follows (below). The window is the pair of kept edges, with a right edge below the left one moved up by one
   UI of codes. Of the copies of that window one UI apart, the one whose centre lies farthest inside the range
   (``min(centre, 63 − centre)`` largest) is taken, so drift has room on both sides. The window has full
   margin when half its width is at least ``ceil(codes per UI × MARGIN / 256)`` codes. Where it has not, it is
   taken all the same and status bit 5 is set. A bit without both edges fails with no delay window.
4. Raised scan. Only when some bit found no pair: all 64 codes again with both thresholds raised by SCAN_RAISE
   DAC codes. The narrower window at the top of the eye leaves two like edges in range, and the bits that
   needed it take their codes per UI from this scan (status bit 7) and their window from the first scan. A bit
   that finds no pair here either fails with status bits 1 and 8.
5. Vref scan. At each bit's delay centre, Vref is swept over every code that keeps both thresholds inside the
   DAC, h1 to 127 − h1, with hi = Vref + h1 and lo = Vref − h1. The longest passing run gives the Vref window
   and its centre. An edge of that run at either end of the sweep sets status bit 6.
6. h1 scan. A delay scan is made at h1 = preload, preload − 4 and preload + 4 (within 0..40), and each bit
   keeps the h1 that gave its widest window.
7. Recalibrate. Calibration again, each sampler at its trained threshold.
8. Recentre. A delay scan with the final codes sets the trained delay code and edges.
9. Align. The DRAM sends ``ALIGN_WORD`` (0xB1E42D97, whose 32 rotations all differ). The engine checks one bit a
   word clock. A bit whose word does not match slips by one bit, and four matching checks in a row lock it.
   A changed slip reaches the delivered words within seven word clocks, well before the bit's next check 16
   word clocks later. The slip starts at 32 and stays within 32..63, so a later window switch can move it
   either way. A bit that tries 64 slips fails.

Tracking
--------

After a training with fail clear, and while TRACK_EN is set and WRITE_MODE clear, an event starts every
TRACK_INTERVAL words, counted from the start of the last one. An event that lasts longer delays the next.
Three events in four are delay events, and every fourth is a Vref event or an idle gap, in turn. Each bit keeps
its own window: the left and right delay edges as delay codes and the low and high Vref edges as DAC codes.

A delay event begins with a walk that writes each bit's low probe edge while user words still flow. A delay or
Vref event then asks the DRAM for PRBS7 and raises ``probe_active`` once the user words still in flight have
reached the bus, with the first PRBS word. All 16 bits then probe together, the low (left) edge first and then the high (right) edge. Each edge is
measured with one PRBS burst PROBE_CODES inside it and then one PROBE_CODES outside it, and its window is
updated as below. The sequencer then asks for user data again (after a Vref event only once SETTLE_WORDS have
passed, so that ref_dac has settled back), and ``probe_active`` falls once the last PRBS word has been
delivered.

.. list-table::
   :header-rows: 1

   * - Inside probe
     - Outside probe
     - Update
   * - passes
     - fails
     - none
   * - passes
     - passes
     - the edge moves out by one code
   * - fails
     - either
     - the eye has moved: both edges and the working code move PROBE_CODES away from that edge at once

A delay probe walks the strobe one code a word clock. A walk writes each bit's probe edge into the bit, moved
by one UI of codes where its probes would leave the range. On one broadcast command every strobe steps to twice
PROBE_CODES (at most 15 codes) inside its probe edge, and from there to the inside and the outside probe on two
more, while every word sampled on the way is checked as well. The checked walk spans three times PROBE_CODES
across the edge, more than the gap between two eyes, so a probe passes only when the window reaches it without
a gap, never in the neighbouring eye, as long as the eye moves less than twice PROBE_CODES between two events.
The bit keeps both results, and a last broadcast command steps every strobe back to its inside probe. The next
walk updates the edge and writes the other side's probe edge, and the walk after the high edge sends each
strobe to its working code. A Vref probe sets each bit's taps in a walk, with both thresholds kept inside the DAC.

After a delay event, one walk moves the working code of every bit whose window moved or whose strobe is still
stepping one code toward the window middle, unless it has just moved away from a failed edge. Vref moves one
DAC code toward the middle of its window after each Vref event, within the same rules. When the window middle
lies more than the margin beyond code 0 or 63 and the same point one UI away lies inside the range, a window
switch follows under ``probe_active``. The bit's strobe walks to the window one UI away, its edges move by one UI
of codes and its slip moves by one bit the other way, so the delivered words keep their latency.

The codes per UI are learned once, in training, and map every probe of an edge near either end of the range.
They are learned to within about two codes (27 to 31 against the model's 29.6 in the ``skew`` case), and the
line's step drifts as well (29.6 codes per UI at 25 °C and 0.70 V, 27.7 at 150 °C and 0.63 V in the tt model),
so a mapped probe can land a few codes from the edge it stands for. In a bench copy that drove the ``skew``
case beyond the specification, to 150 °C with a 70 mV supply step at TRACK_INTERVAL 256, bits 5 to 7, whose
left edges sat at codes 0 to 3, lost their eye with 201 errors while each bit took its codes per UI from one
pair. With the mean of both pairs the same run counted 0 errors, and bit 8 ended 0.34 UI from the middle of
its eye, outside the 0.25 UI that the bench asks after the specified drift.

The window taken in training lies farthest inside the range, and the specified drift moves it by about a third
of a UI at the parameter set's step, so a switch needs a window trained near an end of the range and a line
with short steps. The ``switch`` case of the testbench gives it both.

An idle gap raises ``idle_gap`` and sets ``dram_pattern`` to 3. One sampler of every bit, in turn, is measured
with ``cal_en`` at its threshold and stepped toward its flip, at most four codes, and ends on the code whose
count lies nearer 32.

With every register at its reset value, the three delay events of the ``phases`` case held ``probe_active`` for
715 words per bit, about 238 words each, where 3 % of the reset TRACK_INTERVAL of 8192 is 245 words. Most of it
is the four bursts and the strobe travel. A Vref event held it for 394 words at BURST_WORDS 8, most of it the
SETTLE_WORDS after each ref_dac step, in the ``skew`` case before the changes of
doc/notes/logic-probe-share.rst, and that length was not measured again. The model's tracking bench, which ramps 100 °C over 32,000 words, measured these shares and margins
with every other register at its reset value. The row at 8192 is the model bench run under Results, the others
are runs of the same bench binary with the interval set by its ``+track_interval`` argument, built from an
earlier state of the RTL that took its codes per UI from one pair of edges:

.. list-table::
   :header-rows: 1

   * - TRACK_INTERVAL
     - Events
     - Probe share
     - Errors
     - Strobe margin, UI
   * - 4096
     - 7
     - 6.5 %
     - 0
     - 0.117
   * - 8192
     - 3
     - 2.5 %
     - 0
     - 0.148
   * - 10240
     - 3
     - 2.6 %
     - 0
     - 0.070
   * - 16384
     - 1
     - 0.9 %
     - 5
     - −0.008

The runs at 8192 and above held no Vref event, which is longer, so over a long run the share at 8192 comes to
about 3 %. The model compresses the drift of a real part into tens of microseconds, so the longest interval
that follows its ramp is a property of the bench rather than of the part.

Read and write stages
---------------------

Each bit's receive byte passes a bit slip on its own ``rx_clk2g``. The slip register sets a delay of
68 − slip bits: the low three bits select an 8-way shift within the byte from the byte and the one before it,
and the upper bits select a delay of 0 to 4 whole bytes from a short chain of byte registers. The slipped
byte and its slot are registered once more on ``rx_clk2g``, and the 8:32 stage writes them from there into a
four-entry FIFO with a Gray-coded write pointer, so the words always start at the same byte slot and the FIFO
runs at a fixed rate whatever the slip. The write pointer moves with the slot count, not with the registered
slot, so the last byte of a word lands in its entry one ``rx_clk2g`` cycle after the pointer has moved. The
entry is read at least two word clocks after that, so the extra register delays no delivered word. The word
clock reads an entry
when the write pointer, through two synchroniser flops, differs from its read pointer. Four entries are needed
because a word is read two to three word clocks after it was written, and a two-entry FIFO would be
overwritten first. The clocks are mesochronous, so the FIFO neither fills nor empties once running. The slip
changes only during align and a window switch, where the words around the change are not used, so it enters
the receive clock domain without a synchroniser.

The 32:8 stage runs on the falling edge of ``tx_clk2g``. A toggle of the word clock is taken on the rising edge
of ``tx_clk2g`` one cycle after the word-clock edge and passes to the falling edge through a flop of its own, so
no path from the word clock meets a half cycle. Each bit's eight data flops take their byte through a one-hot
byte select of their own. Every select runs free over the four falling edges of a word, steps from its own
state, and is set to byte 2 by the falling edge that finds the toggle changed. Yosys merges flops that load
the same value, so 16 copies of one shared count would come back as one register driving all 128 data flops.
Bytes 0 to 2 are taken straight from
``wr_word`` on the second to fourth falling edges after the word-clock edge, the first 750 ps after it. Byte 3
is due on the fifth, after ``wr_word`` has moved on, so it is held from the fourth. Every bit of one ``wr_word``
cycle leaves on the same edge, byte 0 first, and ``wr_word`` is a two-cycle path of ``tx_clk2g`` (the top's
constraints set it so).

.. list-table:: Latencies
   :header-rows: 1

   * - Path
     - From
     - To
     - Latency
   * - write
     - word-clock edge with ``wr_word`` valid
     - byte 0 launched on ``tx_data``
     - 750 ps (second falling edge of ``tx_clk2g``)
   * - write
     - word-clock edge with ``wr_word`` valid
     - byte 3 launched on ``tx_data``
     - 2,250 ps (fifth falling edge)
   * - register read
     - ``word_clk`` edge with ``reg_addr`` valid
     - ``reg_rdata``
     - one word clock
   * - read
     - FIFO write pointer moved past a word
     - ``rd_word`` and ``rd_valid``
     - two to three word clocks, set by the pointer's synchroniser

Only control state takes the reset: state machines, valid bits, pointers, counters that decide control, and
registers whose value an output shows during reset (the codes, trims, ``rd_word`` and ``reg_rdata``). The
ring, the FIFO entries, the byte path, the checker history and the probe registers take none, because they are
always written before they are used. The thermometer is loaded on every clock from values that the reset
defines, so it takes none either and is known one clock into reset. The byte selects load byte 0 on every
falling edge while the write side's reset is asserted, and ``tx_data`` follows them, so both take no reset and
``tx_data`` is known two falling edges into reset.

Timing
------

The engine's arithmetic on a bit does not wait for the bit to reach the head of the ring. The ring moves one
place every word clock whatever the walk does, so the entry one place before the head is the head of the next
word clock. Everything that depends only on a bit's own fields and on register fields is worked out on that
entry and registered: the window of a scan's end with its copy farthest inside the range, its margin flag and
width, the edges and working code after a failed or widened probe, after a window switch and after the update
that follows a delay event, the vref moves of a Vref probe, the ref_dac taps of the levels that the walk can
send, and the probe edges with their UI shift. The window and the margin product take two word clocks and are
worked out two places before the head. At the head these registers hold exactly what the same logic would give
on the head itself, so the walk only chooses among them. The checker results, the calibration counts, the
slip and the selected trim of the next head are taken from its bit one word clock ahead as well. They change
only while a burst is counted or while the bit is at the head of a walk, and every walk that reads them starts
at least one word clock after the count has ended. So is the result of the inside probe, which is captured long
before the walk that reads it. The result of the outside probe is read at the head, because the walk after
that probe starts on the clock at which it is captured, and so are ``aligned`` and ``rd_valid``, because the
align check reads the word just delivered.

Two inputs are handled apart. ``right_side`` enters the probe values, and it never changes on the clock
before a walk that reads them. The probe edge of the walk that starts an event is worked out for both sides,
because that walk clears ``right_side`` as it begins. The registers that feed the lookahead reach the engine
later than a write: PROBE_CODES and SCAN_RAISE act one word clock after the write and MARGIN three. The engine
reads PROBE_CODES everywhere through one registered copy, so a walk never mixes the old and the new value. The
logic testbench gave the same output in every case, code for code, as the RTL without the lookahead.

The head's select is a one-hot register that turns with the ring, so the 16-way choices of the bits' results
are AND-OR trees and ``head_bit`` leaves the engine straight from a flop.

The figures below come from OpenSTA on Yosys netlists of each module alone (the quick Yosys run of Size,
``flatten``, the ASAP7 RVT SS Liberty files), with ideal clocks, no wire load, and the late derate of 1.05 and
early of 0.95. The engine's word clock has 2,000 ps. The bits' outputs reach the engine at 600 ps and its
outputs to the bits are needed at 1,400 ps, the 70 % that the hardened bit's constraints leave to the top.
``trim_selected`` and the bits' value port arrive at 1,400 ps, the register fields at the clock edge and
``reg_addr`` at 400 ps, and the engine's outputs to the top's ports are needed 400 ps before the edge. The
quick mapping leaves high-fanout nets unbuffered, so each netlist was also run through OpenROAD's
``repair_design -pre_placement`` (fanout at most 16, no placement) before the same report. The old RTL is
the one before the lookahead and the write and receive changes below.

.. list-table:: Worst setup slack on the engine's word clock, ps
   :header-rows: 1

   * - Paths
     - Old, quick
     - New, quick
     - Old, buffered
     - New, buffered
   * - flop to flop
     - −1,752.6
     - −452.8
     - −687.7
     - +265.2
   * - bit output to flop
     - −749.5
     - −46.0
     - −359.3
     - +276.2
   * - flop to bit input
     - −2,722.4
     - +273.2
     - −1,432.4
     - +496.4
   * - bit output to bit input
     - −1,719.2
     - +40.8
     - −1,320.9
     - +41.2

In the old RTL the worst paths ran from the head of the ring through the walk's arithmetic to the ref_dac taps
and the probe edge sent to the bits. In the new RTL the worst buffered path between flops is the margin product,
two places before the head, and the worst from a bit's output to a bit's input is the register read
feed-through from the value port to ``bit_value``, which the lookahead does not touch. The engine's own
paths of that kind (``rd_valid`` and ``aligned`` to the slip) keep +437 ps. Without buffering, the worst
paths of the new RTL run between the control state registers and from ``probe_codes`` into the lookahead,
through nets of tens of loads driven by single small cells. The figures of the flow, which adds the wires to the
hardened bits, the clock trees and its own sizing, have not been made again.

The write side alone, constrained as the top constrains it (``word_clk`` divided from ``tx_clk2g`` with 100 ps
of source latency, ``wr_word`` at 400 ps, ``tx_data`` 100 ps before the falling edge) and buffered the same
way, gives a worst slack from ``wr_word`` of −312.7 ps on the old RTL, where byte 0 was taken half a cycle
after the word edge, and +144.9 ps on the new. Its worst path is now the toggle's step from the rising to the
falling edge, +108.0 ps. The hardened bit alone (``rx_data`` at 30 % of the 500 ps period) gives −27.2 ps from
``rx_data`` to a FIFO entry on the old RTL and +94.1 ps to the new register on the slipped byte, which is also
its worst ``rx_clk2g`` path.

A run of the stock flow on the RTL with these changes (OpenSTA on the top after global routing, slow corner, propagated clocks)
left two paths that fail. The register read ran from ``reg_addr`` through the bits' field select and value
port (406 ps inside the hardened bit) and the read multiplexers to ``reg_rdata``, 1,517 ps against the 1,200
ps between the port budgets, so −316.9 ps (doc/notes/logic-register-read-path.rst). The write side ran from the
shared byte count through a buffer tree of about 350 ps to the byte select of all 128 ``tx_data`` flops, −205.6
ps (doc/notes/logic-write-byte-select.rst). ``reg_rdata`` is now registered and each bit's data flops have a
byte select of their own. The table gives OpenSTA on Yosys netlists with the top's port budgets, buffered as
above, the read on the whole ``dq_logic`` and the write side alone. The flow has not been run again.

.. list-table:: Worst setup slack of the two paths before placement, ps
   :header-rows: 1

   * - Path
     - Old
     - New
   * - ``reg_addr`` to ``reg_rdata``, then to the read register
     - +314.8
     - +775.5
   * - byte count to the data flops, then toggle change to the byte selects
     - +153.5
     - +217.5
   * - byte selects to the data flops
     -
     - +292.3

The whole netlist is flat, so the bits' value ports are optimised together with the multiplexers that read
them and the 406 ps of the hardened bit do not appear. Its worst ``word_clk`` path between flops moved from
+254.4 to +208.5 ps in the engine, whose RTL did not change, because ABC maps the whole netlist afresh.

Testbench
---------

``testbench/logic_tb.sv`` closes the loops around the real-number model (``dq_model``) with the tt parameter
set, in Verilator. The model's lanes take their data phases and sampler offsets when they start, so each case
is its own run, and ``scripts/logic.py`` builds the bench once and adds up the runs. To stay inside its CPU
budget the bench trains with BURST_WORDS 4 and SETTLE_WORDS 1, and tracks with TRACK_INTERVAL 512,
BURST_WORDS 8 and SETTLE_WORDS 40 (three ref_dac time constants at tt). Every check is made by the bench
itself, and each failed check is printed by name. A check that fails and is listed in signoff/pending as
``logic_miss.CASE.CHECK`` is printed as a listed miss and counted apart from the failures, and a listed check
that passes is printed so that its row can go.

.. list-table::
   :header-rows: 1

   * - Run
     - Cases
   * - ``skew``
     - 6, 7 and 9: data phases spread over a UI across the 16 bits, trained with tracking off, then writes
       launched together (every byte lane checked on every ``tx_clk2g`` edge for 40 words, byte 0 of each word
       on the second falling edge after its word-clock edge), 1,500 words of user
       data compared by the model, then 3,500 words in which the temperature rises by 1 °C every 30 words up to
       100 °C and the supply steps down by 35 mV over 10 ns after 1,500 words, all while tracking
   * - ``training``
     - 1 to 5 at the fast corner's step size (``strobe_step_scale`` 0.73): eight data phases from 0 to 54.7 ps
       on bits 0..7, the eye edge at the reset code on bits 8, 9 and 15, the eye centre at code 0 on bits 10
       and 11, bit 12 stuck at 0, bit 13 stuck at 1, and a 200 mV offset on sampler ``o_lo`` of bit 14
   * - ``dead``
     - the register block (reset values, read latency, unmapped addresses, refused writes, ERROR), then 8: bit 5 without a
       receive clock must end on the calibration time-out (TIMEOUT[2] = 10, 1,024 word clocks)
   * - ``phases``
     - the eight data phases across a UI on a line of 1.76 UI: the trained strobe's distance from both ends of
       the range (at least 0.38 UI), words delivered equal to those sent, and the probe share over three whole
       TRACK_INTERVALs at the reset values (at most 3 %)
   * - ``slow``, ``fast``
     - a delay line 20 % slower and 20 % faster per code than the parameter set, every bit at the data phases
       with least room for a pair of like edges: the raised scan is used exactly where the first holds no pair,
       the codes per UI lie within the line's range, and the strobe lies within one delay step of the centre
       of the model's own eye
   * - ``narrow``
     - MARGIN 128, more than any window gives: the widest window is taken and flagged, the bits train, and the
       strobe lies within one delay step of the model's eye centre
   * - ``vref_top``
     - the lane's pad levels shifted so that the eye's centre lies at code 111: the Vref scan reaches it and
       flags the edge found at its bound
   * - ``switch``
     - the faster line with every eye centre near code 12 at 0 °C and 0.735 V, trained, then tracked at
       TRACK_INTERVAL 512 while the temperature rises to 100 °C and the supply falls to 0.665 V over 6,000 words,
       and 1,500 words held: user data equal to that sent with its latency kept, at least 8 bits switched to
       the window one UI up with the slip one bit earlier, and every other bit with its window's middle within
       the margin of code 0

A trained bit must have its trained flag and no failure flag, codes per UI within 10 % of the model's line,
at least 6.3 ps from the strobe to each window edge and a window between 0.48 and 1 UI (both converted from
codes at the bit's own codes per UI), and the model's sampling instant within 0.3 UI of the middle of its eye.
The bits with the eye centre at code 0 must end with the strobe at least a quarter UI from both ends of the
range, on the window one UI up. After the drift, tracking is switched off, the event under way is let finish,
and every bit must have its strobe at least 6.3 ps inside the window that the logic holds and the model's
sampling instant within 0.25 UI of the middle of its eye. The model counts user words and their errors against
the bits sent, and the bench asks for zero errors in at least a tenth of the words that the bus could carry.
``scripts/logic.py`` also runs ``testbench/logic_reset_tb.sv`` in Icarus on the RTL alone, with every input
driven and the clocks running, and counts the output bits that are unknown in reset or 32 word clocks after
its release.

Results
-------

The figures below come from the model, not from the transistor schematic: one run of ``signoff sim
signoff/dq_slice.toml logic --corner tt`` (run folder ``logic``) on the tt parameter set that
``scripts/model_params.py`` wrote into ``model/params/tt.params``. CPU is that of each Verilator run as
Verilator reports it, and the total is that of the whole command, build and reset test included. Every check
that failed is a listed miss of signoff/pending. Every case printed the same codes, edges, word counts and
probe share as the run of the RTL before the changes of Timing (``logic_main``), and ``skew`` added the write
latency check (``tx_byte0_fall`` 2). Every case printed the same lines, CPU figures aside, as the run before
the registered read and the byte selects (``logic_final2``), and ``dead`` added the read latency check
(``registers_read_latency``).

.. list-table::
   :header-rows: 1

   * - Run
     - Checks
     - Failed, all listed
     - Calibration failures flagged
     - CPU s
   * - ``skew``
     - 128
     - 0
     - 0
     - 16.0
   * - ``training``
     - 79
     - 0
     - 3
     - 16.9
   * - ``dead``
     - 35
     - 0
     - 0
     - 0.6
   * - ``phases``
     - 59
     - 0
     - 0
     - 39.1
   * - ``slow``
     - 87
     - 2
     - 0
     - 12.4
   * - ``fast``
     - 87
     - 4
     - 0
     - 15.5
   * - ``narrow``
     - 102
     - 3
     - 0
     - 13.6
   * - ``vref_top``
     - 70
     - 0
     - 0
     - 13.6
   * - ``switch``
     - 135
     - 0
     - 0
     - 16.6
   * - total
     - 782
     - 9
     - 3
     - 233.4

The probe share of the ``phases`` case is 2.91 % (11,440 probe words among 393,216). The misses are nine bits
of the ``slow``, ``fast`` and ``narrow`` cases whose strobe trained more than one delay step from the centre of
the model's eye (at worst 4.97 ps against a step of 1.84 ps), while every one of them trained and delivered its
words without error (doc/notes/logic-centre-precision.rst). In the
``switch`` run of ``build/logic_5``, made before the changes of doc/notes/logic-probe-share.rst, 15 bits trained at codes 12 to 15 and one at code 50 on the window one UI up. Over the ramp,
14 of the 15 switched to the window one UI up (codes 29 to 33, slip 35 to 34), bit 15 ended at code 0 with its
window's middle at code −4, exactly the margin of 4 codes below the range, and the bit trained high tracked
down to code 29, with 0 errors in 50,208 user words. Which bit stays below the switch depends on when the
testbench's register reads fall between the events. A read of an engine field now waits for the bit to pass
the ring's head, and the RTL before that change, whose reads were combinational, left bit 3 below the switch
with 52,768 user words in the same case. The paragraphs
below come from the earlier run ``python3 scripts/logic.py build/logic_v8`` of the first three cases, made
while the engine was designed, and the next from a model bench run of that time.

The reset test found 0 unknown bits among the 2,393 output bits. In the ``skew`` run every bit trained within
0.08 UI of the middle of its eye and learned 27 to 31 codes per UI against the model's 29.6, and the 1,500 words
before the drift delivered 13,840 user words with 0 errors. Over the 3,500 words of drift, with the supply step,
31,520 user words arrived with 0 errors, and every bit ended within 0.12 UI of the middle of its eye and at
least 6.3 ps inside the window that the logic holds. In the ``training`` run three bits (0, 1 and 2) found no
two like edges in the first scan and took their codes per UI from the raised scan. With SCAN_RAISE at 16 bit 1
still found none, at 20, 24 and 31 every bit trained, so the reset value is 24 (66 mV). With a bench copy that
scaled the line's step by 0.8 and 1.2 in the ``skew`` case, every bit trained (34 to 38 and 23 to 27 codes per
UI against the model's 36.9 and 24.6) and the drift ran with 0 errors at TRACK_INTERVAL 512. At 256 the line
0.8 times as fast per code made each delay event last about 265 words, longer than the interval, and the bus
carried too few user words for the bench.

The RTL of the logic testbench run above was run in the model's tracking bench with
``signoff sim signoff/dq_slice.toml model --corner tt`` (run folder ``model_tt``; model, tt, sampler offsets of
18 mV sigma, 32,000 words from 0 to 100 °C with a 35 mV supply step, every register at its reset value). It
trained in 29,868 words and counted 0 errors in 1.606·10^7 user bits with the strobe at worst 7.3 ps
(0.117 UI) inside the error-free window that the model's shadow samplers find. Its three delay events took
338,944 probe bits, 2.07 % of the bits on the bus. At 18 Gb/s it counted 0 errors in 1.608·10^7 user bits with
a worst margin of 0.039 UI and a probe share of 1.94 %. The run took 593 CPU s. It printed the same lines, CPU
figures aside, as the run before the registered read and the byte selects (``model_tt_final``), whose figures
are those of the run before the changes of Timing (``build/model_tt2``) in every digit given here. The tracking bench built from the RTL
before the changes of
doc/notes/logic-probe-share.rst gave 0.148 UI and 2.50 % on the same parameter set. Bit 3 sets the new worst
margin, on its right edge 2 µs before the last event (16.1 ps in that run), and every other bit's worst lies
within 2 ps of that run's (three higher and two lower by more than 0.1 ps).

Size
----

The whole ``dq_logic`` maps to 35,629 cells of the kit's slow library, 8,565 of them flops (35,620 and 8,531
before the window's search took two clocks, 35,378 and 8,452 before the registered read and the per-bit byte selects, 32,686 and 7,792 before the lookahead and the write
and receive registers of Timing, 32,611 before the tracking changes of
doc/notes/logic-probe-share.rst), in a quick Yosys run
(Yosys 0.69): ``read_slang`` of the RTL files with the package first, ``synth -top dq_logic -flatten``,
``dfflibmap`` and ``abc`` against the ASAP7 RVT SS Liberty files (SIMPLE, INVBUF, AO, OA and SEQ), ``stat``.
Each module below was mapped the same way as its own top. With the flow's own mapping rules (its area script and
the cells it does not use, ``*x1p*`` and ``*xp*``) the RTL before the cuts below counted 39,735, and that
count has not been made again. Both are far above the 20,000 cells that the plan allows.

.. list-table:: Cells by module, quick Yosys run
   :header-rows: 1

   * - Module
     - Cells
     - Flops
     - Copies
   * - ``dq_bit`` (datapath of one bit)
     - 1,624
     - 378
     - 16
   * - of which ``dq_rx_lane``
     - 880
     - 227
     - 16
   * - of which ``dq_delay_step``
     - 196
     - 69
     - 16
   * - of which ``dq_prbs_check``
     - 211
     - 23
     - 16
   * - ``dq_sequencer`` (engine and ring)
     - 8,318
     - 2,023
     - 1
   * - ``dq_regs``
     - 789
     - 144
     - 1
   * - ``dq_tx_serial``
     - 786
     - 326
     - 1

The flow hardens ``dq_bit`` once, so what it places and routes at the top is the engine, the register block,
the 32:8 stages and the multiplexers of the bits' ports. In the quick count the top's own share (the whole less
16 bits) is 9,636 cells, 9,394 before the registered read and the byte selects, 7,779 before the lookahead and 9,628 before the cuts. Across a hardened block the top cannot see a port's constant
bits, so the bits' ports were cut to what crosses them. The cuts below were made one after another, and the
logic testbench gave the same 780 checks with the same 10 listed misses after each of them.

.. list-table:: Cuts, quick Yosys run
   :header-rows: 1

   * - Change
     - Whole
     - Engine
     - Bit
   * - RTL before the cuts
     - 34,732
     - 8,816
     - 1,569
   * - the bits' value port 7 bits wide instead of 32, the trims loaded over a 12-bit bus (two samplers at
       a time) instead of 24, one timer for the steps and the tracking events, and the engine's per-bit
       fields copied as the bit passes the ring's head instead of read through a 16-way multiplexer of the
       ring (see Registers)
     - 33,533
     - 7,596
     - 1,562
   * - one adder and clamp each for the moves of a bit's edges and working code (end of a scan, failed
       inside probe, window switch), one for both probe set-ups
     -
     - 7,369
     - 1,562
   * - codes per UI held in 6 bits, because both edges of a pair lie inside the range
     - 33,025
     - 7,165
     - 1,562
   * - the calibration's nearer count told by the sum of the two counts, which lie on either side of 32
     - 32,890
     - 7,095
     - 1,562
   * - one load strobe of each kind broadcast to the bits with a one-hot select of the bit at the head,
       instead of 128 strobes decoded in the engine
     - 32,611
     - 6,906
     - 1,552

Made alone on the RTL before the cuts, the copied register read takes 818 cells off the engine and the shared
timer 38. Of the engine's 6,906 cells before the lookahead, 1,684 were flops: the ring's 1,408, the read copy's
48 and 228 of control. The lookahead of Timing adds 338 flops (the registered values of the next head, the
window two places back, the head's results and select) and the adders that the moves of a bit's edges no
longer share. Mapped in the same run as the table above, the old engine counts 6,754 cells (6,906 in the earlier
count), so the lookahead costs 1,564.
Scratch copies of the engine before the last two cuts (7,165 cells), each with one part removed, show where the
rest goes: the walk's calibration and idle-gap steps 983 cells with the multiplexers of the counts and trims
they read, the delay scan step 385, the Vref scan 289, the margin product 220, the tracking update 211, the end
of a scan 129 and the choice among the copies of a window 120. Without the walk's arithmetic and the ring, the
control alone maps to about 2,700 cells. Two smaller rewrites, in the register block and the idle-gap step,
saved nothing and were not kept (doc/notes/logic-size-cuts-without-gain.rst).

The cuts did not lengthen the engine's paths. OpenSTA on the engine's own Yosys netlist (slow Liberty, ideal
clock, inputs at the clock edge, no wires) gave a worst word-clock slack between flops of −1,375 ps against
the 2,000 ps period, and −1,396 ps on the RTL before the cuts. The present figures are those of Timing.

The 16 bit datapaths take 24,832 cells. Their flops alone (FIFO 128, thermometer 63, read register 32, byte
path 40, checker 23 and about 80 more for the codes and pointers) come to 5,856, and the FIFO's write enables
and read multiplexer map to about two cells a flop. The limit can therefore only be met by hardening
``dq_bit`` once and placing it 16 times, as the plan allows above about 14,000 cells, or with a bit datapath of
fewer flops.

What the plan asks each bit to keep sets a floor. A bit needs 374 flops (FIFO 128, delivered word 33,
thermometer and code 69, byte path with its register 48, pointers and synchronisers 16, checker 23, codes and
results 59) and about 420 cells of logic (FIFO write enables 128, read multiplexer 96, thermometer decode 63,
checker 75, code loads 59), so the 16 bits take about 12,700 cells. With an engine of about 4,000 cells beside
the 2,349 flops of a registered engine, and 1,100 for the register block and the write side, the floor is about
20,200 cells in the quick count and about 23,000 in the flow's, above the 20,000 of the plan. The count is
therefore recorded as unmet with its best figure, and the flow hardens ``dq_bit`` once. A version with the
engine's arithmetic in registered stages met every clock before placement at 36,024 cells but moved the
model's strobe margin below its row, so it was not kept (doc/notes/logic-registered-engine.rst).

The bit slip delays the byte stream by whole bytes instead of moving the byte slot at which the 8:32 stage
starts a word. A moving word start gives one short or long word at each change, and repeated changes the same
way (a window switch after a long drift in one direction) would shift the FIFO's read point by a word each four
times, toward overwriting an entry before it is read. The byte delay costs 32 flops a bit.
