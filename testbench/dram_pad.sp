* a testbench part, so the capacitance is not scaled by cfac
.subckt dram_pad pad
c1 pad 0 200f
.ends
