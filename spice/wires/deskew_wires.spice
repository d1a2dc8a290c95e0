* deskew wire loads
.subckt deskew_wires dck_p dck_n vss
* about 60 um each from the line to clk_buf at 0.2 fF/um
cwp dck_p vss 12f
cwn dck_n vss 12f
.ends
