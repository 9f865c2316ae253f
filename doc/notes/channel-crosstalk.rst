Far-end crosstalk of the DQ channel
===================================

Failure
-------

The first channel had package coupling of kL = 0.12 and kC = 0.06 per section and
board coupling of 0.03. Its far-end crosstalk into the DQ at 8 GHz was -11 dB from
both neighbours, far stronger than a package and board of this length show.

Cause
-----

Two paths add at the victim's far end. The forward wave comes from the difference
between inductive and capacitive coupling. The backward (near-end) wave reflects off
the 200 fF pads and the via stubs at the DRAM end and then travels to the far end as
well. With kL set equal to kC everywhere, the reflected near-end wave alone still gave
-24 dB, so the coupling had to come down as a whole, not only its imbalance.

Fix
---

The package sections now couple at kC = 0.04 and kL = 0.05, and the board at 0.025
for both. The outer lines couple to each other at a quarter of kL.

.. list-table::
   :header-rows: 1

   * - Run (ngspice ac, testbench/channel_bench.sp)
     - Loss at 8 GHz
     - Far-end crosstalk at 8 GHz
   * - first coupling
     - 6.6 dB
     - -11.0 dB
   * - final channel
     - 8.79 dB
     - -26.3 dB

The figures come from ngspice ac runs of testbench/channel_bench.sp on the passive channel model.
