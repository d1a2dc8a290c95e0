Hipvue frontend_load: the front end's load on one pad at 1.28 GHz, at its calibrated trim code and one below

.include spice/wires/routes.spice

vddf vddf 0 {vdd}
vddp vddp 0 {vdd}

* stand-in for the bias cell, as in the frontend bench
iref vddp nbias {50u*iref_scale}
xmbn nbias nbias 0 0 sg13_lv_nmos w=5u l=0.5u ng=1 m=1
ipref pbias 0 {50u*iref_scale}
xmbp pbias pbias vddp vddp sg13_lv_pmos w=10u l=0.5u ng=1 m=1

* 50 ohm per side at the host common mode, differential ac
vsrcp srcp 0 dc {vcm} ac 0.5
vsrcn srcn 0 dc {vcm} ac 0.5 180
rsp srcp padp 50
rsn srcn padn 50

* Each pad node carries the route from the ESD pair, as in the lane. The front end hangs behind a
* 0 V source on each side, whose current gives its own share of the load.
xroutep padp 0 pad_route
xrouten padn 0 pad_route
vfep padp fe_inp 0
vfen padn fe_inn 0

* calibration target in ohms: the board's 1000 ohm reference with its error, over the replica's
* ratio of ten
vtarget target 0 {100*(1+rref_tol)}

* trim code, set in the control section
* One swept voltage carries the code and is split into the five trim levels here, so that a
* single dc sweep steps every code from one operating point.
vhi hi 0 {vdd}
vcode code 0 16
btrim0 trim0 0 v = v(hi) * (floor(v(code) + 0.5) - 2 * floor(v(code) / 2 + 0.25))
btrim1 trim1 0 v = v(hi) * (floor(v(code) / 2 + 0.25) - 2 * floor(v(code) / 4 + 0.125))
btrim2 trim2 0 v = v(hi) * (floor(v(code) / 4 + 0.125) - 2 * floor(v(code) / 8 + 0.0625))
btrim3 trim3 0 v = v(hi) * (floor(v(code) / 8 + 0.0625) - 2 * floor(v(code) / 16 + 0.03125))
btrim4 trim4 0 v = v(hi) * floor(v(code) / 16 + 0.03125)

xfe fe_inp fe_inn trim0 trim1 trim2 trim3 trim4 fep fen nbias pbias vddf 0 frontend

* CTLE input stand-in. The CTLE at boost 7 with both summers behind it takes 188 to 211 fF per
* side at 1.28 GHz (tt, ss_hot and ff_cold, its 12 fF of input wire included), read from the
* current into its inputs behind the front end in an ac run of the schematic outside the
* benches. 11.5 um square is 200 fF at typical.
xcloadp fep 0 cap_cmim w=11.5u l=11.5u m=1
xcloadn fen 0 cap_cmim w=11.5u l=11.5u m=1

.control
option keepopinfo
let target = @vtarget[dc]
let vcm = @vsrcp[dc]
echo "rdiff_target_ohm = $&target"
set target = $&target
set vcm = $&vcm

* calibrated code
* The code whose termination lies nearest the target at the replica's 0.6 V common mode, with
* 10 mV either side of it.
alter vsrcp dc = 0.61
alter vsrcn dc = 0.59
dc vcode 0 31 1
let idiff = ((v(srcp) - v(padp)) - (v(srcn) - v(padn))) / 100
let rdiff = (v(padp) - v(padn)) / idiff
if length(rdiff) <> 32
  echo "error: the code sweep gave no 32 points"
  quit 1
end
let miss = abs(rdiff - $target)
let best = 0
let index = 1
while index < 32
  if miss[index] < miss[best]
    let best = index
  end
  let index = index + 1
end
let rdiff_best = rdiff[best]
let below = best - 1
if below < 0
  let below = 0
end
echo "code_applied = $&best"
echo "rdiff_cal_ohm = $&rdiff_best"
set code_cal = $&best
set code_below = $&below
alter vsrcp dc = $vcm
alter vsrcn dc = $vcm

* load of one pad at the calibrated code and the one below
* The capacitance of a side is the imaginary part of its admittance over omega, the admittance
* being the current into the front end's input over the pad voltage. The figure of a code is its
* larger side, and load_ff is the worse of the calibrated code and the one below it, which the
* calibration's residual error can reach. Each ac run starts a new plot, so the figures pass
* between runs as variables. What the 50 ohm source drives beside the front end is the route,
* printed from the calibrated code's run.
foreach code $code_cal $code_below
  alter vcode dc = $code
  ac lin 1 1.28e9 1.28e9
  let omega = 2 * pi * real(frequency)
  let cap_p = 1e15 * imag(i(vfep) / v(padp)) / omega
  let cap_n = 1e15 * imag(i(vfen) / v(padn)) / omega
  let node_p = 1e15 * imag((v(srcp) - v(padp)) / 50 / v(padp)) / omega
  let beside = node_p - cap_p
  let cap = cap_p
  if cap_n > cap_p
    let cap = cap_n
  end
  if $code = $code_cal
    set load_cal = $&cap
    set route = $&beside
  end
  if $code = $code_below
    set load_below = $&cap
  end
end
echo "route_ff = $route"
echo "load_ff_cal = $load_cal"
echo "load_ff_below = $load_below"
let worst = $load_cal
if $load_below > worst
  let worst = $load_below
end
echo "load_ff = $&worst"

* common mode at the pads, from the operating point that keepopinfo kept with the last ac run
setplot previous
let vcm_applied = (v(padp) + v(padn)) / 2
echo "vcm_applied = $&vcm_applied"
.endc

.end
