* demux2 wire loads
.subckt demux2_wires q0 q1 vss
* about 25 um each to the next stage at 0.2 fF/um
cw0 q0 vss 5f
cw1 q1 vss 5f
.ends
