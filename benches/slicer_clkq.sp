Hipvue slicer: clock to q into the lane's load

.param per=1.5625n tclk=0.4n rsource=1k csource=30f
* the summer's common-mode loop holds its outputs at 0.712 of vdd
.param cm={0.712*vdd}
.param swing_d=0.01 swing_e=0.2 thr=0.05 tap_full=160u

.include spice/wires/clk_buf_wires.spice
.include spice/wires/routes.spice

* Clock driver stand-in: clk_buf's devices, so that the clock edge at the slicers' pins is the
* lane's. Only the slicer is a cell here, because its configuration holds it alone.
.subckt clk_stand_in ck_p ck_n ck0 ck180 vdd vss
xn1p a1p ck_p vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xp1p a1p ck_p vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xn2p a2p a1p vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 m=1
xp2p a2p a1p vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 m=1
xn3p a3p a2p vss vss sg13_lv_nmos w=3u l=0.13u ng=1 m=1
xp3p a3p a2p vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 m=1
xn4p ck0 a3p vss vss sg13_lv_nmos w=8u l=0.13u ng=1 m=1
xp4p ck0 a3p vdd vdd sg13_lv_pmos w=16u l=0.13u ng=1 m=1
xn1n a1n ck_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xp1n a1n ck_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xn2n a2n a1n vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 m=1
xp2n a2n a1n vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 m=1
xn3n a3n a2n vss vss sg13_lv_nmos w=3u l=0.13u ng=1 m=1
xp3n a3n a2n vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 m=1
xn4n ck180 a3n vss vss sg13_lv_nmos w=8u l=0.13u ng=1 m=1
xp4n ck180 a3n vdd vdd sg13_lv_pmos w=16u l=0.13u ng=1 m=1
xnx2p a2n a2p vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1
xpx2p a2n a2p vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1
xnx2n a2p a2n vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1
xpx2n a2p a2n vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1
xnx3p a3n a3p vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xpx3p a3n a3p vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xnx3n a3p a3n vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xpx3n a3p a3n vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
.ends clk_stand_in

* One summer tap as a load: its two pairs and sign switches as in dfe_summer, with the sign at
* 1 and the DAC's full-scale current as an ideal sink. The outputs sit at the summer's common
* mode through its 1 kohm.
.subckt tap_stand_in fb_p fb_n outp outn vss
xap outp fb_p tail_plain vss sg13_lv_nmos w=4u l=0.13u ng=2 m=1
xan outn fb_n tail_plain vss sg13_lv_nmos w=4u l=0.13u ng=2 m=1
xbp outn fb_p tail_swap vss sg13_lv_nmos w=4u l=0.13u ng=2 m=1
xbn outp fb_n tail_swap vss sg13_lv_nmos w=4u l=0.13u ng=2 m=1
xsa tail_plain vss tail vss sg13_lv_nmos w=8u l=0.13u ng=2 m=1
xsb tail_swap sign tail vss sg13_lv_nmos w=8u l=0.13u ng=2 m=1
vsign sign vss {vdd}
idac tail vss {tap_full}
.ends tap_stand_in

* supplies, one for each block whose current is read
vdd vdd 0 {vdd}
vdds vdds 0 {vdd}
vdde vdde 0 {vdd}
vddk vddk 0 {vdd}
vddl vddl 0 {vdd}

* References at their common mode through 1 kohm, a stand-in for the DACs' outputs: dtrim at
* zero for the data slicer and thr for the error slicers
vref ref_cm 0 {cm}
vrefe_p refe_p 0 {cm+thr/2}
vrefe_n refe_n 0 {cm-thr/2}
rrefpd ref_cm refpd 1k
rrefnd ref_cm refnd 1k
rrefpe refe_p refpe 1k
rrefne refe_n refne 1k

* 640 MHz clocks through 50 ohm and the clock driver
vckp ckp_s 0 pulse(0 {vdd} {tclk-25p} 50p 50p {per/2-50p} {per})
vckn ckn_s 0 pulse({vdd} 0 {tclk-25p} 50p 50p {per/2-50p} {per})
rckp ckp_s ck_p 50
rckn ckn_s ck_n 50
xck ck_p ck_n clk ck180 vddk 0 clk_stand_in
xck_w clk ck180 0 clk_buf_wires

* summer outputs through their 1 kohm loads and about 30 fF of drains and wiring.
* Each input is a square wave that changes in every reset phase, so q and qb switch at
* every evaluation. The data sits on zero and the error slicers' 50 mV beyond thr.
vdp dp_wave 0 pulse({cm-swing_d/2} {cm+swing_d/2} {tclk+0.75*per} 50p 50p {per-50p} {2*per})
vdn dn_wave 0 pulse({cm+swing_d/2} {cm-swing_d/2} {tclk+0.75*per} 50p 50p {per-50p} {2*per})
vldp dp dp_wave 0
vldn dn_wave dn 0
rdp dp inpd {rsource}
rdn dn innd {rsource}
cdp inpd 0 {csource}
cdn innd 0 {csource}
vep ep_wave 0 pulse({cm-swing_e/2} {cm+swing_e/2} {tclk+0.75*per} 50p 50p {per-50p} {2*per})
ven en_wave 0 pulse({cm+swing_e/2} {cm-swing_e/2} {tclk+0.75*per} 50p 50p {per-50p} {2*per})
vlep ep ep_wave 0.025
vlen en_wave en 0.025
rep ep inpe {rsource}
ren en inne {rsource}
cep inpe 0 {csource}
cen inne 0 {csource}
vrp rp_base 0 {cm}
vrn rn_base 0 {cm}
vlrp rp rp_base 0
vlrn rn_base rn 0
rrp rp inpr {rsource}
rrn rn innr {rsource}
crp inpr 0 {csource}
crn innr 0 {csource}

* data slicer on the dtrim stand-in, and two error slicers sharing thr as the two phases do
xd inpd innd refpd refnd clk qd qbd vdds 0 slicer
xdr refpd refnd clk qd qbd 0 slicer_routes
xe inpe inne refpe refne clk qe qbe vdde 0 slicer
xer refpe refne clk qe qbe 0 slicer_routes
xr inpr innr refpe refne clk qr qbr vdde 0 slicer
xrr refpe refne clk qr qbr 0 slicer_routes

* The data slicer drives what d0 drives in the lane: the other summer's tap 1 pair and its own
* summer's tap 2 pair with their routes, and a demux input (its four input gates) on q.
vsum sum_cm 0 {cm}
rsum_p sum_cm sum_p 1k
rsum_n sum_cm sum_n 1k
xtap1 qd qbd sum_p sum_n 0 tap_stand_in
xtap2 qd qbd sum_p sum_n 0 tap_stand_in

* The summer's own wiring on fbo and fbs, as Magic extracts it from the drawn summer (13.1 and
* 16.1 fF on the p side, 12.0 and 15.3 fF on the n side), lumped to ground
cfb_p qd 0 29.2f
cfb_n qbd 0 27.3f
vcm_in sum_in 0 0.85
xload_r sum_in sum_in qd qbd qd qbd sum_p sum_n 0 summer_routes
xdm_p1 dm_a qd vddl vddl sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
xdm_n1 dm_a qd 0 0 sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1
xdm_p2 dm_b qd vddl vddl sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
xdm_n2 dm_b qd 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1

* ck180's two slicers, idle. The third slicer on clk is a little heavier than the divider and
* rst_sync that ck0 drives in the lane.
xck180_load1 sp_idle sn_idle sp_idle sn_idle ck180 idle1 idle1b vddl 0 slicer
xck180_load2 sp_idle sn_idle sp_idle sn_idle ck180 idle2 idle2b vddl 0 slicer
vsp_idle sp_idle 0 {cm}
vsn_idle sn_idle 0 {cm}

* a demux input on every error slicer output
cqe qe 0 5f
cqbe qbe 0 5f
cqr qr 0 5f
cqbr qbr 0 5f

.control
tran 5p 9.5n
let vh = v(vdd)[0]/2
meas tran t_q when v(qd)=$&vh rise=1 from=8.0n
meas tran t_qb when v(qbd)=$&vh rise=1 from=6.5n
meas tran t_ckq when v(clk)=$&vh rise=1 from=8.0n
meas tran t_ckqb when v(clk)=$&vh rise=1 from=6.5n
meas tran t_qe when v(qe)=$&vh rise=1 from=8.0n
meas tran t_qbe when v(qbe)=$&vh rise=1 from=6.5n
meas tran t_qd_fall when v(qd)=$&vh fall=1 from=6.5n
meas tran t_qbd_fall when v(qbd)=$&vh fall=1 from=8.0n
meas tran i_slicer avg i(vdds) from=1.9n to=8.15n

* data slicer: the worse rise, the worse fall, and the worse of the two
let dq = t_q-t_ckq
let dqb = t_qb-t_ckqb
let clkq_10mv_rise_ps = 1e12*(dq+dqb+abs(dq-dqb))/2
let dq = t_qbd_fall-t_ckq
let dqb = t_qd_fall-t_ckqb
let clkq_10mv_fall_ps = 1e12*(dq+dqb+abs(dq-dqb))/2
let both = clkq_10mv_rise_ps+clkq_10mv_fall_ps
let clkq_10mv_ps = (both+abs(clkq_10mv_rise_ps-clkq_10mv_fall_ps))/2
let dq = t_qe-t_ckq
let dqb = t_qbe-t_ckqb
let clkq_large_ps = 1e12*(dq+dqb+abs(dq-dqb))/2

* the clock at the slicers' pins, 20 to 80%
let v20 = 0.2*v(vdd)[0]
let v80 = 0.8*v(vdd)[0]
meas tran t_ck20 when v(clk)=$&v20 rise=1 from=4.9n
meas tran t_ck80 when v(clk)=$&v80 rise=1 from=4.9n
let clk_rise_ps = 1e12*(t_ck80-t_ck20)
let before_4 = t_ckqb-20p
let before_5 = t_ckq-20p
let vin = v(inpd)-v(innd)
meas tran in_4 find vin at=$&before_4
meas tran in_5 find vin at=$&before_5
let input_mv = 1000*abs(in_4-in_5)/2
let slicer_ua = -1e6*i_slicer
print clkq_10mv_ps clkq_10mv_rise_ps clkq_10mv_fall_ps input_mv clkq_large_ps clk_rise_ps slicer_ua
.endc
.end
