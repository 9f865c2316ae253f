Byte select of the write side
=============================

Failure
-------

The stock flow on asap7 (run folder ``flow_rtl5``, OpenSTA on the top after global routing, slow corner, 5 %
derate, propagated clocks) left a ``tx_clk2g`` setup slack of −205.6 ps on the 128 ``tx_data`` flops. The
paths start at ``tx.byte_count[0]``, a falling-edge flop with 363 ps of clock insertion, pass a buffer tree of
about 350 ps to the byte select (AND2, AO21 and AO222 per bit) of every data flop, and are captured on the
next falling edge with 248 ps of insertion.

Cause
-----

One 2-bit byte count chose the byte of all 128 data flops, so each of its bits drove several gates per flop
spread over the whole write side, and the path had one ``tx_clk2g`` cycle.

Fix
---

Each bit's eight data flops now take their byte through a one-hot select of their own, four flops per bit
without reset, and the shared count is gone. The selects step from their own state, load byte 0 while
``tx_rst_n`` is low and byte 2 on the edge that finds the word toggle changed, so they follow the old count
edge for edge. What still spreads over the write side is the toggle change and ``tx_rst_n``, which reach the 64
select flops instead of the select gates of all 128 data flops, and each select drives eight data flops.

The first version loaded 16 copies of a one-hot count from one shared next value. Yosys merged the 16 copies
into one register (260 flops in ``dq_tx_serial`` instead of 320), which would have brought back the net from
one register to all 128 data flops. A ``keep`` attribute on the copies did not stop the merge, so the copies
now step from their own state.

OpenSTA on the write side's Yosys netlist at the slow library, buffered with ``repair_design
-pre_placement``, with ideal clocks and no wires (run folder ``sta``), gives:

.. list-table::
   :header-rows: 1

   * - Path
     - Before, ps
     - After, ps
   * - byte count to the data flops
     - +153.5
     -
   * - toggle change and ``tx_rst_n`` to the selects
     -
     - +217.5
   * - selects to the data flops
     -
     - +292.3
   * - ``wr_word`` to the data flops
     - +144.9
     - +186.7

The worst path of the write side stays the toggle's step from the rising to the falling edge, +108.0 ps in
both. These figures come from Yosys and OpenSTA before placement, not from the flow, which has not been run on
this RTL. The logic testbench printed the same output in every case as before, ``tx_write_latency`` and
``tx_byte0_fall`` included (run folder ``logic``).
