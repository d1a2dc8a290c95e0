* clk_buf wire loads
.subckt clk_buf_wires ck0 ck180 vss
* about 150 um each across four slicers, the dividers and rst_sync at 0.2 fF/um
cw0 ck0 vss 30f
cw180 ck180 vss 30f
.ends
