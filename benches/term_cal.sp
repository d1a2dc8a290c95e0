Hipvue term_cal: replica trip point against rref, tracking of the front end, drop and off current

.param code=16
.param rref_nominal={1000*(1+rref_tol)}
.param rref_value={rref_nominal}
.param rsource=1k tedge=100p
* the search runs one short decision from rest at a time; the sequence run sets these
* to the logic's timing with a trim step, a swap and cal_en around three decisions
.csparam code={code} rref_nominal={rref_nominal}
.param code_pre={code} tsw=150n swap0=0 swap1=0 tswap=300n en0=1 toff=450n tclk0=0.5n

.include spice/wires/bias_wires.spice
.include spice/wires/pad_esd_wires.spice

* supplies: vddt feeds term_cal alone, so its current is read there
vdd vdd 0 {vdd}
vddt vddt 0 {vdd}

* bias from the bench's reference current
iref vdd iref {50u*iref_scale}
xbias iref nbias pbias vdd 0 bias
xbiasw nbias pbias 0 bias_wires

* logic outputs: CMOS levels through the flops' source resistance, 100 ps edges
vt0 trims0 0 pwl(0 {vdd*(floor(code_pre)-2*floor(code_pre/2))} {tsw} {vdd*(floor(code_pre)-2*floor(code_pre/2))}
+ {tsw+tedge} {vdd*(floor(code)-2*floor(code/2))})
vt1 trims1 0 pwl(0 {vdd*(floor(code_pre/2)-2*floor(code_pre/4))} {tsw} {vdd*(floor(code_pre/2)-2*floor(code_pre/4))}
+ {tsw+tedge} {vdd*(floor(code/2)-2*floor(code/4))})
vt2 trims2 0 pwl(0 {vdd*(floor(code_pre/4)-2*floor(code_pre/8))} {tsw} {vdd*(floor(code_pre/4)-2*floor(code_pre/8))}
+ {tsw+tedge} {vdd*(floor(code/4)-2*floor(code/8))})
vt3 trims3 0 pwl(0 {vdd*(floor(code_pre/8)-2*floor(code_pre/16))} {tsw} {vdd*(floor(code_pre/8)-2*floor(code_pre/16))}
+ {tsw+tedge} {vdd*(floor(code/8)-2*floor(code/16))})
vt4 trims4 0 pwl(0 {vdd*floor(code_pre/16)} {tsw} {vdd*floor(code_pre/16)} {tsw+tedge} {vdd*floor(code/16)})
rt0 trims0 trim0 {rsource}
rt1 trims1 trim1 {rsource}
rt2 trims2 trim2 {rsource}
rt3 trims3 trim3 {rsource}
rt4 trims4 trim4 {rsource}
vclk clks 0 pulse(0 {vdd} {tclk0} {tedge} {tedge} 50n 150n)
rclk clks cal_clk {rsource}
vswap swaps 0 pwl(0 {vdd*swap0} {tswap} {vdd*swap0} {tswap+tedge} {vdd*swap1})
rswap swaps cal_swap {rsource}
ven ens 0 pwl(0 {vdd*en0} 1n {vdd} {toff} {vdd} {toff+tedge} 0)
ren ens cal_en {rsource}

* the cell, with estimated wires on its trim and clock lines and the logic's input on cal_out
xtc trim0 trim1 trim2 trim3 trim4 rref cal_clk cal_swap cal_en cal_out nbias vddt 0 term_cal
ctw0 trim0 0 20f
ctw1 trim1 0 20f
ctw2 trim2 0 20f
ctw3 trim3 0 20f
ctw4 trim4 0 20f
cclkw cal_clk 0 10f
cout cal_out 0 10f

* rref pin: pad and ESD on the chip, then the board's resistor and trace
xpad rref vdd 0 pad_esd
xpadw rref 0 pad_esd_wires
vrref rref rref_board 0
rref rref_board 0 {rref_value}
cboard rref_board 0 2p

* front end at 0.6 V common mode with 10 mV across its pads, for the termination at the same code
vinp inp 0 0.605
vinn inn 0 0.595
xfe inp inn trim0 trim1 trim2 trim3 trim4 outp outn nbias pbias vdd 0 frontend
coutp outp 0 50f
coutn outn 0 50f

.control
* operating point at the code with rref at its nominal value
op
let code_applied = code
let rref_ohm = rref_nominal
let rdiff_ohm = 0.01/(-i(vinp))
let replica_ohm = (v(xtc.rtop)-v(rref))/i(vrref)
let drop_mv = 1000*(v(xtc.rtop)-v(rref))
let centre_v = (v(xtc.rtop)+v(rref))/2
let cal_current_ua = -1e6*i(vddt)
print code_applied rref_ohm rdiff_ohm replica_ohm drop_mv centre_v cal_current_ua
set replica = $&replica_ohm
set code_value = $&code_applied
set rdiff = $&rdiff_ohm

* Trip point by bisection over the board resistor, one decision from rest a step, 12 steps
* from the replica's value within 16% to 0.005%. cal_out 1 means the replica reads above
* rref, and the swap inverts it, as in the logic.
foreach pass 0 1
  alterparam swap0=$pass
  alterparam swap1=$pass
  reset
  let start = $replica
  set guess = $&start
  let step_first = 0.08*$replica
  set step = $&step_first
  repeat 12
    alter rref = $guess
    tran 20p 2n
    let last = length(time) - 1
    let high = v(cal_out)[last] gt v(vddt)[0]/2
    let above = high
    if $pass = 1
      let above = 1 - high
    end
    let next = $guess + $step*(2*above - 1)
    let half_step = $step/2
    set guess = $&next
    set step = $&half_step
  end
  * a guess that only ever moved one way never saw the comparator flip
  let stuck = abs($guess - $replica) gt 0.159*$replica
  if stuck > 0
    echo "Error: the comparator did not flip within 16% of the replica"
  end
  if $pass = 0
    set trip_direct = $guess
  else
    set trip_swapped = $guess
  end
end

* the replica's own resistance where rref equals the mean trip point
let trip_mean = ($trip_direct + $trip_swapped)/2
set trip = $&trip_mean
alter rref = $trip
op
let replica_trip_ohm = (v(xtc.rtop)-v(rref))/i(vrref)
let trip_direct_ohm = $trip_direct
let trip_swapped_ohm = $trip_swapped
let offset_direct_pct = 100*(trip_direct_ohm/replica_trip_ohm - 1)
let offset_swapped_pct = 100*(trip_swapped_ohm/replica_trip_ohm - 1)
let residual_signed_pct = (offset_direct_pct + offset_swapped_pct)/2
let residual_pct = abs(residual_signed_pct)
let tracking_pct = 100*(replica_trip_ohm/(10*$rdiff) - 1)
print trip_direct_ohm trip_swapped_ohm replica_trip_ohm offset_direct_pct offset_swapped_pct
print residual_signed_pct residual_pct tracking_pct

* tracking at the ends and quarters of the trim range, rref at its nominal value
set worst = $&tracking_pct
foreach trial 0 8 24 31
  alterparam code=$trial
  reset
  op
  let trial_pct = 100*((v(xtc.rtop)-v(rref))/i(vrref)/(10*0.01/(-i(vinp))) - 1)
  let wider = abs(trial_pct) gt abs($worst)
  if wider > 0
    set worst = $&trial_pct
  end
end
let tracking_codes_pct = $worst
print tracking_codes_pct
alterparam code=$code_value

* Sequence at the logic's timing: cal_en rises at 0, decisions at 50, 200 and 350 ns, read
* 99 ns after each rising edge. Trim steps from 0 to the code at 150 ns and the swap is set
* at 300 ns, with rref 0.25% above the higher trip point, so the answers are 1, 0, 1.
let rref_sequence = 1.0025*($trip_direct + $trip_swapped + abs($trip_direct - $trip_swapped))/2
alterparam code_pre=0
alterparam swap0=0
alterparam swap1=1
alterparam en0=0
alterparam tclk0=50n
alterparam rref_value=$&rref_sequence
reset
tran 0.5n 650n
let vh = v(vddt)[0]/2
meas tran first find v(cal_out) at=149n
meas tran second find v(cal_out) at=299n
meas tran third find v(cal_out) at=449n
meas tran t_clk2 when v(cal_clk)=$&vh rise=2
meas tran t_clk3 when v(cal_clk)=$&vh rise=3
meas tran t_fall when v(cal_out)=$&vh fall=1 from=200n
meas tran t_rise when v(cal_out)=$&vh rise=1 from=350n
meas tran i_cal avg i(vddt) from=0 to=450n
meas tran i_off avg i(vddt) from=600n to=650n
let sequence_errors = (first lt vh) + (second gt vh) + (third lt vh)
let d2 = t_fall - t_clk2
let d3 = t_rise - t_clk3
let decision_ns = 1e9*(d2 + d3 + abs(d2 - d3))/2
let cal_current_avg_ua = -1e6*i_cal
let off_current_ua = abs(1e6*i_off)
print sequence_errors decision_ns cal_current_avg_ua off_current_ua
rusage totcputime
.endc
.end
