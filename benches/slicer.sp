Hipvue slicer: clock to output, offset, threshold DAC and trim DAC

.param per=1.5625n tclk=0.4n rsource=1k csource=30f
* the summer's common-mode loop holds its outputs at 0.712 of vdd
.param cm={0.712*vdd}
.param thr_code=0 thr_sign=0 dtrim_code=0 dtrim_sign=0
.param swing_d=0.01 swing_e=0.2

.include spice/wires/thr_dac_wires.spice
.include spice/wires/dtrim_dac_wires.spice
.include spice/wires/clk_buf_wires.spice
.include spice/wires/routes.spice
.include spice/wires/demux2_wires.spice

* supplies, one for each block whose current is read
vdd vdd 0 {vdd}
vdds vdds 0 {vdd}
vdde vdde 0 {vdd}
vddt vddt 0 {vdd}
vddk vddk 0 {vdd}
vddl vddl 0 {vdd}

* codes, static CMOS levels
vt0 thr0 0 {vdd*(floor(thr_code)-2*floor(thr_code/2))}
vt1 thr1 0 {vdd*(floor(thr_code/2)-2*floor(thr_code/4))}
vt2 thr2 0 {vdd*(floor(thr_code/4)-2*floor(thr_code/8))}
vt3 thr3 0 {vdd*(floor(thr_code/8)-2*floor(thr_code/16))}
vt4 thr4 0 {vdd*(floor(thr_code/16)-2*floor(thr_code/32))}
vt5 thr5 0 {vdd*(floor(thr_code/32)-2*floor(thr_code/64))}
vt6 thr6 0 {vdd*floor(thr_code/64)}
vtn thr_neg 0 {vdd*thr_sign}
vd0 dtrim0 0 {vdd*(floor(dtrim_code)-2*floor(dtrim_code/2))}
vd1 dtrim1 0 {vdd*(floor(dtrim_code/2)-2*floor(dtrim_code/4))}
vd2 dtrim2 0 {vdd*(floor(dtrim_code/4)-2*floor(dtrim_code/8))}
vd3 dtrim3 0 {vdd*floor(dtrim_code/8)}
vd4 dtrim4 0 {vdd*dtrim_sign}

* DACs
xthr thr0 thr1 thr2 thr3 thr4 thr5 thr6 thr_neg refpe refne vdd 0 thr_dac
xthrw thr0 thr1 thr2 thr3 thr4 thr5 thr6 thr_neg refpe refne 0 thr_dac_wires
xdt dtrim0 dtrim1 dtrim2 dtrim3 dtrim4 refpd refnd vddt 0 dtrim_dac
xdtw dtrim0 dtrim1 dtrim2 dtrim3 dtrim4 refpd refnd 0 dtrim_dac_wires

* 640 MHz clocks through 50 ohm and the lane's clock buffer
vckp ckp_s 0 pulse(0 {vdd} {tclk-25p} 50p 50p {per/2-50p} {per})
vckn ckn_s 0 pulse({vdd} 0 {tclk-25p} 50p 50p {per/2-50p} {per})
rckp ckp_s ck_p 50
rckn ckn_s ck_n 50
xck ck_p ck_n clk ck180 vddk 0 clk_buf
xck_w clk ck180 0 clk_buf_wires

* summer outputs through their 1 kohm loads and about 30 fF of drains and wiring.
* Each input is a square wave that changes in every reset phase, so q and qb switch at
* every evaluation, plus a level that the offset search moves. With the lane's load a 10 mV
* input held for a second evaluation can flip back (see the slicer's design notes).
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
vlep ep ep_wave 0
vlen en_wave en 0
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

* data slicer on dtrim, and two error slicers sharing thr as the two phases do
xd inpd innd refpd refnd clk qd qbd vdds 0 slicer
xdr refpd refnd clk qd qbd 0 slicer_routes
xe inpe inne refpe refne clk qe qbe vdde 0 slicer
xer refpe refne clk qe qbe 0 slicer_routes
xr inpr innr refpe refne clk qr qbr vdde 0 slicer
xrr refpe refne clk qr qbr 0 slicer_routes

* The data slicer drives what d0 drives in the lane: the other summer's tap 1 pair, its own
* summer's tap 2 pair, their wires and a demux input on q. One summer with both taps at full
* scale and fbo and fbs both on the slicer carries the two pairs.
vtap_on tap_on 0 {vdd}
vcm_in sum_in 0 0.85
xload sum_in sum_in tap_on qd qbd qd qbd tap_on tap_on tap_on tap_on tap_on 0
+ tap_on tap_on tap_on tap_on tap_on 0 0 0 0 0 0 0 sum_p sum_n nbias vddl 0 dfe_summer
xload_r sum_in sum_in qd qbd qd qbd sum_p sum_n 0 summer_routes
iref vddl iref {50u*iref_scale}
xbias iref nbias pbias vddl 0 bias
vdemux_ck demux_ck 0 0
xdemux qd demux_ck dm0 dm1 vddl 0 demux2
xdemux_w dm0 dm1 0 demux2_wires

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
* DAC transfer at a few codes
op
let thr_zero_mv = 1e3*(v(refpe)-v(refne))
let dtrim_zero_mv = 1e3*(v(refpd)-v(refnd))
print thr_zero_mv dtrim_zero_mv
set thr_zero = $&thr_zero_mv
set dtrim_zero = $&dtrim_zero_mv

alterparam thr_code=1
alterparam dtrim_code=1
reset
op
let thr_1_mv = 1e3*(v(refpe)-v(refne))
let dtrim_1_mv = 1e3*(v(refpd)-v(refnd))
print thr_1_mv dtrim_1_mv

alterparam thr_code=64
alterparam dtrim_code=8
reset
op
let thr_64_mv = 1e3*(v(refpe)-v(refne))
let dtrim_8_mv = 1e3*(v(refpd)-v(refnd))
print thr_64_mv dtrim_8_mv

alterparam thr_code=127
alterparam dtrim_code=15
reset
op
let thr_fs_mv = 1e3*(v(refpe)-v(refne))
let dtrim_fs_mv = 1e3*(v(refpd)-v(refnd))
let thr_step_mv = (thr_fs_mv-$thr_zero)/127
let dtrim_step_mv = (dtrim_fs_mv-$dtrim_zero)/15
let thr_cm_mv = 500*(v(refpe)+v(refne))
let dtrim_cm_mv = 500*(v(refpd)+v(refnd))
let signal_cm_mv = 1000*v(rp_base)
let thr_dac_ua = -1e6*i(vdd)
let dtrim_dac_ua = -1e6*i(vddt)
print thr_fs_mv dtrim_fs_mv thr_step_mv dtrim_step_mv thr_cm_mv dtrim_cm_mv signal_cm_mv thr_dac_ua dtrim_dac_ua
set dtrim_fs = $&dtrim_fs_mv

alterparam thr_sign=1
alterparam dtrim_sign=1
reset
op
let thr_negfs_mv = 1e3*(v(refpe)-v(refne))
let dtrim_negfs_mv = 1e3*(v(refpd)-v(refnd))
print thr_negfs_mv dtrim_negfs_mv
alterparam thr_sign=0
alterparam dtrim_code=0
alterparam dtrim_sign=0

* thr at code 20
alterparam thr_code=20
reset
op
let thr_20_mv = 1e3*(v(refpe)-v(refne))
set thr_20 = $&thr_20_mv

* Decision points by bisection: each step is one evaluation from rest, and an
* input above the point moves the next guess down. Pass 0 finds the offsets with both
* references at zero (within 64 mV, to 0.25 mV), pass 1 the trip of xr at thr code 20
* (within 16 mV of the code's value plus xr's offset, to 0.06 mV). The guesses live in variables, because
* vectors do not outlast an analysis. The SR latch starts each step from its operating
* point, so the decision history (6 to 10 mV, see the slicer's design notes) adds a
* fixed part to each figure.
alterparam swing_d=0
alterparam swing_e=0
alterparam thr_code=0
reset
set guess_d = 0
set guess_e = 0
set guess_r = 0
foreach pass 0 1
  set step = 0.032
  if $pass = 1
    alterparam thr_code=20
    reset
    let start = $thr_20/1000 + $guess_r
    set start_r = $&start
    set guess_r = $start_r
    set step = 0.008
  end
  repeat 8
    let half_d = $guess_d/2
    let half_e = $guess_e/2
    let half_r = $guess_r/2
    alter vldp dc = $&half_d
    alter vldn dc = $&half_d
    alter vlep dc = $&half_e
    alter vlen dc = $&half_e
    alter vlrp dc = $&half_r
    alter vlrn dc = $&half_r
    tran 10p 1.2n
    let last = length(time) - 1
    let half = v(vdd)[0]/2
    let next_d = $guess_d - $step*(2*(v(qd)[last] gt half) - 1)
    let next_e = $guess_e - $step*(2*(v(qe)[last] gt half) - 1)
    let next_r = $guess_r - $step*(2*(v(qr)[last] gt half) - 1)
    let next_step = $step/2
    set guess_d = $&next_d
    set guess_e = $&next_e
    set guess_r = $&next_r
    set step = $&next_step
  end
  if $pass = 0
    let offset_data_mv = 1000*$guess_d
    let offset_error_mv = 1000*$guess_e
    let offset_ramp_mv = 1000*$guess_r
    let offset_diff_mv = offset_data_mv - offset_error_mv
    let dtrim_margin_mv = $dtrim_fs - abs(offset_diff_mv)
    print offset_data_mv offset_error_mv offset_ramp_mv offset_diff_mv dtrim_margin_mv
    set offset_r = $&offset_ramp_mv
    set offset_d = $guess_d
  end
  * a guess that only ever moved one way sits at the end of its range: no flip, no figure
  if $pass = 0
    let stuck = (abs($guess_d) gt 509*$step) + (abs($guess_e) gt 509*$step) + (abs($guess_r) gt 509*$step)
  else
    let stuck = abs($guess_r - $start_r) gt 509*$step
  end
  if stuck > 0
    echo "Error: a slicer did not flip within the search range"
  end
end
let thr_trip_mv = 1000*$guess_r
let thr_gain = (thr_trip_mv - $offset_r)/$thr_20
print thr_trip_mv thr_gain

* timing with thr at 50 mV and the data centred on the data slicer's own decision point,
* as dtrim leaves it, so that 10 mV is 10 mV beyond the offset in every mismatch sample
alterparam swing_d=0.01
alterparam swing_e=0.2
reset
let half_d = $offset_d/2
alter vldp dc = $&half_d
alter vldn dc = $&half_d
alter vlep dc = 0.025
alter vlen dc = 0.025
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
