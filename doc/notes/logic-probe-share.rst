Probe bursts above 3 % of the words
===================================

Failure
-------

The plan allows the tracking's probe bursts at most 3 % of the words. With every register at its reset value
(TRACK_INTERVAL 4,096, BURST_WORDS 16, SETTLE_WORDS 40, PROBE_CODES 3), the logic testbench's case of the eight
data phases counted 14,512 probe words among the 196,608 words that the 16 bits delivered over three whole
intervals, 7.38 %. With TRACK_INTERVAL reset to 8,192 it counted 14,480 of 393,216, 3.68 %. The model bench
gave 2.50, 2.37 and 2.67 % at tt, ss and ff at that reset value, over whole runs that hold three events in 3.9
intervals.

Cause
-----

The three intervals of the check hold three delay events, and each held ``probe_active`` for 289 to 315 words
against the 245 that 3 % of 8,192 allows. A bench copy that printed the sequencer's state at every probe word
gave the parts of one event:

.. list-table::
   :header-rows: 1

   * - Part
     - Words
   * - user words in flight at the start, already under ``probe_active``
     - 9
   * - four bursts of BURST_WORDS and their settling
     - 4 × 24
   * - the first ref_dac settling after training, because the sequencer still held the recentre's last DAC load
       as unsettled (first event only)
     - 39
   * - three walks of 16 words
     - 48
   * - strobe travel, waited at the ends of the walks and before each inside probe
     - about 100 to 120
   * - changes of the sequencer's state, one word each
     - about 12
   * - the last PRBS words in flight at the end
     - 10

The travel is longest for a bit whose edge is probed one UI away, because its strobe crosses a UI of codes
twice in the event.

Fix
---

Four changes, with the interval and every burst length left as they were:

- The walk that loads each bit's probe edge for the low side runs before the DRAM is asked for PRBS7, while user
  words still flow. It no longer moves the strobe.
- ``probe_active`` rises with the first PRBS word instead of at the pattern change, so the user words still in
  flight reach the bus as user words.
- On each side every strobe steps on one broadcast command to twice PROBE_CODES inside its probe edge (at most
  15 codes), and the checked walk to the inside and outside probes starts there instead of at the window's
  middle, so a bit probed one UI away no longer crosses a UI and then half a window. After each outside probe
  the strobes step back to the inside probe at once, so the walk that follows finds them nearer their targets.
- The align step's pause, which already waits SETTLE_WORDS, clears the sequencer's record of a ref_dac load.

The same case then counted 11,440 probe words among 393,216, 2.91 %, about 238 words per delay event, and the
logic testbench passed every other check that it passed before. The checked walk still spans 3 × PROBE_CODES
codes across each edge (9 codes, about 20 ps at reset), more than the gap of 7 to 12 ps between two eyes, and it
starts inside the eye while the eye moves less than twice PROBE_CODES between two events, so a probe cannot
pass in the neighbouring eye.

A shorter burst was tried first and was not kept (doc/notes/logic-short-probe-burst.rst).

The logic testbench counts a word as a probe word when the model delivers it with ``probe_active`` set, against
every word delivered (user, probe and other), from the first probe burst after tracking starts, over three
times TRACK_INTERVAL. Figures come from ``scripts/logic.py`` on the model with model/params/tt.params
(Verilator) and the per-word state from a bench copy that is not kept.
