* tspc_div2 wire loads
.subckt tspc_div2_wires ckdiv ckdivb vss
* about 50 um each to the demux row at 0.2 fF/um
cwd ckdiv vss 10f
cwb ckdivb vss 10f
.ends
