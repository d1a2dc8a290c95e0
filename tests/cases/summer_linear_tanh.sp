summer linear range and squelch measurement on a tanh stand-in
.param incm=0.85 scale_high=0.5 scale_low=0.5 squelch_gain=0.002

* compression on each side set by its own tanh scale; 10% below the gain at zero is at
* tanh(x) = sqrt(0.1), about 0.3162 of each side's swing scale
vdiff diff 0 0
vsquelch_select squelch_select 0 0
vsup vdd 0 1.2
vsum vdd vdd_load 0
rload vdd_load 0 1k
bcore core 0 v = v(diff) > 0 ? {scale_high}*tanh(v(diff)/{scale_high}) : {scale_low}*tanh(v(diff)/{scale_low})
bout vo_stand_in 0 v = v(core)*(1 - v(squelch_select)*(1 - {squelch_gain}))
boutp outp 0 v = {incm} - 0.05 + v(vo_stand_in)/2
boutn outn 0 v = {incm} - 0.05 - v(vo_stand_in)/2

.control
set num_threads=1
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
