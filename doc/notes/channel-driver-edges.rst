Edges of the bench DRAM driver
==============================

Failure
-------

The first bench DRAM driver had its last pre-driver inverters at 72 and 60 fins on the
pull-up side and 60 and 48 fins on the pull-down side. Into 45 ohm and the 200 fF pad its
pad edges were 12 ps (10-90%), faster than the 15 to 20 ps wanted from the bench DRAM.

Fix
---

The last inverters are 28 and 24 fins (pull-up) and 24 and 20 fins (pull-down). The
output legs are unchanged, so each leg still measures 40 ohm at VDD/2 at tt.

.. list-table::
   :header-rows: 1

   * - Corner (models only, 0.7 V)
     - Rise, 10-90%
     - Fall, 10-90%
     - Pull-up at VDD/2
     - Pull-down at VDD/2
   * - tt
     - 15.5 ps
     - 16.5 ps
     - 40.1 ohm
     - 40.3 ohm
   * - ss
     - 18.3 ps
     - 19.0 ps
     - 44.6 ohm
     - 44.2 ohm
   * - ff
     - 13.9 ps
     - 15.0 ps
     - 36.8 ohm
     - 37.3 ohm

The figures come from ngspice runs of the transistor schematic of testbench/dram_driver.sp into the channel bench load, in a deck that is not kept in the project; the corners changed the device models only.
