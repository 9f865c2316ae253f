Logic
=====

The logic of the DQ slice (``dq_logic``) runs on the 500 MHz word clock and serves 16 DQ bits. It holds the
register block, a self-synchronising PRBS7 checker per bit, per-sampler offset calibration, the read-training
sequencer with a time-out on every step, tracking, the 8:32 stage of each bit on its own ``rx_clk2g`` and the
32:8 stage on ``tx_clk2g``. One sequencer serves all 16 bits. It sends each command to the 16 copies of
``dq_bit``, which hold a bit's codes, window and flags and act on the command at once, and it does the wide
arithmetic (window search, strobe-table look-ups, nearest-code search) for one bit at a time on shared logic.
The RTL is synthesisable SystemVerilog in ``rtl/``, one module a file.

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
     - training and tracking sequence, shared window and strobe-table arithmetic
   * - ``dq_bit.sv``
     - state and per-bit steps of one bit: codes, trims, calibration, windows, probes, alignment
   * - ``dq_prbs_check.sv``
     - PRBS7 checker, ones and word counts of one bit
   * - ``dq_rx_lane.sv``
     - 8:32 stage, FIFO into the word clock and bit slip of one bit
   * - ``dq_tx_serial.sv``
     - 32:8 stage of all bits
   * - ``dq_delay_step.sv``
     - delay code of one bit, moved one step a word clock, and its thermometer decode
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
     - [5:0] words waited after a ref_dac code change
     - 1..63
     - 40
   * - 0x008
     - TRACK_INTERVAL
     - [15:0] words between tracking events
     - 16..65535
     - 256
   * - 0x009
     - PROBE_CODES
     - [3:0] probe distance from a window edge, and the step of a window that has moved, delay and DAC codes
     - 1..8
     - 3
   * - 0x00A
     - MARGIN_UNITS
     - [15:0] least distance from the strobe to each edge of a window with full margin, and most distance from
       its centre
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
then waits five words (the 8:32 stage, the FIFO, the slip register and one more), or four words plus
SETTLE_WORDS when a ref_dac code has changed since the last measurement, and then counts the words of every
bit. A delay step takes effect at the next clock edge, while a ref_dac tap settles with a time constant of tens
of nanoseconds, so only a DAC change waits the longer time. A measurement waits for every bit, so a bit that
delivers no words holds the step until its time-out.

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
   MARGIN_UNITS from both edges and at most MARGIN_UNITS from the centre. A window whose centre lies beyond
   the range is therefore passed over for the next one, which starts tracking near its middle. A bit with no
   such window fails.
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
event once TRACK_INTERVAL words have passed since the end of the last one. Three events in four are delay
events, and every fourth is a Vref event or an idle gap, in turn. Each bit keeps its own window: the left
and right delay edges as strobe-table units and as the code and UI offset at which they are probed, and the
low and high Vref edges as DAC codes.

A delay or Vref event raises ``probe_active`` and asks the DRAM for PRBS7. Once the user words in flight have
been delivered, all 16 bits probe together, the low (left) edge first and then the high (right) edge. Each
edge is measured with one PRBS burst PROBE_CODES inside it and then one PROBE_CODES outside it, and its
window is updated as below. Every bit then returns to its working codes, the sequencer asks for user data
again (after a Vref event only once SETTLE_WORDS have passed, so that ref_dac has settled back), and
``probe_active`` falls once the last PRBS word has been delivered. SETTLE_WORDS must therefore cover about
three ref_dac time constants while tracking runs, which its reset value of 40 words (80 ns) does at tt.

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

A passing outside probe widens the window by one code only, so a noisy burst moves it little. A failing
inside probe moves the strobe at once, because after a supply step the strobe may already sit near that edge.

A delay probe walks the strobe one code a word clock, and every word sampled on the walk from the middle of
the window to the inside probe and on to the outside probe is checked as well. A probe therefore passes only
when the window reaches it without a gap. The self-synchronising check alone passes a strobe that has slipped
into the neighbouring eye, and a window whose edge has lagged by more than the gap between two eyes would
then be followed into that eye. An edge whose probes would leave the range is first moved to its equivalent
one UI away through the strobe table, and its walk starts from the code nearest the middle of the window in
that UI.

After a delay event the strobe-table units of both edges are brought up to date, one bit at a time, while
user data flows. The working code of every bit whose window moved or whose strobe is still stepping moves one
code toward the window centre, unless it has just moved away from a failed edge. Vref moves one DAC code
toward the middle of its window after each Vref event, within the same rules.

When the window centre lies more than MARGIN_UNITS beyond code 0 or 63 and its equivalent one UI away lies
inside the range, a window switch follows. Under ``probe_active``, the bit's strobe walks to the code nearest
the centre of the neighbouring window, its edges move by a UI, and its slip moves by one bit the other way, so
the delivered words keep their latency.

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
is its own run, and ``scripts/logic.py`` builds the bench once and adds up the runs. To stay inside its CPU
budget the bench trains with BURST_WORDS 4 and SETTLE_WORDS 1, and tracks with TRACK_INTERVAL 16,
BURST_WORDS 8 and SETTLE_WORDS 40 (three ref_dac time constants at tt). Every check is made by the bench
itself, and each failed check is printed by name.

.. list-table::
   :header-rows: 1

   * - Run
     - Cases
   * - ``skew``
     - 6, 7 and 9: data phases spread over a UI across the 16 bits, trained with tracking off, then writes
       launched together (every byte lane checked on every ``tx_clk2g`` edge for 40 words), 1,500 words of user
       data compared by the model, then 3,500 words in which the temperature rises by 1 °C every 30 words up to
       100 °C and the supply steps down by 35 mV over 10 ns after 1,500 words, all while tracking
   * - ``training``
     - 1 to 5 at the fast corner's step size (``strobe_step_scale`` 0.73): eight data phases from 0 to 54.7 ps
       on bits 0..7, the eye edge at the reset code on bits 8, 9 and 15, the eye centre at code 0 on bits 10
       and 11, bit 12 stuck at 0, bit 13 stuck at 1, and a 200 mV offset on sampler ``o_lo`` of bit 14
   * - ``dead``
     - the register block (reset values, refused writes, ERROR), then 8: bit 5 without a receive clock must end
       on the calibration time-out

A trained bit must have its trained flag and no failure flag, at least 6.3 ps from the strobe to each window
edge, a window between 0.48 and 1 UI, and the model's sampling instant within 0.3 UI of the middle of its eye.
After the drift, tracking is switched off, the event under way is let finish, and every bit must have its
strobe at least 6.3 ps inside the window that the logic holds and the model's sampling instant within
0.25 UI of the middle of its eye. The model counts user words and their errors against the bits sent, and
the bench asks for zero errors in at least a tenth of the words that the bus could carry.
``scripts/logic.py`` also runs ``testbench/logic_reset_tb.sv`` in Icarus on the RTL alone, with every input
driven and the clocks running, and counts the output bits that are unknown in reset or 32 word clocks after
its release.

Results
-------

The figures below come from the model, not from the transistor schematic: one run of
``python3 scripts/logic.py build/logic2/final --params model/params/tt.params`` on the tt parameter set that
``scripts/model_params.py`` wrote into ``model/params/tt.params``. CPU is that of each Verilator run as
Verilator reports it, and the total is that of the whole command, build and reset test included.

.. list-table::
   :header-rows: 1

   * - Run
     - Checks
     - Failures
     - Calibration failures flagged
     - Training words
     - CPU s
   * - ``skew``
     - 111
     - 0
     - 0
     - 11,342
     - 16.0
   * - ``training``
     - 66
     - 0
     - 3
     - 13,225
     - 13.6
   * - ``dead``
     - 34
     - 0
     - 0
     - 1,004 (time-out)
     - 0.9
   * - total
     - 211
     - 0
     - 3
     -
     - 112.1

The reset test found 0 unknown bits among the 2,393 output bits. In the ``skew`` run every bit trained within
0.09 UI of the middle of its eye, and the 1,500 words before the drift delivered 6,064 user words with 0
errors. Over the 3,500 words of drift, with the supply step, 21,504 user words arrived with 0 errors, and
every bit ended within 0.15 UI of the middle of its eye and at least 6.3 ps inside the window that the
logic holds. The bus carried user data for about 38 % of the words during the drift, because at a
TRACK_INTERVAL of 16 the probe bursts take the larger share.

The same RTL was also run, outside its own bench, in the model's tracking bench (``model/track_tb.sv``,
3,000 words from 0 to 100 °C with a 35 mV supply step, sampler offsets of 18 mV sigma). With the tracking
settings of this bench written after training it counted 0 errors in 616,960 user bits, with the strobe at
worst 4.4 ps inside the error-free window that the model's shadow samplers find. With the reset values
(TRACK_INTERVAL 256, BURST_WORDS 16) it counted 0 errors in 855,552 user bits and a worst margin of 1.5 ps.
The 0.1 UI (6.25 ps) margin of the specification's model row is therefore not met yet. That bench drifts the
eye by about 4.7 delay codes between two delay events, more than the PROBE_CODES (3) by which a failed
inside probe moves the window, so the strobe lags the drift while the temperature ramps.
