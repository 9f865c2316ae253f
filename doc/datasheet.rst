DQ slice datasheet
==================

The DQ slice is one data pin of a GDDR-style memory controller PHY. It receives reads and sends writes at
16 Gb/s NRZ, single-ended, with pseudo-open-drain signalling against a 60 ohm termination to VDD. A forwarded
differential 8 GHz clock times both directions. Reads are sampled at half rate by four charge-steering samplers,
two on each clock phase at Vref+h1 and Vref-h1, which form a one-tap loop-unrolled DFE. The selected decision of
each phase is retimed and demultiplexed to eight bits at 2 Gb/s. Writes are serialised from eight bits at 2 Gb/s
on the undelayed clock and driven by a 40 ohm pull-down and 60 ohm pull-up.

The figures below come from ngspice on the transistor schematics of the blocks, or from the real-number model
in Verilator where the table says so. Nothing is drawn on this kit, so no figure is extracted from a layout.
The model takes every parameter from ngspice runs of the transistor schematics at the corner under test
(scripts/model_params.py), and its error counts are estimates that assume 0.6 ps rms of jitter and 2 mV rms of
input noise.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Corner
     - Models
     - VDD
     - Temperature
     - Resistors and capacitors
     - Wire load per local net
   * - tt
     - typical
     - 0.700 V
     - 25 °C
     - nominal
     - 0.15 fF
   * - ss
     - slow
     - 0.665 V
     - 100 °C
     - +10 %
     - 0.15 fF
   * - ff
     - fast
     - 0.735 V
     - 0 °C
     - -10 %
     - 0.15 fF

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - dq
     - inout
     - pad
   * - ck_p, ck_n
     - in
     - forwarded clock, 8 GHz, common mode 0.5 V, terminated on die in 100 ohm differential
   * - rx_data[7:0], rx_clk2g
     - out
     - read data at 2 Gb/s and its clock; rx_data[0] is the earliest bit of a word
   * - tx_data[7:0], tx_clk2g
     - in, out
     - write data at 2 Gb/s, changed at falling edges of tx_clk2g; tx_data[0] leaves the pad first
   * - term_en, drv_en, cal_en, div_rst_n
     - in
     - termination, driver enable, sampler calibration, divider reset (asynchronous, active low)
   * - dfe_force[1:0]
     - in
     - 0 normal DFE, 1 the vref_hi samplers, 2 the vref_lo samplers
   * - dly_therm[62:0]
     - in
     - strobe delay, thermometer code, moved one unit at a time
   * - hi_code[6:0], lo_code[6:0]
     - in
     - reference DAC taps, code 0 at 0.45·VDD and code 127 at 0.95·VDD
   * - trim_e_hi, trim_e_lo, trim_o_hi, trim_o_lo [5:0]
     - in
     - sampler offset trims, bit 5 the sign (1 raises the threshold), bits 4 to 0 the magnitude
   * - vdd_rx, vdd_clk, vdd_tx, vdd_term, vss
     - supply
     - split so that the receiver energy can be measured

Results
-------

The lane figures come from scripts/lane.py at the named corner, which is the command bench lane of
signoff/dq_slice.toml (``make lane``), in one run of ``.ci/run`` on a clean clone (43.2 minutes of wall time and 306
CPU minutes on 8 cores), as are every other figure of this table and the next. Each lane run first measures the blocks at its corner, trains the logic on
the real-number model with no mismatch, and then simulates the whole transistor slice on the codes found. The
model figures come from scripts/model.py (``make model``), the offset figures from scripts/offset.py, the logic
figures from scripts/logic.py (``make logic``), and the other figures from the named testbench decks.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss
     - ff
     - Run
   * - PRBS7 read errors (130 bits, 16 Gb/s)
     - 0
     - 0
     - 0
     - 0
     - lane, transistors
   * - write burst errors at the DRAM pad (48 bits)
     - 0
     - 0
     - 0
     - 0
     - lane, transistors
   * - conditioned pad eye height
     - at least 90 mV at ss
     - 204 mV
     - 179 mV
     - 218 mV
     - lane, transistors
   * - conditioned pad eye width
     - at least 0.45 UI at ss
     - 0.86 UI
     - 0.83 UI
     - 0.86 UI
     - lane, transistors
   * - write eye at the DRAM pad, error-free span
     - none
     - 0.66 UI
     - 0.50 UI
     - 0.66 UI
     - lane, transistors
   * - receiver energy, vdd_rx and vdd_clk
     - at most 0.25 pJ/bit at tt
     - 0.090 pJ/bit
     - 0.081 pJ/bit
     - 0.103 pJ/bit
     - lane, transistors
   * - codes trained on the model (delay, hi, lo)
     - none
     - 36, 85, 53
     - 43, 97, 65
     - 18, 85, 53
     - lane, model
   * - ck0 crossing after the eye centre
     - none
     - 5.6 ps
     - 8.1 ps
     - 2.2 ps
     - lane, transistors
   * - model pad eye (height, width)
     - none
     - 213 mV, 0.88 UI
     - 179 mV, 0.80 UI
     - 224 mV, 0.89 UI
     - lane, model
   * - model against transistors, eye height
     - at most 20 %
     - 4.4 %
     - 0.2 %
     - 2.6 %
     - lane
   * - model against transistors, eye width
     - at most 20 %
     - 1.8 %
     - 3.8 %
     - 3.6 %
     - lane
   * - strobe delay range
     - at least 70 ps at ff
     - 132.6 ps
     - 157.1 ps
     - 110.7 ps
     - delay
   * - largest strobe delay step
     - at most 4 ps at ss
     - 2.43 ps
     - 2.91 ps
     - 1.95 ps
     - delay
   * - strobe delay reversals and lost edges
     - 0
     - 0
     - 0
     - 0
     - delay
   * - insertion delay at code 0, clock source to ck0
     - 60 ps at ss (plan)
     - 186.1 ps
     - 228.6 ps
     - 158.8 ps
     - delay
   * - strobe shift for a 35 mV supply step, worst of codes 0 and 63 both ways
     - at most 4 ps at ss (own row)
     - 8.3 ps
     - 10.5 ps (missed)
     - 6.3 ps
     - delay
   * - ck0 duty-cycle error, worst over every code
     - at most 1 ps (own row)
     - 0.62 ps
     - 0.39 ps
     - 0.46 ps
     - delay
   * - offset after trim, worst of 40 samplers, 12 mV sigma on every device
     - at most 10 mV
     - 5.4 mV
     - 7.2 mV
     - 5.6 mV
     - offset
   * - offset before trim, worst and sigma of 40 samplers
     - reported
     - 28.8, 15.7 mV
     - 29.1, 16.0 mV
     - 28.6, 15.6 mV
     - offset
   * - trim range over the untrimmed sigma, smaller side
     - at least 4.5 (own row)
     - 3.98 (missed)
     - 3.12 (missed)
     - 4.43 (missed)
     - offset
   * - trim threshold reversals over 64 codes, both thresholds
     - 0 (own row)
     - 19 (missed)
     - 25 (missed)
     - 14 (missed)
     - offset
   * - chain errors, 66 bits at 16 Gb/s, 20 mV past the selected threshold
     - 0
     - 0
     - 0
     - 0
     - chain
   * - chain, smallest overdrive read without error
     - at most 10 mV (own row)
     - 1.5 mV
     - 1.5 mV
     - 1.3 mV
     - chain
   * - chain, setup and hold at the rx_retime capture
     - at least 15 ps (own rows)
     - 41.7, 32.2 ps
     - 32.6, 46.3 ps
     - 47.9, 24.3 ps
     - chain
   * - driver pull-down at VDD/2, untrimmed
     - 32 to 48 ohm
     - 40.1 ohm
     - 45.8 ohm
     - 35.4 ohm
     - driver
   * - sampler kT/C noise, pad side
     - 0.85 mV (budget)
     - 0.72 mV
     - 0.77 mV
     - 0.71 mV
     - noise
   * - sampler kT/C noise, both sides at the input
     - at most 1.2 mV
     - 1.01 mV
     - 1.09 mV
     - 1.01 mV
     - noise
   * - channel loss at 8 GHz, pads included
     - at least 8 dB
     - 8.79 dB
     -
     -
     - channel
   * - far-end crosstalk from both neighbours at 8 GHz
     - at least -30 dB
     - -26.3 dB
     -
     -
     - channel

The logic trains to the window whose centre lies farthest inside the delay range, so drift has room on both
sides; the trained delay codes in the lane runs of the table, found by training on the real-number model, are 36,
43 and 18 at tt, ss and ff. The neighbour lines carry PRBS7 from seeds 0x15 and 0x4B in every lane run, so the
pad eye holds that one pair of neighbour patterns. The model's tracking run gives each neighbour its own seeded
PRBS on every bit. The read and the write run as two decks. In the read deck tx_mux keeps switching two PRBS7
streams into pod_driver, which only drv_en holds off the pad, and in the write deck the four samplers sample on
bench clocks, so a disturbance of either direction by the other reaches the lane's rows.

The rows not met or not built yet are listed in signoff/pending. The largest are the logic's flow, the IBIS and
AMI models, the trim's range and monotonic steps, and the clock path's supply shift. The delay line runs on a
local regulated supply (clk_reg in circuits/delay_line.sp), which holds its range at ff and its duty cycle at ss
(doc/notes/clock-regulated-line.rst, doc/notes/clock-regulator-settling.rst), and clk_rx is built to keep ck0's
duty error within 1 ps with the clock fed through the clock channel (doc/notes/clock-receiver-duty.rst). The delay
testbench feeds clk_rx from 50 ohm sources with 200 fF pads. Through the clock channel, the block measurement at the
start of the model bench gives ck0 a worst duty error of -0.45, -0.99 and -0.35 ps at tt, ss and ff.

Read chain
----------

The chain testbench (testbench/chain_bench.sp with scripts/chain.py, ``make chain``) drives the pad through 40 ohm
with 15 ps edges, with pad_esd, rx_term and the switched-off pod_driver on it, clocks rx_slice through clk_buf,
and loads it with rx_div and the first flops of demux_2to8, which capture the bits. Its two thresholds come from a
resistor divider with ref_dac's output resistance (18.7 kohm) and decoupling (2.5 pF), because ref_dac's 536
devices would double the testbench's CPU. Each bit lies 20 mV past the threshold that the previous bit selects, so
half of the bits lie between the two thresholds (h1 about 40 mV about 0.7·VDD). After 72 bits at 20 mV the
overdrive steps down to 10, 5 and 3 mV for 16 bits each. The printed overdrive is the pad less the selected
threshold just before each sampling edge, so it reads 18 to 19 mV at the 20 mV step.

Offset
------

The offset testbench (scripts/offset.py) draws a threshold offset of 12 mV sigma through delvtrand on every device
of cs_sampler, strongarm and rs_latch, from seeds 1 to 10, into per-instance copies of the cells in a copy of
rx_slice, so that 40 samplers run with their own StrongARM clocks, muxes and retime flops. Each reference comes from
an equivalent source with ref_dac's output voltage, resistance and decoupling at DAC codes 84 (vref_hi) and 52
(vref_lo), the register reset values. Thresholds are found by bisection on the decisions. The calibration follows
the logic: cal_en ties each sampler to its own threshold and the trim steps up from -31 until the decision flips.
The transient is free of noise, so the 64 decisions of a step all agree and the two counts around the flip tie,
and the lower code is kept, as the logic does on a tie. The trim table (all 64 codes at both thresholds) is taken
on a sampler without mismatch.

Doubled wire loads
------------------

Nothing is drawn on this kit, so the layout step is a rerun with the wire load of every local net doubled from
0.15 to 0.3 fF. The offset and eye figures come from the clean-clone run, the chain figures from runs of the chain
testbench while it was designed and the strobe figures from ``signoff sim`` runs of the delay testbench on the
present clock path, all schematic.

.. list-table::
   :header-rows: 1

   * - Figure
     - 0.15 fF
     - 0.3 fF
     - Run
   * - offset after trim, worst of 40 samplers, tt, ss, ff
     - 5.4, 7.2, 5.6 mV
     - 4.4, 10.4, 4.4 mV
     - offset
   * - offset before trim, worst, tt, ss, ff
     - 28.8, 29.1, 28.6 mV
     - 29.3, 29.9, 28.4 mV
     - offset
   * - conditioned pad eye at ss, height and width
     - 179.5 mV, 0.83 UI
     - 179.3 mV, 0.83 UI
     - lane
   * - chain at ss, smallest overdrive read without error
     - 1.5 mV
     - 18.2 mV (one error at the 10 mV step)
     - chain
   * - chain at ss, setup and hold at capture
     - 32.6, 46.3 ps
     - 23.8, 66.1 ps
     - chain
   * - strobe range, largest step and worst duty error at ss
     - 157.1, 2.91, 0.39 ps
     - 177.1, 3.27, 1.28 ps
     - delay

The offset after trim holds at tt and ff because calibration absorbs the extra load. At ss it reaches 10.4 mV,
and 21 of the offset testbench's decisions there are still moving when they are read, so that figure is listed
in signoff/pending (offset_wire2x_ss) until its cause is known. At ss the vref_lo samplers sit about 9 mV off at
trim code 0, where the trim's off-state wire load is on one side only, so the chain testbench, which runs every
sampler at code 0, loses a bit at 10 mV. The regulated delay line passes the clock at every code with the doubled
loads, and the lane at ss reads without error with an eye within 0.1 % of the nominal one, but ck0's duty error
reaches 1.28 ps at code 63 on the delay testbench there, against the 1 ps that the timing budget takes
(clock_duty_wire2x in signoff/pending).

Crossed corners
---------------

``make crossed`` (scripts/crossed.sh) runs the shortest testbench of each block at four crossings of the
specification's ranges that the locked corners leave out. They are added as corners to a copy of the
configuration, so each run is an ordinary ``signoff sim`` of the bench. The hand testbenches of the divider and
demultiplexer (testbench/demux_tb.sp), the write path (testbench/tx_tb.sp) and ref_dac (testbench/ref_dac_tb.sp)
run the same way. The lane and the model bench were not run at these corners, because each takes about half an
hour of CPU.

.. list-table::
   :header-rows: 1

   * - Corner
     - Models
     - VDD
     - Temperature
     - Resistors and capacitors
   * - ss_cold
     - slow
     - 0.665 V
     - 0 °C
     - +10 %
   * - ff_hot_low
     - fast
     - 0.665 V
     - 100 °C
     - -10 %
   * - ff_passives_high
     - fast
     - 0.735 V
     - 0 °C
     - +10 %
   * - ss_passives_low
     - slow
     - 0.665 V
     - 100 °C
     - -10 %

The figures below are schematic, from one run of ``make crossed`` after the sampling capacitors were raised
to 6.2 fF (the delay and offset lines are named where they come from another run).

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - ss_cold
     - ff_hot_low
     - ff_passives_high
     - ss_passives_low
   * - driver pull-down at VDD/2
     - 32 to 48 ohm
     - 44.7 ohm
     - 36.4 ohm
     - 42.2 ohm
     - 39.1 ohm
   * - kT/C noise, pad side and both sides at the input
     - 0.85 and 1.2 mV
     - 0.66, 0.93 mV
     - 0.84, 1.18 mV
     - 0.66, 0.93 mV
     - 0.84, 1.18 mV
   * - chain errors in 66 bits at 16 Gb/s, 20 mV past the selected threshold
     - 0
     - 0
     - 0
     - 0
     - 0
   * - chain, smallest overdrive read without error
     - 10 mV
     - 1.60 mV
     - 1.60 mV
     - 0.93 mV
     - 2.14 mV
   * - chain, setup and hold at the rx_retime capture
     - 15 ps
     - 35.1, 41.5 ps
     - 43.5, 30.9 ps
     - 46.2, 26.0 ps
     - 35.2, 42.7 ps
   * - demux_2to8 and rx_div, errors in 48 bits and margin after the capture edge
     - none
     - 0, 27.6 to 33.9 ps
     - 0, 17.6 to 21.5 ps
     - 0, 16.3 to 19.9 ps
     - 0, 26.1 to 31.9 ps
   * - write path, bit errors and the last latch's hold after deselect
     - none
     - 0, 17.6 ps
     - 0, 14.9 ps
     - 0, 14.5 ps
     - 0, 17.3 ps
   * - ref_dac monotonic, largest DNL, kick-back
     - none
     - yes, 0.0002 LSB, 1.45 mV
     - yes, 0.036 LSB, 1.77 mV
     - yes, 0.0002 LSB, 1.45 mV
     - yes, 0.034 LSB, 1.77 mV

The first run of ``make crossed``, with 5.5 fF sampling capacitors, missed the kT/C rows at ff_hot_low (0.874 and
1.233 mV) and ss_passives_low (0.877 and 1.237 mV). The capacitors are now 6.2 fF, and both cases stay in the
configuration as own rows (doc/notes/rx-sampler-noise-crossed.rst). The delay testbench, in a run of
``make crossed`` with BENCHES=delay on the regulated line and the duty-balanced clk_rx, gives a range of 144.1,
116.0, 148.0 and 116.0 ps, a largest step of 2.64, 2.05, 2.69 and 2.18 ps, a worst duty error of 0.68, 0.35, 0.63
and 0.27 ps and a supply shift of 11.9, 8.1, 7.3 and 10.4 ps at ss_cold, ff_hot_low, ff_passives_high and
ss_passives_low, with every code toggling and no reversal, so every delay row holds there except the supply
shift, which misses as at the locked corners.
The offset testbench, in a run of ``make crossed`` with BENCHES=offset made before its slice copy lost the retime
flops and dfe muxes (a change that moved no calibration code at the locked corners), gives 7.14, 5.80, 6.17 and 6.62 mV
after trim (6.89, 4.44, 5.72 and 6.41 mV with doubled wires), and a trim range of 3.14, 4.36, 4.38 and 3.48 times
the untrimmed sigma at the same four corners, so the trim rows miss there as at the locked corners.

Model and logic
---------------

The logic (rtl/, described in doc/logic.rst) trains and tracks the 16 bits of a byte lane on the word clock. The
real-number model (model/, described in doc/model.rst) stands in for the 16 slices, the channel and the bench
DRAM, with every parameter measured by ngspice at the corner under test. Its tracking run trains with sampler
offsets drawn at 18 mV sigma, then tracks 32,000 words while the temperature ramps from 0 to 100 °C and the
supply steps by 35 mV over 10 ns toward the far end of its range. That ramp takes 64 us, far faster than any
real one, and moves the strobe by less than one delay step between two probes of the same edge.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss
     - ff
     - Run
   * - bit errors during tracking, against the bits sent
     - 0
     - 0 in 16,060,416
     - 0 in 16,083,968
     - 0 in 16,034,304
     - model
   * - strobe inside each edge of the error-free window, worst over the run
     - at least 0.1 UI
     - 0.117 UI
     - 0.102 UI
     - 0.133 UI
     - model
   * - probe bursts during tracking, share of the words over the run
     - at most 3 %
     - 2.07 %
     - 1.92 %
     - 2.23 %
     - model
   * - bit errors at 18 Gb/s, stretch
     - 0
     - 0 in 16,080,896
     - 0 in 16,088,576
     - 0 in 16,063,488
     - model
   * - jitter and input noise assumed
     - at least 0.6 ps and 2 mV rms
     - 0.6 ps, 2 mV
     - 0.6 ps, 2 mV
     - 0.6 ps, 2 mV
     - model
   * - logic testbench failures, checks, calibration failures flagged
     - 0, at least 100, at least 1
     - 0 with 9 listed misses, 782, 3
     -
     -
     - logic (typical parameter set)
   * - outputs unknown after reset, Icarus
     - 0
     - 0 of 2,393 bits
     -
     -
     - logic

The error counts are model estimates that assume 0.6 ps rms of jitter and 2 mV rms of input noise from fixed
seeds. The model figures come from ``signoff sim signoff/dq_slice.toml model`` at each corner on the single
training engine (doc/model.rst). TRACK_INTERVAL resets to 8,192 words, so the 64 us run holds three tracking
events and the compressed ramp moves the strobe by 4.4 to 5.1 ps between two of them. Over three whole
intervals the logic testbench counts a probe share of 2.91 %. The run at 18 Gb/s, a stretch
row, now trains at every corner.

The logic synthesises to 35,629 cells of the kit's slow library in Yosys, against the plan's 20,000
(doc/logic.rst). The flow hardens the per-bit datapath (``dq_bit``) once and places it 16 times in two rows of
8 along the long edges of a 254 µm by 103 µm die, each bit's ports beside it and the engine in the band
between the rows (doc/flow.png). The flow bench of the sign-off runs it through scripts/flow.py on four
threads. The figures below come from one such run on the present RTL and flow settings (flow, not transistors),
which routed with 0 violations.

.. list-table::
   :header-rows: 1

   * - Run
     - Cells
     - CPU per stage (s)
     - Slack, setup and hold (ps)
   * - block ``dq_bit``, 21.6 µm by 32.4 µm
     - 1,860
     - synthesis 11, floorplan 25, placement 59, clock tree 17, global route 100, detailed route 466,
       finish 30, abstract 10; 717 in all
     - slow 7.68 and 54.72, fast 193.76 and 25.47
   * - top ``dq_logic``
     - 10,851 of its own, 40,595 with the 16 blocks
     - synthesis 53, floorplan 54, placement 246, clock tree 123, global route 458, detailed route
       4,149, finish 108; 5,191 in all
     - slow −39.45 and 9.35, fast 136.15 and 17.12

The whole flow took 5,907 CPU s (33.0 minutes of wall time) against the plan's 60 CPU minutes (signoff/pending,
flow_cpu). The only slack missed is setup at slow, on the engine's search for the copy of a window that lies
farthest inside the delay range (−39.45 ps into ``engine.window``), with the head's view next at about −16 ps.
The engine works out a bit's values from the entries behind the head of its ring and registers them, the
register block registers its read data, and each bit of the write side has its own byte select, so the paths
that missed by up to 2,236 ps in the earlier run through the sign-off are met (doc/notes/logic-engine-lookahead.rst).
The write outputs' budget counts from the falling edge's arrival at a write register at each corner, and hold at
fast is met (doc/notes/flow-tx-output-budget.rst). The top's power straps on M5 and M6 stand at 5.4 µm, which cut
the violations after the first detailed-route pass from 5,035 to 3,874. That pass costs about 1,750 CPU s
whatever its violations, and lower placement density or cell padding did not cut it
(doc/notes/flow-route-cpu.rst). The layout fault would rerun the whole flow, so it is not in the configuration
yet (signoff/pending, fault_layout).

Simulation cost
---------------

CPU seconds of the clean-clone run of ``.ci/run`` (43.2 minutes of wall time and 306 CPU minutes on 8 cores,
against 49.6 minutes for the run before it). The runs
shared the machine's cores, so each figure varies by up to a third from run to run. The deck testbenches print no
CPU time, so their lines come from ``signoff sim`` runs of the same decks while they were designed.

.. list-table::
   :header-rows: 1

   * - Run
     - Simulated
     - CPU
   * - lane (block measurement and training, write clock run, read deck, write deck), tt, ss, ff
     - 1,971 transistors, 130 read and 48 write bits
     - 1,909, 1,840 and 1,997 s (training 664 to 690 s, read deck 927 to 1,030 s, write deck 220 to 242 s)
   * - lane at ss with doubled wires
     - the same
     - 1,813 s
   * - model bench (block measurement, build, training, 32,000 tracked words at 16 and 18 Gb/s)
     - 64 us of tracking at each rate
     - 1,090, 986 and 1,041 s (block measurement 531 to 567 s, tracking 175 to 223 s, 18 Gb/s 173 to 214 s)
   * - offset testbench, tt, ss, ff
     - 40 samplers, about 100 clock cycles each
     - 702, 680 and 724 s
   * - offset testbench with doubled wires
     - the same
     - 876, 907 and 916 s
   * - logic bench (nine cases) and its reset test
     - about 230,000 words
     - 356 s
   * - chain testbench, each corner
     - 120 bits at 16 Gb/s
     - 136 to 166 s
   * - delay testbench, each corner
     - 64 codes of five clock periods and the supply steps
     - 352 to 410 s
   * - faults (logic, chain and noise), every corner
     - their rows
     - 237 s of wall time

The lane, the offset testbench and the model bench miss their CPU aims of the plan (10, 4 and 5 CPU minutes),
and the whole run its 180 CPU minutes; signoff/pending lists each with its recorded attempts. The single
engine's training runs about 30,000 words against about 20,000 before it, which costs about 190 CPU s in every
lane and model run. The flow is not in this run (signoff/pending: flow).

Blocks
------

.. list-table::
   :header-rows: 1

   * - Block
     - Transistors
     - Function
   * - pad_esd
     - 2
     - clamps to both rails and pad metal, 135 fF at tt
   * - rx_term
     - 3
     - 52 ohm and a PMOS switch to vdd_term, 59 ohm at tt
   * - pod_driver
     - 18
     - 40 ohm pull-down and 60 ohm pull-up, each mostly resistor
   * - ref_dac
     - 536
     - one string of 128 steps, two PMOS tap trees, 2.5 pF on each output
   * - rx_slice (cs_sampler, strongarm, rs_latch, dfe_mux, rx_retime)
     - 296
     - four charge-steering samplers with trim, the loop-unrolled DFE and retiming
   * - clk_rx
     - 22
     - 88 ohm termination, two self-biased NMOS pairs with swapped inputs, balanced restoring inverters
   * - delay_line
     - 330
     - two complementary inverter rails with 126 switched loads under 63 thermometer bits, on a local
       regulated supply (clk_reg, 10 transistors)
   * - clk_buf (three instances)
     - 42
     - complementary clock buffers for ck0/ck180, tck/tckb and tx_clk2g
   * - clk_div (two instances)
     - 236
     - rx_div and tx_div, each retiming div_rst_n on its own clock
   * - demux_2to8
     - 250
     - 1:2 on 4 GHz I/Q, 1:2 on 2 GHz, realigned on rx_clk2g
   * - ser_8to2 and tx_mux
     - 236
     - 8:4 and 4:2 on tx_div's clocks, last-stage latches, 2:1 on tck

The transistor counts are taken by scripts/lane.py from the netlist that the lane simulates. The pad capacitance of
pad_esd (135 fF) and the resistance of rx_term (59 ohm) at tt come from ac and dc runs of the transistor schematics
in characterisation decks that are not kept in the project. No testbench of the project checks them yet.

Plots
-----

.. figure:: channel.png

   Insertion loss of the DQ line and far-end crosstalk from both neighbours, 50 ohm ports with 200 fF pads at
   each end (ngspice ac of testbench/channel_bench.sp, made by scripts/plot_channel.py).

.. figure:: eye_tt.png

   Read eye at the pad in the transistor lane at tt on the codes trained on the model, folded on the prior bit,
   with the centre threshold of each conditioned eye (made by scripts/plot_eye.py from the lane run of
   ``make lane``).

.. figure:: model_track_ss.png

   Strobe and both edges of the error-free window of one bit over the model's tracking run at ss, with the
   temperature ramp and the 35 mV supply step (made by scripts/plot_track.py from the model run of
   ``make model CORNER=ss``).

.. figure:: chain_margin.png

   Bits in error against the smallest overdrive past the selected threshold in the chain testbench at tt, ss and
   ff, and at ss with every wire load doubled (made by scripts/plot_chain.py from chain testbench runs of
   ``make plots``).

.. figure:: strobe_code.png

   Strobe delay from the clock source to ck0 against the delay code at tt, ss and ff (made by
   scripts/plot_strobe.py from delay testbench runs of ``make plots``).
