* ideal ramps behind 50 ohm per side; edge is the full 0-100% ramp, and start is where the first rising ramp of p begins
* start may be negative, which shifts the phase
.subckt clock_source p n start=0 period=125p edge=15p low=0.2 high=0.8
vp open_p 0 pulse({low} {high} {start} {edge} {edge} {period/2-edge} {period})
vn open_n 0 pulse({high} {low} {start} {edge} {edge} {period/2-edge} {period})
rp open_p p 50
rn open_n n 50
.ends
