Timing repair of the top over every failing endpoint
====================================================

Failure
-------

The first run of the top (dq_logic with the 16 hardened bits, present RTL) spent more than 8 minutes in the
timing repair of its floorplan step without finishing it. The worst setup slack stayed near -2,600 ps at
``lane[0].slice/next_probe[0]``, with 959 failing endpoints.

Cause
-----

The engine's word-clock paths to the bits' control pins are far longer than the 2,000 ps period on this RTL.
Repair by default works through every failing endpoint (TNS_END_PERCENT of 100), and sizing and buffering
cannot close a path that misses its period by more than its own length.

Fix
---

The top's setup repair works on the worst 5 % of the failing endpoints. The same floorplan step then took
99 CPU s (80 s of wall time). The engine's paths themselves need the pipelined engine of the RTL, and the flow
leaves them failing rather than easing the word clock.
