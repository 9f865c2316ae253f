Operating points of ref_dac
===========================

Failure
-------

The first ref_dac testbench solved every code with a plain operating point, and
each code with a bit set took about 600 iterations. Both selectors swept over
every code cost 11 CPU minutes at tt.

Cause
-----

The direct Newton start does not converge once a code bit is high, and ngspice
falls back to gmin stepping. A deck with one complement inverter and one switch
pair behaves the same way and converges in a few iterations once the inverter
output starts a few millivolts off the rail, so the stall comes from the
inverter outputs that settle at a rail. An nmos_lvt pulled up by 1 Mohm needs 77
iterations to reach its 3.7 mV output for the same reason.

Fix
---

The testbench sets ``noopiter``, ``gminsteps=0`` and ``srcsteps=1``, so each
point is reached by source stepping in about 55 iterations. It sweeps vref_hi
over every code and checks vref_lo with walking ones, which still catches a
swapped or inverted code bit in either tree. Points solved both ways agree
within 1.2 uV. The ref_dac testbench now takes 33 to 35 CPU seconds at each
corner. The same options do not help once the samplers are attached, whose
trim nodes are held only by off switches, so the testbench draws their
kick-back as ideal charge.

The run times and iteration counts come from testbench/ref_dac_tb.sp and small decks of the same transistor devices, which are not kept in the project.
