Register read through the bits' value ports
===========================================

Failure
-------

The stock flow on asap7 (run folder ``flow_rtl5``, OpenSTA on the top after global routing, slow corner, 5 %
derate, propagated clocks) left a ``word_clk`` setup slack of −316.9 ps from ``reg_addr[1]`` to
``reg_rdata[3]``. The path runs from the input through the bits' field select and value port
(``lane[15].slice/value[0]``, 406 ps inside the hardened bit), the 16-way multiplexer of the bits' values and
the register block's read multiplexer to the output. With 400 ps of input and 400 ps of output budget it has
1,200 ps of the 2,000 ps word clock and takes 1,517 ps.

Cause
-----

``reg_rdata`` was combinational from ``reg_addr``, so the read crossed the top twice and the hardened bit once
between two ports.

Fix
---

The register block registers ``reg_rdata``, with the reset, so a read returns its data one word clock after
``reg_addr``. The path now ends at the read register and has the whole word clock less the input budget, and
``reg_rdata`` leaves from a flop. On the flow's own figures the path gains the 400 ps of output budget less
the read register's setup time (42.7 ps at slow in the netlist below). Every register and its value are
unchanged.

The logic testbench takes a read one word clock later and checks the latency in the register case
(``registers_read_latency``). It printed the same lines in every case as before, CPU figures aside, with the
new check added (run folder ``logic``). The model's tracking bench already waits two word clocks before it
takes a read, and it printed the same lines as before (run folder ``model_tt``).

OpenSTA on the Yosys netlist of the whole ``dq_logic`` at the slow library, buffered with ``repair_design
-pre_placement``, with ideal clocks, no wires and the port budgets of the top (run folder ``sta``), gives a
worst slack from ``reg_addr`` to ``reg_rdata`` of +314.8 ps before and +775.5 ps from ``reg_addr`` to the read
register after, with ``reg_rdata`` itself at +1,425.8 ps. That netlist is flat, so Yosys optimises the bits'
value ports together with the multiplexers that read them, and it does not show the 406 ps of the hardened bit.
The flow has not been run on this RTL.
