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
signoff/dq_slice.toml (``make lane``), in one run of ``.ci/run`` on a clean clone (42.7 minutes of wall time,
223 CPU minutes in all). Each lane run first measures the blocks at its corner, trains the logic on
the real-number model with no mismatch, and then simulates the whole transistor slice on the codes found. The
model figures come from scripts/model.py (``make model``), the logic figures from scripts/logic.py (``make
logic``), and the other figures from the named testbench decks.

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
     - 206 mV
     - 180 mV
     - 215 mV
     - lane, transistors
   * - conditioned pad eye width
     - at least 0.45 UI at ss
     - 0.84 UI
     - 0.84 UI
     - 0.84 UI
     - lane, transistors
   * - write eye at the DRAM pad, error-free span
     - none
     - 0.66 UI
     - 0.53 UI
     - 0.59 UI
     - lane, transistors
   * - receiver energy, vdd_rx and vdd_clk
     - at most 0.25 pJ/bit at tt
     - 0.097 pJ/bit
     - 0.069 pJ/bit
     - 0.096 pJ/bit
     - lane, transistors
   * - codes trained on the model (delay, hi, lo)
     - none
     - 35, 81, 57
     - 11, 92, 68
     - 5, 80, 56
     - lane, model
   * - ck0 crossing after the eye centre
     - none
     - 7.5 ps
     - 14.6 ps
     - 7.5 ps
     - lane, transistors
   * - model pad eye (height, width)
     - none
     - 213 mV, 0.88 UI
     - 179 mV, 0.80 UI
     - 224 mV, 0.89 UI
     - lane, model
   * - model against transistors, eye height
     - at most 20 %
     - 3.6 %
     - 0.3 %
     - 4.0 %
     - lane
   * - model against transistors, eye width
     - at most 20 %
     - 3.7 %
     - 5.6 %
     - 5.6 %
     - lane
   * - strobe delay range
     - at least 70 ps at ff
     - 101.7 ps
     - 141.3 ps
     - 74.6 ps
     - delay
   * - largest strobe delay step
     - at most 4 ps at ss
     - 2.07 ps
     - 2.95 ps
     - 1.49 ps
     - delay
   * - strobe delay reversals and lost edges
     - 0
     - 0
     - 0
     - 0
     - delay
   * - insertion delay at code 0, clock source to ck0
     - 60 ps at ss (plan)
     - 149.2 ps
     - 193.5 ps
     - 123.6 ps
     - delay
   * - strobe shift for a 35 mV supply step, worst of codes 0 and 63 both ways
     - 4 ps (plan)
     - 12.4 ps
     - 15.6 ps
     - 8.1 ps
     - delay
   * - driver pull-down at VDD/2, untrimmed
     - 32 to 48 ohm
     - 40.1 ohm
     - 45.8 ohm
     - 35.4 ohm
     - driver
   * - sampler kT/C noise, pad side
     - 0.85 mV (budget)
     - 0.75 mV
     - 0.81 mV
     - 0.75 mV
     - noise
   * - sampler kT/C noise, both sides at the input
     - at most 1.2 mV
     - 1.06 mV
     - 1.14 mV
     - 1.05 mV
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

The logic trains to the earliest window with full margin, so the trained delay codes sit low in the range
(35, 11 and 5 at tt, ss and ff). The ck0 crossing lies 7.5 to 14.6 ps after the centre of the lane's own pad
eye, and the block measurement puts the sampling instant 3.9 to 7.4 ps before the ck0 crossing, so the
sampling instant lies 2 to 7 ps after the centre. The eye and offset figures with every wire load doubled are not measured yet. With the
doubled loads at ss the delay line stops toggling at code 63, so the block measurement that the lane starts
with finds too few ck0 edges and the lane stops there.

The neighbour lines carry PRBS7 from seeds 0x15 and 0x4B in every lane run, so the pad eye holds that one pair of
neighbour patterns. The model's tracking run gives each neighbour its own seeded PRBS on every bit.

The rows not met or not built yet are listed in signoff/pending. The largest are the logic's flow, the IBIS and
AMI models, the offset and chain testbenches, and three of the four faults. The delay line misses two aims of
the plan, the 110 ps range at ff that holds a whole window and the 60 ps insertion at ss, and a 35 mV supply
step moves the strobe by up to 15.6 ps at ss against the plan's 4 ps. The lane and the model bench miss their CPU
aims.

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
     - 0 in 9,177,600
     - 0 in 9,034,752
     - 0 in 8,899,072
     - model
   * - strobe inside each edge of the error-free window, worst over the run
     - at least 0.1 UI
     - 0.164 UI
     - 0.086 UI
     - 0.180 UI
     - model
   * - jitter and input noise assumed
     - at least 0.6 ps and 2 mV rms
     - 0.6 ps, 2 mV
     - 0.6 ps, 2 mV
     - 0.6 ps, 2 mV
     - model
   * - logic testbench failures, checks, calibration failures flagged
     - 0, at least 100, at least 1
     - 0, 211, 3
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
seeds. The strobe margin misses at ss because the 35 mV supply rise moves the strobe 12.9 ps earlier at the
trained code there (block measurement), which the clock path does not yet compensate. The same run at 18 Gb/s,
a stretch row, gives 0 errors in 9,234,432 bits at tt and 0 in 8,910,848 at ff, and its training fails at ss.

Simulation cost
---------------

CPU seconds were taken on a machine shared with other runs, so they vary by up to a third from run to run.

.. list-table::
   :header-rows: 1

   * - Run
     - Transistors
     - Simulated
     - CPU
   * - lane (block measurement, model build, training, write clock run and lane run)
     - 1,918 in dq_slice
     - 14.1 ns at steps of 2 ps or less
     - 2,302 s at tt, 2,242 s at ss, 2,501 s at ff in one run of ``.ci/run``
   * - block measurement alone (scripts/model_params.py), each corner
     - about 350 in the clock runs
     - ten ngspice runs
     - 483 to 527 s
   * - model bench (block measurement, build, training, 32,000 tracked words at 16 and at 18 Gb/s)
     - none in the model
     - 64 us of tracking at each rate
     - 852 s at tt, 737 s at ss, 812 s at ff
   * - logic bench (build, three runs, Icarus reset test)
     - none
     - about 25,000 training words in all
     - 118.5 s
   * - delay testbench, each corner
     - about 350
     - 55.6 ns
     - 858 to 951 s

The lane misses the 10 CPU minute aim and the model bench its 5 CPU minutes. Each BSIM-CMG instance costs about
5 us per Newton iteration, and the lane takes about 4 iterations per time point.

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
     - 266
     - four charge-steering samplers with trim, the loop-unrolled DFE and retiming
   * - clk_rx
     - 9
     - 100 ohm termination and a self-biased NMOS pair
   * - delay_line
     - 320
     - two complementary inverter rails with 126 switched loads under 63 thermometer bits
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
