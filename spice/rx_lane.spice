* Hipvue receiver lane, pad to 8 data and 8 error bits at 160 MHz

* Equaliser: pads, termination, input stage, CTLE and the half-rate DFE with its slicers.
* Benches that need no clock run this level alone, because the deserialiser's latches
* make every operating point of the whole lane several times slower.
.subckt rx_eq pad_p pad_n ck0 ck180 iref
+ trim0 trim1 trim2 trim3 trim4 boost0 boost1 boost2 squelch
+ tap1_0 tap1_1 tap1_2 tap1_3 tap1_4 tap1_5 tap2_0 tap2_1 tap2_2 tap2_3 tap2_4 tap2_5
+ ofs0_0 ofs0_1 ofs0_2 ofs0_3 ofs0_4 ofs0_5 ofs1_0 ofs1_1 ofs1_2 ofs1_3 ofs1_4 ofs1_5
+ dtrim0_0 dtrim0_1 dtrim0_2 dtrim0_3 dtrim0_4 dtrim1_0 dtrim1_1 dtrim1_2 dtrim1_3 dtrim1_4
+ thr0 thr1 thr2 thr3 thr4 thr5 thr6 thr_neg
+ d0 e0 d1 e1 vdd vss

* pads
xpad_p pad_p vdd vss pad_esd
xpad_n pad_n vdd vss pad_esd

* termination and input stage
xfe pad_p pad_n trim0 trim1 trim2 trim3 trim4 fe_p fe_n nbias pbias vdd vss frontend

* equaliser
xctle fe_p fe_n boost0 boost1 boost2 ct_p ct_n nbias vdd vss ctle

* half-rate summers, tap 1 from the other phase, tap 2 from their own
xsum0 ct_p ct_n squelch d1 d1b d0 d0b tap1_0 tap1_1 tap1_2 tap1_3 tap1_4 tap1_5
+ tap2_0 tap2_1 tap2_2 tap2_3 tap2_4 tap2_5 ofs0_0 ofs0_1 ofs0_2 ofs0_3 ofs0_4 ofs0_5
+ s0_p s0_n nbias vdd vss dfe_summer
xsum1 ct_p ct_n squelch d0 d0b d1 d1b tap1_0 tap1_1 tap1_2 tap1_3 tap1_4 tap1_5
+ tap2_0 tap2_1 tap2_2 tap2_3 tap2_4 tap2_5 ofs1_0 ofs1_1 ofs1_2 ofs1_3 ofs1_4 ofs1_5
+ s1_p s1_n nbias vdd vss dfe_summer

* data and error slicers
xsd0 s0_p s0_n rd0_p rd0_n ck0 d0 d0b vdd vss slicer
xse0 s0_p s0_n rt_p rt_n ck0 e0 e0b vdd vss slicer
xsd1 s1_p s1_n rd1_p rd1_n ck180 d1 d1b vdd vss slicer
xse1 s1_p s1_n rt_p rt_n ck180 e1 e1b vdd vss slicer

* slicer references
xthr thr0 thr1 thr2 thr3 thr4 thr5 thr6 thr_neg rt_p rt_n vdd vss thr_dac
xdt0 dtrim0_0 dtrim0_1 dtrim0_2 dtrim0_3 dtrim0_4 rd0_p rd0_n vdd vss dtrim_dac
xdt1 dtrim1_0 dtrim1_1 dtrim1_2 dtrim1_3 dtrim1_4 rd1_p rd1_n vdd vss dtrim_dac

* bias
xbias iref nbias pbias vdd vss bias

* estimated wire loads
xpad_p_w pad_p vss pad_esd_wires
xpad_n_w pad_n vss pad_esd_wires
xctle_w fe_p fe_n ct_p ct_n vss ctle_wires
xthr_w thr0 thr1 thr2 thr3 thr4 thr5 thr6 thr_neg rt_p rt_n vss thr_dac_wires
xdt0_w dtrim0_0 dtrim0_1 dtrim0_2 dtrim0_3 dtrim0_4 rd0_p rd0_n vss dtrim_dac_wires
xdt1_w dtrim1_0 dtrim1_1 dtrim1_2 dtrim1_3 dtrim1_4 rd1_p rd1_n vss dtrim_dac_wires
xbias_w nbias pbias vss bias_wires

* routes between the blocks
xpad_p_r pad_p vss pad_route
xpad_n_r pad_n vss pad_route
xsum0_r ct_p ct_n d1 d1b d0 d0b s0_p s0_n vss summer_routes
xsum1_r ct_p ct_n d0 d0b d1 d1b s1_p s1_n vss summer_routes
xsd0_r rd0_p rd0_n ck0 d0 d0b vss slicer_routes
xse0_r rt_p rt_n ck0 e0 e0b vss slicer_routes
xsd1_r rd1_p rd1_n ck180 d1 d1b vss slicer_routes
xse1_r rt_p rt_n ck180 e1 e1b vss slicer_routes

.ends rx_eq

.subckt rx_lane pad_p pad_n ck640_p ck640_n iref rst div_rst
+ trim0 trim1 trim2 trim3 trim4 boost0 boost1 boost2 squelch
+ tap1_0 tap1_1 tap1_2 tap1_3 tap1_4 tap1_5 tap2_0 tap2_1 tap2_2 tap2_3 tap2_4 tap2_5
+ ofs0_0 ofs0_1 ofs0_2 ofs0_3 ofs0_4 ofs0_5 ofs1_0 ofs1_1 ofs1_2 ofs1_3 ofs1_4 ofs1_5
+ dtrim0_0 dtrim0_1 dtrim0_2 dtrim0_3 dtrim0_4 dtrim1_0 dtrim1_1 dtrim1_2 dtrim1_3 dtrim1_4
+ thr0 thr1 thr2 thr3 thr4 thr5 thr6 thr_neg
+ phase0 phase1 phase2 phase3 phase4 phase5 phase6
+ data0 data1 data2 data3 data4 data5 data6 data7
+ err0 err1 err2 err3 err4 err5 err6 err7 ck160 vdd vss

xeq pad_p pad_n ck0 ck180 iref
+ trim0 trim1 trim2 trim3 trim4 boost0 boost1 boost2 squelch
+ tap1_0 tap1_1 tap1_2 tap1_3 tap1_4 tap1_5 tap2_0 tap2_1 tap2_2 tap2_3 tap2_4 tap2_5
+ ofs0_0 ofs0_1 ofs0_2 ofs0_3 ofs0_4 ofs0_5 ofs1_0 ofs1_1 ofs1_2 ofs1_3 ofs1_4 ofs1_5
+ dtrim0_0 dtrim0_1 dtrim0_2 dtrim0_3 dtrim0_4 dtrim1_0 dtrim1_1 dtrim1_2 dtrim1_3 dtrim1_4
+ thr0 thr1 thr2 thr3 thr4 thr5 thr6 thr_neg
+ d0 e0 d1 e1 vdd vss rx_eq

* sampling instant: both phases through one delay line, its code retimed on its own output
xdsk ck640_p ck640_n phase0 phase1 phase2 phase3 phase4 phase5 phase6 dck_p dck_n vdd vss deskew
xdsk_w dck_p dck_n vss deskew_wires

* clocks and deserialiser
xck dck_p dck_n ck0 ck180 vdd vss clk_buf
xck_w ck0 ck180 vss clk_buf_wires
xdes d0 e0 d1 e1 ck0 ck180 rst div_rst data0 data1 data2 data3 data4 data5 data6 data7
+ err0 err1 err2 err3 err4 err5 err6 err7 ck160 vdd vss deser
.ends rx_lane
