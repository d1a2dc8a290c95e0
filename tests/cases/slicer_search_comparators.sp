slicer decision-point search on comparators with known decision points
.param thr_code=0 swing_d=0 swing_e=0 vdd=1.2
.param point_d=0.0123 point_e=-0.0071 point_r=0.005 thr_lsb=0.0025

vdd vdd 0 {vdd}

* levels as the slicer bench moves them, around one common mode
vbase base 0 0.85
vldp dp base 0
vldn base dn 0
vlep ep base 0
vlen base en 0
vlrp rp base 0
vlrn base rn 0

* decisions; xr's point moves with the threshold code, as an error slicer's does
bqd qd 0 v = {vdd}*u(v(dp)-v(dn)-{point_d})
bqe qe 0 v = {vdd}*u(v(ep)-v(en)-{point_e})
bqr qr 0 v = {vdd}*u(v(rp)-v(rn)-{point_r}-{thr_code*thr_lsb})

.control
set num_threads=1
set thr_20 = 50
set dtrim_fs = 64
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
.endc
.end
