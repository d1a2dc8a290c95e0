Hipvue deskew: edges lost or split while the code steps up and down the whole range

.include spice/wires/clk_buf_wires.spice
.include spice/wires/deskew_wires.spice

* One step every 0.53 periods, so the code changes walk through every phase of the clock, and
* far faster than the logic's one step a word. The code counts up from 0 to 127 on the up
* sources and back down on the down sources, which start at 127 (every bit high); the switch
* between them falls halfway through a step where both read 127, and the code rests at 0
* once the down count has reached it.
.param per=1.5625n tstart=8n tstep={0.53*per} thalf={tstart+127.5*tstep} tend={tstart+255.5*tstep}

vdd vdd 0 {vdd}

* 640 MHz complementary clocks, 50 ohm sources, 50 ps edges as in the lane deck
vck_p ckp_src 0 pulse(0 {vdd} 0.5n 50p 50p {per/2-50p} {per})
vck_n ckn_src 0 pulse({vdd} 0 0.5n 50p 50p {per/2-50p} {per})
rck_p ckp_src ck640_p 50
rck_n ckn_src ck640_n 50

* up count: bit i high for 2^i steps in every 2^(i+1)
vu0 up0 0 pulse(0 {vdd} {tstart+1*tstep} 20p 20p {1*tstep-20p} {2*tstep})
vu1 up1 0 pulse(0 {vdd} {tstart+2*tstep} 20p 20p {2*tstep-20p} {4*tstep})
vu2 up2 0 pulse(0 {vdd} {tstart+4*tstep} 20p 20p {4*tstep-20p} {8*tstep})
vu3 up3 0 pulse(0 {vdd} {tstart+8*tstep} 20p 20p {8*tstep-20p} {16*tstep})
vu4 up4 0 pulse(0 {vdd} {tstart+16*tstep} 20p 20p {16*tstep-20p} {32*tstep})
vu5 up5 0 pulse(0 {vdd} {tstart+32*tstep} 20p 20p {32*tstep-20p} {64*tstep})
vu6 up6 0 pulse(0 {vdd} {tstart+64*tstep} 20p 20p {64*tstep-20p} {128*tstep})

* down count from 127, starting 128 steps in
vd0 dn0 0 pulse({vdd} 0 {tstart+129*tstep} 20p 20p {1*tstep-20p} {2*tstep})
vd1 dn1 0 pulse({vdd} 0 {tstart+130*tstep} 20p 20p {2*tstep-20p} {4*tstep})
vd2 dn2 0 pulse({vdd} 0 {tstart+132*tstep} 20p 20p {4*tstep-20p} {8*tstep})
vd3 dn3 0 pulse({vdd} 0 {tstart+136*tstep} 20p 20p {8*tstep-20p} {16*tstep})
vd4 dn4 0 pulse({vdd} 0 {tstart+144*tstep} 20p 20p {16*tstep-20p} {32*tstep})
vd5 dn5 0 pulse({vdd} 0 {tstart+160*tstep} 20p 20p {32*tstep-20p} {64*tstep})
vd6 dn6 0 pulse({vdd} 0 {tstart+192*tstep} 20p 20p {64*tstep-20p} {128*tstep})

* code drivers through 1 kohm, as a logic output and its wire
bph0 code0 0 v = time < thalf ? v(up0) : (time < tend ? v(dn0) : 0)
bph1 code1 0 v = time < thalf ? v(up1) : (time < tend ? v(dn1) : 0)
bph2 code2 0 v = time < thalf ? v(up2) : (time < tend ? v(dn2) : 0)
bph3 code3 0 v = time < thalf ? v(up3) : (time < tend ? v(dn3) : 0)
bph4 code4 0 v = time < thalf ? v(up4) : (time < tend ? v(dn4) : 0)
bph5 code5 0 v = time < thalf ? v(up5) : (time < tend ? v(dn5) : 0)
bph6 code6 0 v = time < thalf ? v(up6) : (time < tend ? v(dn6) : 0)
rph0 code0 phase0 1k
rph1 code1 phase1 1k
rph2 code2 phase2 1k
rph3 code3 phase3 1k
rph4 code4 phase4 1k
rph5 code5 phase5 1k
rph6 code6 phase6 1k

* line and clock buffer as in rx_lane
xdsk ck640_p ck640_n phase0 phase1 phase2 phase3 phase4 phase5 phase6 dck_p dck_n vdd 0 deskew
xdsk_w dck_p dck_n 0 deskew_wires
xck dck_p dck_n ck0 ck180 vdd 0 clk_buf
xck_w ck0 ck180 0 clk_buf_wires

* two slicers' clock pins (about 45 fF each), a divider and on ck0 rst_sync
cpin0 ck0 0 100f
cpin180 ck180 0 100f

.options reltol=3e-3

.control
set wr_singlescale
set wr_vecnames
let tstop = 8n + 256*0.53*1.5625n + 8n
tran 10p $&tstop 0 20p
wrdata deskew_glitch.txt v(ckp_src) v(dck_p) v(dck_n) v(ck0) v(ck180) v(phase0) v(phase1) v(phase2) v(phase3) v(phase4) v(phase5) v(phase6)
meas tran clock_hi max v(ck640_p) from=2n to=10n
meas tran clock_lo min v(ck640_p) from=2n to=10n
let clock_swing_v = clock_hi - clock_lo
let steps_applied = 256
echo "clock_swing_v = $&clock_swing_v"
echo "steps_applied = $&steps_applied"
.endc
.end
