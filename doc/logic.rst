Logic
=====

The logic of the DQ slice (``dq_logic``) runs on the 500 MHz word clock and serves 16 DQ bits. It holds the
register block, a self-synchronising PRBS7 checker per bit, per-sampler offset calibration, the read-training
sequencer with a time-out on every step, tracking, the 8:32 stage of each bit on its own ``rx_clk2g`` and the
32:8 stage on ``tx_clk2g``. One sequencer serves all 16 bits, and per-bit state is kept only where each bit needs
its own. The RTL is synthesisable SystemVerilog in ``rtl/``, one module a file.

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
     - register block and strobe table
   * - ``dq_sequencer.sv``
     - training, calibration, tracking and the per-bit results
   * - ``dq_prbs_check.sv``
     - PRBS7 checker, ones and word counts of one bit
   * - ``dq_rx_lane.sv``
     - 8:32 stage, FIFO into the word clock and bit slip of one bit
   * - ``dq_tx_serial.sv``
     - 32:8 stage of all bits
   * - ``dq_delay_step.sv``
     - thermometer delay code of one bit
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
     - read data of ``reg_addr``, combinational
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
ERROR bit 0 is set. ERROR bit 0 is sticky and is cleared by writing 1 to it.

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
     - [6:0] Vref start, DAC codes
     - 20..107
     - 68
   * - 0x005
     - UI_UNITS
     - [15:0] UI in strobe-table units (0.1 ps)
     - 100..2000
     - 625
   * - 0x006
     - BURST_WORDS
     - [10:0] words per PRBS check
     - 4..1024
     - 16
   * - 0x007
     - SETTLE_WORDS
     - [5:0] words waited after a code change
     - 1..63
     - 4
   * - 0x008
     - TRACK_INTERVAL
     - [15:0] words between tracking events
     - 16..65535
     - 256
   * - 0x009
     - PROBE_CODES
     - [3:0] probe distance from a window edge, delay and DAC codes
     - 1..8
     - 3
   * - 0x00A
     - MARGIN_UNITS
     - [15:0] least distance from the strobe to each edge of a window with full margin
     - 0..625
     - 63
   * - 0x010..0x018
     - TIMEOUT[1..9]
     - [23:0] time-out of steps 1 to 9 in word clocks
     - 1..16777215
     - see below
   * - 0x040..0x07F
     - STROBE[code]
     - [15:0] delay from the clock source to the sampling instant, 0.1 ps
     - 0..65535
     - 20·code + 1000
   * - 0x100 + 16·bit + k
     - per bit (RO)
     - see below
     -
     -

The strobe table must rise with the code, because the nearest-code search is a binary search.

.. list-table:: Time-out defaults
   :header-rows: 1

   * - Step
     - Name
     - Word clocks
   * - 1
     - preload
     - 64
   * - 2
     - calibrate
     - 8192
   * - 3
     - delay scan
     - 16384
   * - 4
     - Vref scan
     - 16384
   * - 5
     - h1 scan
     - 65536
   * - 6
     - recalibrate
     - 8192
   * - 7
     - recentre
     - 16384
   * - 8
     - align
     - 4096
   * - 9
     - track, each probe burst, window switch or idle gap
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
     - window left and right edge, strobe-table units, signed; an edge beyond the range is the next window's
       edge moved by a UI
   * - 10, 11
     - Vref window low and high, DAC codes
   * - 12
     - bit slip, 32..63 after align
   * - 13
     - step status: bit 0 trained, 1 no delay window, 2 no Vref window, 3 no alignment, 4 a calibration failure

Training
--------

Writing START runs the steps below for all 16 bits together. Each step has its own time-out. When one expires,
training stops with STATUS fail and timeout set and the step in STATUS[15:12]. A bit that finds no window fails
alone, the other bits train on, and STATUS fail is set at the end. Done with fail clear means every bit trained.
While training runs, ``term_en`` is on and ``drv_en`` off whatever WRITE_MODE holds.

Every measurement moves the codes, waits until each bit's delay has reached its target one unit a word clock,
then waits SETTLE_WORDS plus four words (the 8:32 stage, the FIFO and the slip register), and then counts the
words of every bit. A measurement waits for every bit, so a bit that delivers no words holds the step until
its time-out.

A PRBS burst passes when the checker saw no error in BURST_WORDS words and the share of ones lies between 40
and 60 %. The checker predicts each bit from the bits 6 and 7 earlier in the received stream (x^7 + x^6 + 1),
so it needs no seed and no word alignment. The ones test keeps a lane stuck at 0, which the checker alone
would pass, from passing.

1. Preload. Vref and h1 come from the VREF and H1 registers, so the thresholds are conditioned from the start.
   Trims are cleared.
2. Calibrate. ``cal_en`` ties every sampler to its own threshold. With ``dfe_force`` 1 the two hi samplers are
   calibrated together (even word bits for ``e_hi``, odd for ``o_hi``), then with ``dfe_force`` 2 the two lo
   samplers. The signed trim is swept upward from −31, and each step takes 64 decisions of each sampler. The
   flip is the first step whose majority is 0 after a majority of 1, and the sampler ends on whichever of the
   two codes around it has its count of ones nearer 32 (the lower code on a tie). A sampler whose majority is
   0 at −31 or still 1 at +31 has no flip: its cal_fail bit is set and it keeps the end code.
3. Delay scan. All 64 codes, one PRBS burst each. Each passing run of codes is a window, taken earliest first.
   Its edges are the strobe-table values of its first and last passing code. An edge at code 0 or 63 lies
   outside the range and is taken from the same edge of the neighbouring window, one UI away (UI_UNITS). The
   strobe goes to the code nearest the window centre, and the window is taken when that code lies at least
   MARGIN_UNITS from both edges. A bit with no such window fails.
4. Vref scan. At each bit's delay centre, Vref is swept over 20..107 with hi = Vref + h1 and lo = Vref − h1.
   The longest passing run gives the Vref window and its centre.
5. h1 scan. A delay scan is made at h1 = preload, preload − 4 and preload + 4 (within 0..40), and each bit
   keeps the h1 that gave its widest window, with that window's centre.
6. Recalibrate. Calibration again, each sampler at its trained threshold.
7. Recentre. A delay scan with the final codes sets the trained delay code and edges.
8. Align. The DRAM sends ``ALIGN_WORD`` (0xB1E42D97, whose 32 rotations all differ). Each bit slips one bit at
   a time until the delivered word matches, then needs four matching words in a row. The slip starts at 32, so
   a later window switch can move it either way. A bit that tries 64 slips fails.

Tracking
--------

After a training with fail clear, and while TRACK_EN is set and WRITE_MODE clear, the sequencer makes an
event every TRACK_INTERVAL words, in turn: a probe of the left delay edge, of the right delay edge, of the low
Vref edge, of the high Vref edge, and an idle gap.

A probe raises ``probe_active`` and asks the DRAM for PRBS7. It waits until the user words already sent have
been sampled, measures a burst PROBE_CODES outside the edge and one PROBE_CODES inside it, returns to the
trained codes and asks for user data again. ``probe_active`` falls once the last PRBS word has been delivered.
A delay edge outside the range is probed at its equivalent one UI away through the strobe table. An outside
probe that passes moves the edge out to it. An inside probe that fails moves the edge past it and moves the
strobe (or Vref) at once by PROBE_CODES away from that edge. The probe codes are worked out, and the delay
edges and centre updated, while user data flows. The centre then steps one code toward the window centre, and
Vref one DAC code toward the middle of its window.

When the window centre lies beyond code 0 or 63 and its equivalent one UI away lies inside the range, the next
event is a window switch. Under ``probe_active``, the bit's strobe walks to the code nearest the centre of the
neighbouring window, its edges move by a UI, and its slip moves by one bit the other way, so the delivered
words keep their latency.

An idle gap raises ``idle_gap`` and sets ``dram_pattern`` to 3. One sampler of every bit, in turn, is measured
with ``cal_en`` at its threshold and stepped toward its flip, at most four codes, and ends on the code whose
count lies nearer 32.

The delay code moves one unit a word clock throughout.

Read and write stages
---------------------

Each bit's 8:32 stage writes the bytes from ``rx_data`` on its own ``rx_clk2g`` straight into a four-entry
FIFO with a Gray-coded write pointer. The word clock reads an entry when the write pointer, through two
synchroniser flops, differs from its read pointer. Four entries are needed because a word is read two to three
word clocks after it was written, and a two-entry FIFO would be overwritten first. The clocks are mesochronous,
so the FIFO neither fills nor empties once running. The bit slip selects 32 bits from the newest three words.

The 32:8 stage runs on the falling edge of ``tx_clk2g``. A toggle of the word clock is seen on the first falling
edge after a word-clock edge, and all 16 words are loaded on the second, so every bit of one ``wr_word`` cycle
leaves on the same edge, byte 0 first.

Testbench
---------

``testbench/logic_tb.sv`` closes the loops around the real-number model (``dq_model``) with the tt parameter
set, in Verilator. The model's lanes take their data phases and sampler offsets when they start, so each case
is its own run, and ``scripts/logic.py`` builds the bench once and adds up the runs. The bench shortens
BURST_WORDS to 4 and SETTLE_WORDS to 1 for training, and sets BURST_WORDS to 16 and TRACK_INTERVAL to 16 for
tracking, to stay inside its CPU budget. Every check is made by the bench itself, and each failed check is
printed by name.

.. list-table::
   :header-rows: 1

   * - Run
     - Cases
   * - ``skew``
     - 6, 7 and 9: data phases spread over a UI across the 16 bits, writes launched together (every byte lane
       checked on every ``tx_clk2g`` edge for 40 words), 3,000 words of user data compared by the model, then
       the temperature ramped to 100 °C over 6,000 words and the supply stepped down by 35 mV over 10 ns while
       tracking
   * - ``phases``
     - 1, 3 and 4 at the fast corner's step size (``strobe_step_scale`` 0.73): eight data phases from 0 to
       54.7 ps on bits 0..7, the eye edge at the reset code on bits 8..11, the eye centre at code 0 on bits
       12..15
   * - ``faults``
     - 2 and 5: bit 3 stuck at 0, bit 9 stuck at 1, a 200 mV offset on sampler ``o_lo`` of bit 12
   * - ``dead``
     - the register block (reset values, refused writes, ERROR), then 8: bit 5 without a receive clock must end
       on the calibration time-out

A trained bit must have its trained flag and no failure flag, at least 6.3 ps from the strobe to each window
edge, a window between 0.48 and 1 UI, and the model's sampling instant within 0.3 UI of the middle of its eye.
``scripts/logic.py`` also runs ``testbench/logic_reset_tb.sv`` in Icarus on the RTL alone, with every input
driven and the clocks running, and counts the output bits that are unknown in reset or 32 word clocks after
its release.

Results
-------

The figures below come from the model, not from the transistor schematic: one run of
``python3 scripts/logic.py build/logic/run1 --params build/model_params/tt.params``, on the provisional tt
parameter set that ``scripts/model_params.py`` had written at the time (``model/params/tt.params`` was not
committed yet). CPU is that of each Verilator run as Verilator reports it.

.. list-table::
   :header-rows: 1

   * - Run
     - Checks
     - Failures
     - Calibration failures flagged
     - Training words
     - CPU s
   * - ``skew``
     - 110
     - 21
     - 0
     - 10,214
     - 38.9
   * - ``phases``
     - 70
     - 0
     - 0
     - 10,257
     - 18.0
   * - ``faults``
     - 63
     - 0
     - 3
     - 11,656
     - 21.7
   * - ``dead``
     - 34
     - 0
     - 0
     - 1,004 (time-out)
     - 2.2
   * - total
     - 277
     - 21
     - 3
     -
     - 323.0 with the build

The reset test found 0 unknown bits among the 2,393 output bits. In the ``skew`` run, every bit trained and
the writes launched together, but bit 11 trained at code 0 with its window centre below the range, 0.304 UI
from the middle of its eye against the bench's 0.3 UI, and the 3,000 words before the drift gave 28,576 user
words with 0 errors, fewer than the 32,000 that the bench asks for because probes take a large share at a
TRACK_INTERVAL of 16. Under the drift, tracking did not hold the
strobe in the eye: 591 errors in 76,336 user words, and most bits ended 0.26 to 0.43 UI from the middle of
their eye. Tracking under drift is therefore not met yet. The whole bench took 323 CPU seconds, over its budget
of 180, most of it in the Verilator build while other builds shared the machine.
