* channel with the bench dram and two neighbours
xchannel dram_dq dram_n1 dram_n2 dq ctl_n1 ctl_n2 channel
xdram_pad dram_dq dram_pad
xdram_driver dram_din dram_oe dram_dq vdd_dram 0 dram_driver
xdram_rx dram_dq dram_term_en vdd_dram 0 dram_rx
* each neighbour is a 40 ohm source at its dram end and a 60 ohm termination at its controller end
xn1_pad dram_n1 dram_pad
rn1_source n1_din dram_n1 40
xn1_far_pad ctl_n1 dram_pad
rn1_term ctl_n1 vdd_dram 60
xn2_pad dram_n2 dram_pad
rn2_source n2_din dram_n2 40
xn2_far_pad ctl_n2 dram_pad
rn2_term ctl_n2 vdd_dram 60
