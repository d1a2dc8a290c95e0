slicer clock-to-q figures on sources with known edges
.param vdd=1.2 per=1.5625n first=0.6n
.param q_rise=200p q_fall=300p qb_rise=210p qb_fall=290p e_rise=120p
.param swing=0.01 load=10k

vdd vdd 0 {vdd}

* the slicers' supply draws vdd over load
vdds vdds 0 {vdd}
rload vdds 0 {load}

* clk at the pins, 40 ps from 0 to 100%, rising edges 4 and 5 at first+4 per and first+5 per
vclk clk 0 pulse(0 {vdd} {first-20p} 40p 40p {per/2-40p} {per})

* q falls after edge 4 and rises after edge 5, qb the other way; the error slicer's outputs rise
* e_rise after both edges
vqd qd 0 pwl(0 {vdd} {first+4*per+q_fall-20p} {vdd} {first+4*per+q_fall+20p} 0
+ {first+5*per+q_rise-20p} 0 {first+5*per+q_rise+20p} {vdd})
vqbd qbd 0 pwl(0 0 {first+4*per+qb_rise-20p} 0 {first+4*per+qb_rise+20p} {vdd}
+ {first+5*per+qb_fall-20p} {vdd} {first+5*per+qb_fall+20p} 0)
vqe qe 0 pwl(0 0 {first+5*per+e_rise-20p} 0 {first+5*per+e_rise+20p} {vdd})
vqbe qbe 0 pwl(0 0 {first+4*per+e_rise-20p} 0 {first+4*per+e_rise+20p} {vdd})

* the data input alternates by swing each side of 0.85 V, changing between edges
vinp inpd 0 pulse({0.85-swing/2} {0.85+swing/2} {first+0.6*per} 20p 20p {per-20p} {2*per})
vinn innd 0 pulse({0.85+swing/2} {0.85-swing/2} {first+0.6*per} 20p 20p {per-20p} {2*per})

.control
set num_threads=1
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
