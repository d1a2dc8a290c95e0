Hipvue slicer: clock to output, threshold DAC and trim DAC

.param per=1.5625n tclk=0.4n rsource=1k csource=30f
.param thr_code=0 thr_sign=0 dtrim_code=0 dtrim_sign=0

.include spice/wires/slicer_wires.spice
.include spice/wires/thr_dac_wires.spice
.include spice/wires/dtrim_dac_wires.spice

* supplies, one for each block whose current is read
vdd vdd 0 {vdd}
vdds vdds 0 {vdd}
vdde vdde 0 {vdd}
vddt vddt 0 {vdd}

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

* 640 MHz clock, 40 ps edges, through the buffer's output resistance
vck ck 0 pulse(0 {vdd} {tclk-20p} 40p 40p {per/2-40p} {per})
rck ck clk 100

* summer outputs through their 1 kohm loads and about 30 fF of drains and wiring.
* Data changes in the reset phase and repeats once, so q and qb each switch and
* each also holds through one evaluation.
* The error slicer sits at thr 50 mV and sees 200 mV either side of it.
vdp dp 0 pulse(0.845 0.855 {tclk+0.75*per} 50p 50p {2*per-50p} {4*per})
vdn dn 0 pulse(0.855 0.845 {tclk+0.75*per} 50p 50p {2*per-50p} {4*per})
rdp dp inpd {rsource}
rdn dn innd {rsource}
cdp inpd 0 {csource}
cdn innd 0 {csource}
vep ep 0 pulse(0.775 0.975 {tclk+0.75*per} 50p 50p {2*per-50p} {4*per})
ven en 0 pulse(0.925 0.725 {tclk+0.75*per} 50p 50p {2*per-50p} {4*per})
rep ep inpe {rsource}
ren en inne {rsource}
cep inpe 0 {csource}
cen inne 0 {csource}

* slow ramp from 30 to 70 mV, 1 mV a clock
vrp rp 0 pwl(0 0.865 {tclk+40*per} 0.885)
vrn rn 0 pwl(0 0.835 {tclk+40*per} 0.815)
rrp rp inpr {rsource}
rrn rn innr {rsource}
crp inpr 0 {csource}
crn innr 0 {csource}

* data slicer on dtrim, and two error slicers sharing thr as the two phases do
xd inpd innd refpd refnd clk qd qbd vdds 0 slicer
xdw inpd innd refpd refnd clk qd qbd 0 slicer_wires
xe inpe inne refpe refne clk qe qbe vdde 0 slicer
xew inpe inne refpe refne clk qe qbe 0 slicer_wires
xr inpr innr refpe refne clk qr qbr vdde 0 slicer
xrw inpr innr refpe refne clk qr qbr 0 slicer_wires

* tap pair buffers and a demux input on every output
cqd qd 0 5f
cqbd qbd 0 5f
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
let thr_dac_ua = -1e6*i(vdd)
let dtrim_dac_ua = -1e6*i(vddt)
print thr_fs_mv dtrim_fs_mv thr_step_mv dtrim_step_mv thr_cm_mv dtrim_cm_mv thr_dac_ua dtrim_dac_ua

alterparam thr_sign=1
alterparam dtrim_sign=1
reset
op
let thr_negfs_mv = 1e3*(v(refpe)-v(refne))
let dtrim_negfs_mv = 1e3*(v(refpd)-v(refnd))
print thr_negfs_mv dtrim_negfs_mv

* timing with thr at 50 mV and dtrim at zero
alterparam thr_code=20
alterparam thr_sign=0
alterparam dtrim_code=0
alterparam dtrim_sign=0
reset
op
let thr_20_mv = 1e3*(v(refpe)-v(refne))
set thr_20 = $&thr_20_mv
tran 1p 64n
let vh = v(vdd)[0]/2
meas tran t_q when v(qd)=$&vh rise=1 from=8.0n
meas tran t_qb when v(qbd)=$&vh rise=1 from=4.9n
meas tran t_ckq when v(clk)=$&vh rise=1 from=8.0n
meas tran t_ckqb when v(clk)=$&vh rise=1 from=4.9n
meas tran t_qe when v(qe)=$&vh rise=1 from=8.0n
meas tran t_qbe when v(qbe)=$&vh rise=1 from=4.9n
meas tran t_qd_fall when v(qd)=$&vh fall=1 from=4.9n
meas tran t_qbd_fall when v(qbd)=$&vh fall=1 from=8.0n
meas tran i_slicer avg i(vdds) from=1.9n to=8.15n
meas tran t_trip when v(qr)=$&vh rise=1 from=1.0n

* the worse of the two outputs' rising edges
let dq = t_q-t_ckq
let dqb = t_qb-t_ckqb
let clkq_10mv_ps = 1e12*(dq+dqb+abs(dq-dqb))/2
let dq = t_qbd_fall-t_ckq
let dqb = t_qd_fall-t_ckqb
let clkq_10mv_pair_ps = 1e12*(dq+dqb+abs(dq-dqb))/2
let dq = t_qe-t_ckq
let dqb = t_qbe-t_ckqb
let clkq_large_ps = 1e12*(dq+dqb+abs(dq-dqb))/2
let slicer_ua = -1e6*i_slicer

* ramp value at the clock edge that flipped qr; clock timing as in the netlist
let per = 1.5625e-9
let tclk = 0.4e-9
let t_edge = tclk + per*floor((t_trip-tclk)/per)
let thr_trip_mv = 1e3*(0.03 + 0.04*t_edge/(tclk+40*per))
let thr_gain = thr_trip_mv/$thr_20
print clkq_10mv_ps clkq_10mv_pair_ps clkq_large_ps slicer_ua thr_trip_mv thr_gain
.endc
.end
