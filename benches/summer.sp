dfe_summer testbench
.include spice/wires/routes.spice

.param incm=0.85 period=1.5625n td=0.2n
.param tstep='td + 2.5*period + 150p'

* supply and bias
vsup vdd 0 {vdd}
vsum vdd vdd_summer 0
ibias vdd iref {50u*iref_scale}
xbias iref nbias pbias vdd 0 bias

* CTLE stand-in: 1 kohm source per side at the CTLE output common mode
vdiff diff 0 0 ac 1
einp srcp 0 vol='incm + v(diff)/2'
einn srcn 0 vol='incm - v(diff)/2'
rsrcp srcp inp 1k
rsrcn srcn inn 1k

* latch stand-ins: 50 ps CMOS edges, fbo_p rises at tstep and falls two periods later
vfbo fbo_drive 0 pwl(0 0 {tstep} 0 {tstep+50p} {vdd} {tstep+2*period} {vdd} {tstep+2*period+50p} 0)
vfbob fbo_drive_bar 0 pwl(0 {vdd} {tstep} {vdd} {tstep+50p} 0 {tstep+2*period} 0 {tstep+2*period+50p} {vdd})
rfbop fbo_drive fbo_p 200
rfbon fbo_drive_bar fbo_n 200
bfbs fbs_drive 0 v = v(vdd)*v(fbs_select)
bfbsb fbs_drive_bar 0 v = v(vdd)*(1 - v(fbs_select))
rfbsp fbs_drive fbs_p 200
rfbsn fbs_drive_bar fbs_n 200

* codes as numbers, turned into CMOS bits
vfbs_select fbs_select 0 0
vsquelch_select squelch_select 0 0
vcode1 code1 0 0
vsign1 sign1 0 0
vcode2 code2 0 0
vsign2 sign2 0 0
vcodeo codeo 0 0
vsigno signo 0 0
bsq squelch 0 v = v(vdd)*v(squelch_select)
bctap1_0 tap1_0 0 v = v(vdd)*(floor((v(code1)+0.5)/1) - 2*floor((v(code1)+0.5)/2))
bctap1_1 tap1_1 0 v = v(vdd)*(floor((v(code1)+0.5)/2) - 2*floor((v(code1)+0.5)/4))
bctap1_2 tap1_2 0 v = v(vdd)*(floor((v(code1)+0.5)/4) - 2*floor((v(code1)+0.5)/8))
bctap1_3 tap1_3 0 v = v(vdd)*(floor((v(code1)+0.5)/8) - 2*floor((v(code1)+0.5)/16))
bctap1_4 tap1_4 0 v = v(vdd)*(floor((v(code1)+0.5)/16) - 2*floor((v(code1)+0.5)/32))
bctap1_5 tap1_5 0 v = v(vdd)*v(sign1)
bctap2_0 tap2_0 0 v = v(vdd)*(floor((v(code2)+0.5)/1) - 2*floor((v(code2)+0.5)/2))
bctap2_1 tap2_1 0 v = v(vdd)*(floor((v(code2)+0.5)/2) - 2*floor((v(code2)+0.5)/4))
bctap2_2 tap2_2 0 v = v(vdd)*(floor((v(code2)+0.5)/4) - 2*floor((v(code2)+0.5)/8))
bctap2_3 tap2_3 0 v = v(vdd)*(floor((v(code2)+0.5)/8) - 2*floor((v(code2)+0.5)/16))
bctap2_4 tap2_4 0 v = v(vdd)*(floor((v(code2)+0.5)/16) - 2*floor((v(code2)+0.5)/32))
bctap2_5 tap2_5 0 v = v(vdd)*v(sign2)
bcofs0 ofs0 0 v = v(vdd)*(floor((v(codeo)+0.5)/1) - 2*floor((v(codeo)+0.5)/2))
bcofs1 ofs1 0 v = v(vdd)*(floor((v(codeo)+0.5)/2) - 2*floor((v(codeo)+0.5)/4))
bcofs2 ofs2 0 v = v(vdd)*(floor((v(codeo)+0.5)/4) - 2*floor((v(codeo)+0.5)/8))
bcofs3 ofs3 0 v = v(vdd)*(floor((v(codeo)+0.5)/8) - 2*floor((v(codeo)+0.5)/16))
bcofs4 ofs4 0 v = v(vdd)*(floor((v(codeo)+0.5)/16) - 2*floor((v(codeo)+0.5)/32))
bcofs5 ofs5 0 v = v(vdd)*v(signo)

xsummer inp inn squelch fbo_p fbo_n fbs_p fbs_n tap1_0 tap1_1 tap1_2 tap1_3 tap1_4 tap1_5
+ tap2_0 tap2_1 tap2_2 tap2_3 tap2_4 tap2_5 ofs0 ofs1 ofs2 ofs3 ofs4 ofs5 outp outn nbias
+ vdd_summer 0 dfe_summer
xroutes inp inn fbo_p fbo_n fbs_p fbs_n outp outn 0 summer_routes

* data and error slicers on the outputs, clocked so that they reset while fbo moves
vck ck_drive 0 pulse(0 {vdd} {td} 40p 40p {0.5*period-40p} {period})
rck ck_drive ck 100
vrefd refd 0 {incm}
vthp thrp 0 {incm+0.05}
vthn thrn 0 {incm-0.05}
rrefdp refd refdp 2k
rrefdn refd refdn 2k
rthp thrp refp 2k
rthn thrn refn 2k
xdata outp outn refdp refdn ck qd qdb vdd 0 slicer
xerror outp outn refp refn ck qe qeb vdd 0 slicer

.control
* operating point at zero codes
op
let cm = (v(outp)+v(outn))/2
let idd = i(vsum)*1000
echo "output_cm_v = $&cm"
echo "supply_ma = $&idd"

* tap 1 with fbo_p low: sign 0 pushes outp - outn up
dc vcode1 0 31 1
let vo = v(outp)-v(outn)
let cm = (v(outp)+v(outn))/2
let step = (vo[31]-vo[0])*1000/31
let step1 = (vo[1]-vo[0])*1000
let full = (vo[31]-vo[0])*1000
let cm_shift = (cm[31]-cm[0])*1000
echo "tap1_step_mv = $&step"
echo "tap1_step_code1_mv = $&step1"
echo "tap1_fs_mv = $&full"
echo "tap1_cm_shift_mv = $&cm_shift"
alter vsign1 dc = 1
dc vcode1 0 31 31
let vo = v(outp)-v(outn)
let full = (vo[0]-vo[1])*1000
echo "tap1_fs_sign1_mv = $&full"
alter vsign1 dc = 0

* tap 2 with fbs_p high: sign 0 pulls outp - outn down
alter vfbs_select dc = 1
dc vcode2 0 31 1
let vo = v(outp)-v(outn)
let step = (vo[0]-vo[31])*1000/31
let full = (vo[0]-vo[31])*1000
echo "tap2_step_mv = $&step"
echo "tap2_fs_mv = $&full"
alter vfbs_select dc = 0

* offset: sign 0 pushes outp - outn up
dc vcodeo 0 31 1
let vo = v(outp)-v(outn)
let step = (vo[31]-vo[0])*1000/31
let full = (vo[31]-vo[0])*1000
echo "ofs_step_mv = $&step"
echo "ofs_fs_mv = $&full"
alter vsigno dc = 1
dc vcodeo 0 31 31
let vo = v(outp)-v(outn)
let full = (vo[0]-vo[1])*1000
echo "ofs_fs_sign1_mv = $&full"
alter vsigno dc = 0

* gain at 640 MHz
ac lin 1 640meg 640meg
let gain = mag(v(outp)-v(outn))
echo "gain_640m = $&gain"

* tap 1 settling: 90% of the way to where the output sits at the end of each two-period hold
alter vcode1 dc = 31
tran 2p 10.5n
let vo = v(outp)-v(outn)
let half = v(vdd)[0]/2
* tstep is 4.25625 ns and a period 1.5625 ns; each instant is 10 ps before an edge of fbo_p,
* so all three fall at the same phase of the slicer clock
let t_before = 4.24625e-9
let t_settled_fall = 7.37125e-9
let t_settled_rise = 10.49625e-9
meas tran edge_fall when v(fbo_p)=$&half rise=1
meas tran edge_rise when v(fbo_p)=$&half fall=1
meas tran before_fall find vo at=$&t_before
meas tran after_fall find vo at=$&t_settled_fall
meas tran after_rise find vo at=$&t_settled_rise
let target_fall = before_fall + 0.9*(after_fall - before_fall)
let target_rise = after_fall + 0.9*(after_rise - after_fall)
* the crossing is looked for up to just before the next slicer clock edge (4.8875 and 8.0125 ns),
* because the slicers' own kickback at that edge is the sampling event, not settling
let sample_fall = 4.85e-9
let sample_rise = 7.975e-9
meas tran cross_fall when vo=$&target_fall fall=last from=$&edge_fall to=$&sample_fall
meas tran cross_rise when vo=$&target_rise rise=last from=$&edge_rise to=$&sample_rise
let settle_fall = (cross_fall - edge_fall)*1e12
let settle_rise = (cross_rise - edge_rise)*1e12
let settle = settle_fall
if settle_rise > settle_fall
  let settle = settle_rise
end
let step_mv = (before_fall - after_fall)*1000
echo "tap1_settle_step_mv = $&step_mv"
echo "tap1_settle_fall_ps = $&settle_fall"
echo "tap1_settle_rise_ps = $&settle_rise"
echo "tap1_settle_ps = $&settle"
alter vcode1 dc = 0

* linear range and squelch at both ends of the input common mode
foreach tag 80 95
  alterparam incm = 0.$tag
  reset
  op
  let cm_out = (v(outp)+v(outn))/2
  let idd = i(vsum)*1000
  echo "output_cm_cm$tag = $&cm_out"
  echo "supply_ma_cm$tag = $&idd"
  set cm_reference = $&cm_out

  * incremental gain against the gain at zero
  dc vdiff -0.9 0.9 0.005
  let vo = v(outp)-v(outn)
  let gain = deriv(vo)
  let gain_zero = gain[180]
  let limit = 0.9*gain_zero
  meas dc out_high find vo when gain=$&limit fall=1 from=0
  meas dc out_low find vo when gain=$&limit rise=last to=0
  let high = (out_high - vo[180])*1000
  let low = (vo[180] - out_low)*1000
  let linear = high
  if low < high
    let linear = low
  end
  echo "gain_cm$tag = $&gain_zero"
  echo "linear_mv_cm$tag = $&linear"

  * squelch: the main pair must be off
  alter vsquelch_select dc = 1
  dc vdiff -0.2 0.2 0.4
  let vo = v(outp)-v(outn)
  let leak = 100*abs(vo[1]-vo[0])/0.4
  let cm_squelch = 1000*(mean(v(outp)+v(outn))/2 - $cm_reference)
  echo "squelch_leak_pct_cm$tag = $&leak"
  echo "squelch_cm_shift_mv_cm$tag = $&cm_squelch"
  alter vsquelch_select dc = 0
end
.endc
.end
