* rst_sync wire loads
.subckt rst_sync_wires rst_out vss
* about 50 um to the three dividers at 0.2 fF/um
cwo rst_out vss 10f
.ends
