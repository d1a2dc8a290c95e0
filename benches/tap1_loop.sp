tap 1 loop bench: the whole lane, main pairs squelched, each phase in turn toggled by its offset

.include spice/rx_lane.spice
.include spice/deser.spice
.include spice/wires/pad_esd_wires.spice
.include spice/wires/ctle_wires.spice
.include spice/wires/dfe_summer_wires.spice
.include spice/wires/slicer_wires.spice
.include spice/wires/thr_dac_wires.spice
.include spice/wires/dtrim_dac_wires.spice
.include spice/wires/bias_wires.spice
.include spice/wires/deskew_wires.spice
.include spice/wires/clk_buf_wires.spice
.include spice/wires/tspc_div2_wires.spice
.include spice/wires/rst_sync_wires.spice
.include spice/wires/demux2_wires.spice
.include spice/wires/routes.spice

* The two summers share their tap codes, so with tap 2 at zero the loop alone holds each
* phase at one decision. The offset of one phase is therefore flipped once a period, after
* that phase's clock edge, and it outweighs tap 1. The other phase is left to tap 1 alone, and
* it repeats the inverse of the flipped phase's last decision only if each tap 1 step settles
* within the UI. Phase 0 is flipped first, then phase 1.
.param per=1.5625n edge=50p pad_cm=0.6
.param flip0=1n switch=18n flip1={switch+per/2+250p}

vdd vdd 0 {vdd}
iref vdd iref {50u*iref_scale}

* pads held at a common mode through the host's 50 ohm
vpad pad_cm 0 {pad_cm}
rpad_p pad_cm pad_p 50
rpad_n pad_cm pad_n 50

* 640 MHz complementary clocks through 50 ohm
vckp ckp_s 0 pulse(0 {vdd} 0.2n {edge} {edge} {per/2-edge} {per})
vckn ckn_s 0 pulse({vdd} 0 0.2n {edge} {edge} {per/2-edge} {per})
rckp ckp_s ck640_p 50
rckn ckn_s ck640_n 50

* rst released after three clock periods, between clock edges
vrst rst_s 0 pwl(0 {vdd} 5.1n {vdd} 5.15n 0)
rrst rst_s rst 100
vdiv div_rst 0 0

* static codes: trim 16, squelch, tap 1 sign 0 (negative feedback), everything else at zero
vhigh high 0 {vdd}
vlow low 0 0

* deskew at step 64, the middle of its range, through the code line's drive
vph ph_s 0 {vdd}
rph6 ph_s ph6 1k

* offsets: magnitude 31 on the flipped phase only, its sign changing once a period
vofs0_mag ofs0_mag 0 pwl(0 {vdd} {switch} {vdd} {switch+edge} 0)
vofs1_mag ofs1_mag 0 pwl(0 0 {switch} 0 {switch+edge} {vdd})
vofs0_sign ofs0_s 0 pulse(0 {vdd} {flip0} {edge} {edge} {per-edge} {2*per})
vofs1_sign ofs1_s 0 pulse(0 {vdd} {flip1} {edge} {edge} {per-edge} {2*per})
rofs0 ofs0_s ofs0_sign 100
rofs1 ofs1_s ofs1_sign 100

* tap 1 at code 4 (bit 2), tap 2 at zero
xlane pad_p pad_n ck640_p ck640_n iref rst div_rst
+ low low low low high low low low high
+ low low high low low low low low low low low low
+ ofs0_mag ofs0_mag ofs0_mag ofs0_mag ofs0_mag ofs0_sign ofs1_mag ofs1_mag ofs1_mag ofs1_mag ofs1_mag ofs1_sign
+ low low low low low low low low low low
+ low low low low low low low low
+ low low low low low low ph6
+ data0 data1 data2 data3 data4 data5 data6 data7
+ err0 err1 err2 err3 err4 err5 err6 err7 ck160 vdd 0 rx_lane

* logic inputs
cl160 ck160 0 30f

* Gear integration: with the trapezoidal rule the run at ff_cold stopped on a time step too
* small at 31 ns. Gear moves the margin at tt by under 1 ps.
.options reltol=1e-3 chgtol=1e-12 vntol=1e-4 abstol=1e-10 noopiter gminsteps=0 method=gear

.control
set noaskquit
set wr_singlescale
set wr_vecnames

* The operating point is a power-up: 300 ns of transient from zero with every source at its
* start value, in steps of at most 1 ns, so the bias settles and every latch and TSPC node
* takes the state that it reaches with the clocks stopped. Newton from scratch fails at ss,
* -40 C or passes by chance of the netlist's node order, on nodes that nothing defines while
* the clocks stand still. reset drops the setting, so it is given again there.
optran 0 0 0 1n 300n 0
let period = 1.5625e-9

* The clock path's delay sets where the offsets may flip, so a short run finds a ck0 edge
* at the slicers' pins, late enough for the deskew's delay to have settled. Each offset flips
* 250 ps after its own phase's edge.
save v(xlane.ck0) v(vdd)
tran 20p 8.5n
let half = v(vdd)[0]/2
meas tran t_ck0 when v(xlane.ck0)=$&half rise=1 td=6.5n
let first = t_ck0 + 250p
let flip_0 = first - period*floor((first - 0.3n)/period)
let switch_at = flip_0 + 12*period - 250p
alterparam flip0 = $&flip_0
alterparam switch = $&switch_at
let stop_at = switch_at + 8*period
set stop = "$&stop_at"
reset
optran 0 0 0 1n 300n 0

save v(xlane.ck0) v(xlane.ck180) v(xlane.d0) v(xlane.d1)
+ v(xlane.xeq.s0_p) v(xlane.xeq.s0_n) v(xlane.xeq.s1_p) v(xlane.xeq.s1_n) v(ofs0_mag) v(ofs1_mag)
tran 5p $stop 0 20p
let ck0 = v(xlane.ck0)
let ck180 = v(xlane.ck180)
let d0 = v(xlane.d0)
let d1 = v(xlane.d1)
let s0 = v(xlane.xeq.s0_p) - v(xlane.xeq.s0_n)
let s1 = v(xlane.xeq.s1_p) - v(xlane.xeq.s1_n)
let flip_phase0 = v(ofs0_mag)
wrdata tap1_loop.txt ck0 ck180 d0 d1 s0 s1 flip_phase0
echo "tap1_code = 4"
echo "ofs_code = 31"
echo "phase_step = 64"
.endc
.end
