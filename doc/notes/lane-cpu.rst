CPU time of the lane
====================

Failure
-------

One run of .ci/run gave the lane 2,302, 2,242 and 2,501 CPU seconds at tt, ss and ff,
against 10 CPU minutes a corner with its block measurement and training. The transistor
deck carried the read and the write in one run of 14.1 ns, so every device of the slice
was evaluated at every time point of both directions: 1,918 devices over 11,650 time
points at tt. The block measurement (scripts/model_params.py) took 480 to 490 s of each total.

Cause
-----

About 380 devices of the write path (ser_8to2, tx_mux, tx_div and its tx_clk2g buffer)
were clocked through the whole read, and the read blocks, the delay line and ref_dac among
them, were simulated through the whole write. The deck ran on for 4 ns after the last
read word had left the demux only to hold the write burst.

Fix
---

The read and the write are now two decks that run side by side, each with the blocks of
its own direction as transistors (testbench/lane_read_slice.sp, 1,560 of the slice's 1,928
devices, and testbench/lane_write_slice.sp, 530). The other direction's blocks that load the
pad stay on it: pod_driver, released by drv_en, in the read, and the four cs_samplers,
their clocks, reference and trims tied to the rails, in the write. The gate load of the
write path on tck and tckb and that of the delay line on ck_in are capacitors, as in the
write clock run. The read deck ends at 11.5 ns, once the demux has handed over the word
with the last bit. In the write deck the bus turns round at 2.1 ns as it did after the read,
the bench DRAM a channel delay before the slice, and the deck ends near 6.3 ns.

The lane (signoff sim at each corner with its own wire load, schematic) now takes 1,567,
1,866 and 2,007 CPU seconds at tt, ss and ff, against 2,302, 2,242 and 2,501 in the last
run of .ci/run with one deck. At tt the block measurement took 482 s, the Verilator build
and training 113 s, the write clock run 19 s, the read deck 798 s (9,572 time points) and
the write deck 155 s (5,352 time points). The same items took 523, 126, 30, 990 and 197 s
at ss and 522, 142, 23, 1,099 and 219 s at ff, with other benches sharing the machine.
The figures of the one-deck lane below are those of that run of .ci/run.

=================================  ==============  ==============  ==============
Figure                             tt              ss              ff
=================================  ==============  ==============  ==============
delay code, DAC codes              35, 81/57       11, 92/68       5, 80/56
  two decks                        35, 81/57       9, 92/68        5, 80/56
eye height, conditioned            206 mV          180 mV          215 mV
  two decks                        205.9 mV        179.5 mV        215.3 mV
eye width, conditioned             0.84 UI         0.84 UI         0.84 UI
  two decks                        0.844 UI        0.828 UI        0.844 UI
model error, height                3.6 %           0.3 %           4.0 %
  two decks                        3.55 %          0.24 %          3.95 %
model error, width                 3.7 %           5.6 %           5.6 %
  two decks                        3.70 %          3.77 %          5.56 %
receiver energy                    0.097 pJ        0.069 pJ        0.096 pJ
  two decks                        0.0972 pJ       0.0680 pJ       0.0973 pJ
=================================  ==============  ==============  ==============

Every run read its 130 bits and wrote its 48 bits without error at 16.00 Gb/s. The eye
width is folded in steps of 1/64 UI, and at ss the two-deck lane lost one step (0.844 to
0.828 UI, 1.9 %), which also moved the model's width error from 5.6 to 3.8 %. That run
trained to delay code 9, not 11, after the StrongARM and rx_retime had changed. A one-deck
lane at ss on the same netlist and codes (delay 9, DAC 92/68, run by hand from the deck of
the last committed scripts/lane.py, 1,628 CPU seconds for the deck, 11,586 time points)
gave 179.52 mV, 0.828 UI, 0.06796 pJ and no error, the same as the two decks to within
0.01 %. The ff run had the restructured delay line.

The write eye at the DRAM pad (write_eye_ui, which no row holds) was 0.531 UI in that
one-deck run and 0.594 UI in the first two-deck run at ss, which wrote onto a quiet line.
With the bus turnaround added to the write deck it is 0.5625 UI at ss and 0.656 UI at tt
(write deck run by hand from the tx_clk2g edges of the two-deck runs, 220 and 227 CPU
seconds), with 0 errors in 48 bits.

Two cuts of the block measurement were tried and not kept. A 2 ps step limit in the
stepped strobe run took 147 CPU seconds instead of 220, but moved the strobe table by up
to 1.24 ps. A 2 ps step limit in the trim run took 42 CPU seconds instead of 82, but moved
the trim table by up to 0.73 mV at the ends of its range. Both were run by hand on the tt
decks of the block measurement, schematic.

ref_dac was not reduced. Each of its selectors is a tree of 2:1 PMOS switches, 254 for
128 taps, and a one-hot first level would save about 50 devices a selector, 6 % of the
read deck.
