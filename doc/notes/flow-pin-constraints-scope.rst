Pin constraints read inside a procedure
=======================================

Failure
-------

The top's floorplan step stopped in its pin constraints with ``can't read "::lane_grid_um": no such
variable``, although the file that sets the lane geometry had been read just before.

Cause
-----

The stock flow reads IO_CONSTRAINTS through a procedure (source_env_var_if_exists), so a plain ``set`` at the
top of a file that it sources makes a local variable of that procedure. The lane geometry was read as global
variables by the procedure that computes the places.

Fix
---

The lane geometry is set as global variables (``::lane_grid_um``, ``::lane_gap_um``, ``::lane_band_min_um``),
so the macro placement and the pin constraints read the same values wherever they are sourced.
