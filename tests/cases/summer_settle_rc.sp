summer settling measurement on an RC stand-in
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ

.param vdd=1.2 period=1.5625n td=0.2n
.param tstep='td + 2.5*period + 150p'

* the summer bench's tap 1 drive, 5 ps edges
vsup vdd 0 {vdd}
vfbo fbo_drive 0 pwl(0 0 {tstep} 0 {tstep+5p} {vdd} {tstep+2*period} {vdd} {tstep+2*period+5p} 0)
rfbo fbo_drive fbo_p 1

* outp falls as fbo_p rises, through one kit RC a side
vstep step 0 pwl(0 0 {tstep} 0 {tstep+5p} 1 {tstep+2*period} 1 {tstep+2*period+5p} 0)
bp drive_p 0 v = 0.85 - 0.1*(v(step) - 0.5)
bn drive_n 0 v = 0.85 + 0.1*(v(step) - 0.5)
xrp drive_p outp 0 rppd w=1e-6 l=3.6e-6 m=1 b=0
xrn drive_n outn 0 rppd w=1e-6 l=3.6e-6 m=1 b=0
xcp outp 0 cap_cmim w=10.5e-6 l=10.5e-6 m=1
xcn outn 0 cap_cmim w=10.5e-6 l=10.5e-6 m=1

* a copy on an ac source, for the time constant
vac test_in 0 0 ac 1
xrt test_in test_out 0 rppd w=1e-6 l=3.6e-6 m=1 b=0
xct test_out 0 cap_cmim w=10.5e-6 l=10.5e-6 m=1

* the bench's code source, which the block alters
vcode1 code1 0 0

.control
set num_threads=1
* time constant of the stand-in, from its own ac response
ac lin 1 100meg 100meg
let pole = abs(imag(v(test_out))/real(v(test_out)))/(2*pi*100e6)
let tau_ps = 1e12*pole
echo "tau_ps = $&tau_ps"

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
