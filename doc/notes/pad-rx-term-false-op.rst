Operating points at overflowed values
=====================================

Failure
-------

A resistance sweep of rx_term at ss returned an operating point with the switch
leg at 1.3e50 V and the inverter output at -VDD/2, with no error or warning. It
happened at one pad voltage (0.399 V) with the default sparse solver and at
another (0.599 V) with KLU. The neighbouring points, and the same point under
the other solver, were normal.

Cause
-----

An iteration that overflows appears to pass the convergence test of ngspice
with the BSIM-CMG models, so a finished operating point does not prove a
solution.

Fix
---

Every operating point in the ref_dac testbench is range-checked and counted in
``op_failures``, and the rx_term figures are taken only where both solvers
agree. Any deck that uses an operating point of these models should check that
its node voltages lie between the rails.

The sweep was a resistance sweep of the rx_term transistor schematic at ss in a deck that is not kept in the project.
