* Deserialiser: demux A at 320 MHz and demux B at 160 MHz for each phase

.subckt deser d0 e0 d1 e1 ck0 ck180 rst div_rst
+ data0 data1 data2 data3 data4 data5 data6 data7
+ err0 err1 err2 err3 err4 err5 err6 err7 ck160 vdd vss

* Reset release. It is retimed to ck0, so the ck180 divider always toggles first
* and phase 0 always holds the earliest bit of a word. A rising edge of div_rst resets
* the dividers for three ck0 periods and releases them the same way.
xsync rst div_rst ck0 rst_div vdd vss rst_sync
xsync_w rst_div vss rst_sync_wires

* Dividers. Phase 0 samples on ck180 and phase 1 on ck0, one UI after its data change.
xdiv0 ck180 rst_div ck320_0 ck320_0b vdd vss tspc_div2
xdiv0_w ck320_0 ck320_0b vss tspc_div2_wires
xdiv1 ck0 rst_div ck320_1 ck320_1b vdd vss tspc_div2
xdiv1_w ck320_1 ck320_1b vss tspc_div2_wires

* ck160 toggles on the falling edge of ck320_0, between the two demux A updates
xdiv2 ck320_0b rst_div ck160 ck160b vdd vss tspc_div2
xdiv2_w ck160 ck160b vss tspc_div2_wires

* Demux A
xad0 d0 ck320_0 ad0_0 ad0_1 vdd vss demux2
xad0_w ad0_0 ad0_1 vss demux2_wires
xae0 e0 ck320_0 ae0_0 ae0_1 vdd vss demux2
xae0_w ae0_0 ae0_1 vss demux2_wires
xad1 d1 ck320_1 ad1_0 ad1_1 vdd vss demux2
xad1_w ad1_0 ad1_1 vss demux2_wires
xae1 e1 ck320_1 ae1_0 ae1_1 vdd vss demux2
xae1_w ae1_0 ae1_1 vss demux2_wires

* Demux B on ck160b, so the words change at the falling edge of ck160
xbd00 ad0_0 ck160b data0 data4 vdd vss demux2
xbd00_w data0 data4 vss demux2_wires
xbd10 ad1_0 ck160b data1 data5 vdd vss demux2
xbd10_w data1 data5 vss demux2_wires
xbd01 ad0_1 ck160b data2 data6 vdd vss demux2
xbd01_w data2 data6 vss demux2_wires
xbd11 ad1_1 ck160b data3 data7 vdd vss demux2
xbd11_w data3 data7 vss demux2_wires

xbe00 ae0_0 ck160b err0 err4 vdd vss demux2
xbe00_w err0 err4 vss demux2_wires
xbe10 ae1_0 ck160b err1 err5 vdd vss demux2
xbe10_w err1 err5 vss demux2_wires
xbe01 ae0_1 ck160b err2 err6 vdd vss demux2
xbe01_w err2 err6 vss demux2_wires
xbe11 ae1_1 ck160b err3 err7 vdd vss demux2
xbe11_w err3 err7 vss demux2_wires
.ends
