.subckt pad_esd pad vdd vss

* pad budget of 200 fF at tt: pod_driver 40, rx_term 10, four sampler inputs 15, this cell 135 (clamps 35, pad metal 100)

* rail clamps
Nclamp_n pad vss vss vss nmos_lvt l=20n nfin=1536 $ 1536 fins (108 um) is an esd-sized clamp for 17 fF, off with its gate grounded
Nclamp_p pad vdd vdd vdd pmos_lvt l=20n nfin=1536 $ same width toward vdd, off with its gate tied to vdd

* pad metal
Cpad pad vss {100f*cfac}
Cw_pad pad vss {wire*cfac}

.ends pad_esd
