Offset testbench reading the RS latch too early with doubled wires
==================================================================

Failure
-------

At ss with every wire load doubled (0.3 fF), the offset testbench stopped on its first sampler with "the
sampler chain reads +150 mV and -150 mV alike". It reads each decision from the rs_latch output 105 ps
after the sampling edge, and there dec_e_hi stood at 447 mV for -150 mV, still falling, which counted as 1.

Cause
-----

The testbench read too early, and the chain itself works at that corner. A transient of the slice copy
without mismatch, its pads stepped between +150 mV and -150 mV every period (scripts/offset.py's deck at ss,
wire 0.3 fF, ngspice on the transistor schematic), gave these times after the sampling edge, the same in
every period:

.. list-table::
   :header-rows: 1

   * - Event
     - Time
   * - strongarm output past VDD/2 (the decision)
     - 70 to 74 ps
   * - rs_latch output rising, through 20 % and 80 % of VDD
     - 79 to 82 ps, 94 to 98 ps
   * - rs_latch output falling, through 80 % and 20 % of VDD
     - 97 to 104 ps, 113 to 120 ps
   * - strongarm precharge (its clock falling)
     - 120 ps

The falling output passes through 20 % of VDD up to 15 ps after the read, and the strongarm holds its
decision until 120 ps. Every level read was a correct decision still on its way.

Fix
---

A decision whose rs_latch output lies between 20 % and 80 % of VDD at the read is no longer taken as it stands.
The input is held, the sampler samples it again, and the decision is read one period later, when the latch has
a clear decision to hold (decisions_read_again). Reading later in every period was not done, because the next
input must be set 20 ps before the next sampling edge and the sampling network takes most of that to settle.
The read has since moved to 105.5 ps, on a corner of the bench clock, to save time points, and the calibration
codes held at tt and ss (see the note on the CPU time of the offset testbench).

A first version stopped the testbench on a second read between levels with the same input, taking it for a
chain that does not settle. At ss with doubled wires that stopped it in calibration on seed 2, where e_lo read
412 mV and then 507 mV at code -3, next to its flip. The calibration input lies on the threshold there, within
a fraction of a millivolt, and the strongarm's own decision is that slow, so the second read is now taken as it
stands and counted (decisions_unsettled_as_they_stand). A chain that does not decide at all still stops the
testbench, because its untrimmed search then finds no threshold and the checks at ±150 mV read alike.

With the fix the testbench runs through at ss with doubled wires (signoff sim, schematic, sweeps started from
the trim table as with --from-table): 110 decisions were
read again and 4 taken as they stand, and it gives a trimmed offset of 6.67 mV, an untrimmed worst of 62.4 mV
and an untrimmed sigma of 20.7 mV. At tt with doubled wires 15 decisions were read again and none taken as it
stands.
