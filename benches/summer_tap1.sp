dfe_summer tap 1 step testbench
.include spice/wires/routes.spice

.param incm=0.85 period=1.5625n td=0.2n
.param tstep='td + 2.5*period + 150p'

* supply, and nbias as the bias cell gives it: 50 uA into one nbias unit, with its decoupling
vsup vdd 0 {vdd}
vsum vdd vdd_summer 0
ibias vdd nbias {50u*iref_scale}
xmbias nbias nbias 0 0 sg13_lv_nmos w=5u l=0.5u ng=1 m=1
xcbias nbias 0 cap_cmim w=36u l=36u m=1

* CTLE stand-in: 1 kohm source per side at the CTLE output common mode, no signal
vinp srcp 0 {incm}
vinn srcn 0 {incm}
rsrcp srcp inp 1k
rsrcn srcn inn 1k

* latch stand-ins: 50 ps CMOS edges, fbo_p rises at tstep and falls two periods later
vfbo fbo_drive 0 pwl(0 0 {tstep} 0 {tstep+50p} {vdd} {tstep+2*period} {vdd} {tstep+2*period+50p} 0)
vfbob fbo_drive_bar 0 pwl(0 {vdd} {tstep} {vdd} {tstep+50p} 0 {tstep+2*period} 0 {tstep+2*period+50p} {vdd})
rfbop fbo_drive fbo_p 200
rfbon fbo_drive_bar fbo_n 200
vfbs fbs_drive 0 0
vfbsb fbs_drive_bar 0 {vdd}
rfbsp fbs_drive fbs_p 200
rfbsn fbs_drive_bar fbs_n 200

* Tap 1's magnitude as a number turned into CMOS bits, every other code at zero. Each bit comes
* through 1 kohm, because with ideal sources on the code lines the extracted block stops on a time
* step too small.
vcode1 code1 0 0
vlow low 0 0
bctap1_0 tap1_0_drive 0 v = v(vdd)*(floor((v(code1)+0.5)/1) - 2*floor((v(code1)+0.5)/2))
bctap1_1 tap1_1_drive 0 v = v(vdd)*(floor((v(code1)+0.5)/2) - 2*floor((v(code1)+0.5)/4))
bctap1_2 tap1_2_drive 0 v = v(vdd)*(floor((v(code1)+0.5)/4) - 2*floor((v(code1)+0.5)/8))
bctap1_3 tap1_3_drive 0 v = v(vdd)*(floor((v(code1)+0.5)/8) - 2*floor((v(code1)+0.5)/16))
bctap1_4 tap1_4_drive 0 v = v(vdd)*(floor((v(code1)+0.5)/16) - 2*floor((v(code1)+0.5)/32))
rtap1_0 tap1_0_drive tap1_0 1k
rtap1_1 tap1_1_drive tap1_1 1k
rtap1_2 tap1_2_drive tap1_2 1k
rtap1_3 tap1_3_drive tap1_3 1k
rtap1_4 tap1_4_drive tap1_4 1k
rsquelch low squelch 1k
rtap1_5 low tap1_5 1k
rtap2_0 low tap2_0 1k
rtap2_1 low tap2_1 1k
rtap2_2 low tap2_2 1k
rtap2_3 low tap2_3 1k
rtap2_4 low tap2_4 1k
rtap2_5 low tap2_5 1k
rofs0 low ofs0 1k
rofs1 low ofs1 1k
rofs2 low ofs2 1k
rofs3 low ofs3 1k
rofs4 low ofs4 1k
rofs5 low ofs5 1k

xsummer inp inn squelch fbo_p fbo_n fbs_p fbs_n tap1_0 tap1_1 tap1_2 tap1_3 tap1_4 tap1_5
+ tap2_0 tap2_1 tap2_2 tap2_3 tap2_4 tap2_5 ofs0 ofs1 ofs2 ofs3 ofs4 ofs5 outp outn nbias
+ vdd_summer 0 dfe_summer
xroutes inp inn fbo_p fbo_n fbs_p fbs_n outp outn 0 summer_routes

* The data and error slicers' input pairs (16/0.13 um in four fingers, as xschem/slicer.sch has
* them), held on, as the outputs' load. That loads the summer more than two real slicers in reset
* do, their kickback included.
xloaddp 0 outp 0 0 sg13_lv_nmos w=16u l=0.13u ng=4 m=1
xloadep 0 outp 0 0 sg13_lv_nmos w=16u l=0.13u ng=4 m=1
xloaddn 0 outn 0 0 sg13_lv_nmos w=16u l=0.13u ng=4 m=1
xloaden 0 outn 0 0 sg13_lv_nmos w=16u l=0.13u ng=4 m=1

.control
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
.endc
.end
