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

RESULTS

Blocks
------

BLOCKS

Plots
-----

.. figure:: channel.png

   Insertion loss of the DQ line and far-end crosstalk from both neighbours, 50 ohm ports with 200 fF pads at
   each end (ngspice ac of testbench/channel_bench.sp, made by scripts/plot_channel.py).

.. figure:: eye_tt.png

   Read eye at the pad in the transistor lane at tt, folded on the prior bit, with the two thresholds the lane
   chose (made by scripts/plot_eye.py from the lane run of ``make lane``).
