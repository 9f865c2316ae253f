DQ slice datasheet
==================

The DQ slice is one data pin of a GDDR-style memory controller PHY. It receives reads and sends writes at
16 Gb/s NRZ, single-ended, with pseudo-open-drain signalling against a 60 ohm termination to VDD. A forwarded
differential 8 GHz clock times both directions. Reads are sampled at half rate by four charge-steering samplers,
two on each clock phase at Vref+h1 and Vref-h1, which form a one-tap loop-unrolled DFE. The selected decision of
each phase is retimed and demultiplexed to eight bits at 2 Gb/s. Writes are serialised from eight bits at 2 Gb/s
on the undelayed clock and driven by a 40 ohm pull-down and 60 ohm pull-up.

Every figure below comes from ngspice on the transistor schematics of the blocks. Nothing is drawn on this kit,
so no figure is extracted from a layout. The real-number model is not built yet, so no figure comes from it.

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

All lane figures come from scripts/lane.py at the named corner, which is the command bench lane of
signoff/dq_slice.toml (``make lane``). The other figures come from the named testbench decks. Every one is a
transistor schematic simulation in ngspice.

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
     - lane
   * - write burst errors at the DRAM pad (48 bits)
     - 0
     - 0
     - 0
     - 0
     - lane
   * - conditioned pad eye height
     - at least 90 mV at ss
     - 206 mV
     - 178 mV
     - 220 mV
     - lane
   * - conditioned pad eye width
     - at least 0.45 UI at ss
     - 0.86 UI
     - 0.86 UI
     - 0.86 UI
     - lane
   * - write eye at the DRAM pad, error-free span
     - none
     - 0.69 UI
     - 0.53 UI
     - 0.66 UI
     - lane
   * - receiver energy, vdd_rx and vdd_clk
     - at most 0.25 pJ/bit at tt
     - 0.093 pJ/bit
     - 0.061 pJ/bit
     - 0.131 pJ/bit
     - lane
   * - thresholds seen by the samplers (hi, lo)
     - none
     - 542, 455 mV
     - 523, 435 mV
     - 566, 478 mV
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
   * - delay change for a 35 mV supply step, code 0 and 63
     - none
     -
     - 8.8, 12.9 ps
     -
     - delay
   * - driver pull-down at VDD/2, untrimmed
     - 32 to 48 ohm
     - 40.1 ohm
     - 45.8 ohm
     - 35.4 ohm
     - driver
   * - sampler kT/C noise
     - 0.85 mV (budget)
     - 0.75 mV
     - 0.81 mV
     - 0.75 mV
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

The lane chose delay codes 29, 0 and 53 and DAC codes 84/52, 87/53 and 83/52 (hi/lo) at tt, ss and ff. The
thresholds seen by the samplers sit 2 to 4 mV under their DAC taps, because charging the sampling capacitors
at start-up draws on the 2.5 pF decoupling, which recovers over about 100 ns. The eye and offset figures with
every wire load doubled are not measured yet. With the doubled loads at ss the delay line stops toggling at
code 63, so the lane's front run cannot build its strobe table and the lane stops there.

The rows not met or not built yet are listed in signoff/pending. The largest are the real-number model, the
logic and its flow, the IBIS and AMI models, the offset and chain testbenches, and the four faults. The delay
line misses two aims of the plan, the 110 ps range at ff that holds a whole window and the 60 ps insertion at
ss, and the lane misses its 10 CPU minute aim.

Simulation cost
---------------

.. list-table::
   :header-rows: 1

   * - Run
     - Transistors
     - Simulated
     - CPU
   * - lane at tt (two front runs and the lane run)
     - 1,918 in dq_slice
     - 14.1 ns at steps of 1 ps or less
     - 997 to 1,107 s in two runs of ``.ci/run``, with the other lanes and the delay testbenches sharing 8 cores
   * - delay testbench, each corner
     - about 350
     - 49.6 ns
     - 388 to 436 s

The lane misses the 10 CPU minute aim. Each BSIM-CMG instance costs about 5 us per Newton iteration, and the
lane takes about 3.9 iterations per time point.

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

   Read eye at the pad in the transistor lane at tt, folded on the prior bit, with the two thresholds the lane
   chose (made by scripts/plot_eye.py from the lane run of ``make lane``).
