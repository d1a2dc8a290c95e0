* bias wire loads
.subckt bias_wires nbias pbias vss
* about 500 um each along the lane to every tail and DAC at 0.2 fF/um
cwn nbias vss 100f
cwp pbias vss 100f
.ends
