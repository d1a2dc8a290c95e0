Hipvue frontend: pad, termination, input stage and ctle at boost 7 with a PRBS7 source

.param vcm=0.6 amp=0.2 rsource=50

.include spice/wires/pad_esd_wires.spice
.include spice/wires/frontend_wires.spice
.include spice/wires/ctle_wires.spice
.include spice/wires/dfe_summer_wires.spice

* supplies, one source per block so the front end current can be read
vddf vddf 0 {vdd}
vddc vddc 0 {vdd}
vdds vdds 0 {vdd}
vddp vddp 0 {vdd}

* stand-in for the bias cell: one unit device of each kind fed with the reference current
iref vddp nbias {50u*iref_scale}
xmbn nbias nbias 0 0 sg13_lv_nmos w=5u l=0.5u ng=1 m=1
ipref pbias 0 {50u*iref_scale}
xmbp pbias pbias vddp vddp sg13_lv_pmos w=10u l=0.5u ng=1 m=1

* source: PRBS7 from all ones, 40 bits at 1.28 Gb/s, 100 ps edges, a 1 ns quiet start so that
* the operating point and dc sweeps see zero differential input. amp is the open-circuit
* swing, so the 100 ohm termination sees half of it: 100 mVppd at the pad.
vdata data 0 pwl(
+ 0.0000n 0 0.9000n 0 1.0000n 1 6.4188n 1 6.5187n -1 11.1062n -1 11.2063n 1 11.8875n 1
+ 11.9875n -1 15.7937n -1 15.8937n 1 17.3562n 1 17.4562n -1 20.4812n -1 20.5812n 1 21.2625n
+ 1 21.3625n -1 22.0437n -1 22.1438n 1 22.8250n 1 22.9250n -1 25.1687n -1 25.2688n 1
+ 28.2937n 1 28.3938n -1 29.8562n -1 29.9562n 1 30.6375n 1 30.7375n -1
+ )
* din is in units of the data swing: 0.1 of it is 10 mV differential at the pad
vdin din data 0
vcmsrc cm 0 {vcm}
esrcp srcp cm din 0 {amp/2}
esrcn srcn cm din 0 {-amp/2}
rsp srcp padp {rsource}
rsn srcn padn {rsource}

xpadp padp vddp 0 pad_esd
xpadn padn vddp 0 pad_esd
xpadwp padp 0 pad_esd_wires
xpadwn padn 0 pad_esd_wires

* trim 16
vhi hi 0 {vdd}
xfe padp padn 0 0 0 0 hi fep fen nbias pbias vddf 0 frontend
xfew padp padn fep fen 0 frontend_wires

* boost 7
xctle fep fen hi hi hi ctp ctn nbias vddc 0 ctle
xctlew fep fen ctp ctn 0 ctle_wires

* both summers, squelch, taps and offset at zero
xs0 ctp ctn 0 hi 0 hi 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 s0p s0n nbias vdds 0 dfe_summer
xs1 ctp ctn 0 0 hi 0 hi 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 s1p s1n nbias vdds 0 dfe_summer
xs0w ctp ctn hi 0 hi 0 s0p s0n 0 dfe_summer_wires
xs1w ctp ctn 0 hi 0 hi s1p s1n 0 dfe_summer_wires

.control
* one dc sweep at the bench common mode serves the current, the offset and the compression:
* din runs over plus and minus 190 mV at the pad in 10 mV steps, with zero at index 19
dc vdin -1.9 1.9 0.1
let idd = -1000 * i(vddf)[19]
echo "idd_frontend_ma = $&idd"
let vpad = v(padp) - v(padn)
let vout = v(ctp) - v(ctn)

* offset: the pad differential voltage that zeroes the ctle output
meas dc pad_zero find vpad when vout=0
let offset = 1000 * abs(pad_zero)
echo "offset_mv = $&offset"

* compression: incremental gain at plus and minus 180 mV at the pad against the gain at zero
let g_zero = (vout[20] - vout[18]) / (vpad[20] - vpad[18])
let g_plus = (vout[38] - vout[36]) / (vpad[38] - vpad[36])
let g_minus = (vout[2] - vout[0]) / (vpad[2] - vpad[0])
let lin = g_plus / g_zero
if g_minus < g_plus
  let lin = g_minus / g_zero
end
echo "lin_ratio = $&lin"

* dc gain of front end plus ctle against common mode, 0.2 to 1.0 V, from two sweeps of the
* common mode with the input at minus and plus 5 mV. Keep every dc analysis ahead of the
* transient: a dc sweep started after it converged to a false solution (amperes through the pad
* diodes) in some mismatch samples.
alter vdin dc = -0.05
dc vcmsrc 0.2 1.0 0.2
let pad_low = v(padp) - v(padn)
let out_low = v(ctp) - v(ctn)
let pad_low0 = pad_low[0]
let out_low0 = out_low[0]
set pad_low0 = $&pad_low0
set out_low0 = $&out_low0
let pad_low1 = pad_low[1]
let out_low1 = out_low[1]
set pad_low1 = $&pad_low1
set out_low1 = $&out_low1
let pad_low2 = pad_low[2]
let out_low2 = out_low[2]
set pad_low2 = $&pad_low2
set out_low2 = $&out_low2
let pad_low3 = pad_low[3]
let out_low3 = out_low[3]
set pad_low3 = $&pad_low3
set out_low3 = $&out_low3
let pad_low4 = pad_low[4]
let out_low4 = out_low[4]
set pad_low4 = $&pad_low4
set out_low4 = $&out_low4
alter vdin dc = 0.05
dc vcmsrc 0.2 1.0 0.2
alter vdin dc = 0
let pad_high = v(padp) - v(padn)
let out_high = v(ctp) - v(ctn)
let gain = (out_high[0] - $out_low0) / (pad_high[0] - $pad_low0)
echo "gain_cm0p2 = $&gain"
let gain = (out_high[1] - $out_low1) / (pad_high[1] - $pad_low1)
echo "gain_cm0p4 = $&gain"
let gain = (out_high[2] - $out_low2) / (pad_high[2] - $pad_low2)
echo "gain_cm0p6 = $&gain"
let gain = (out_high[3] - $out_low3) / (pad_high[3] - $pad_low3)
echo "gain_cm0p8 = $&gain"
let gain = (out_high[4] - $out_low4) / (pad_high[4] - $pad_low4)
echo "gain_cm1p0 = $&gain"

* PRBS: vertical opening at the best sampling phase. The ctle output is sampled once a bit,
* bit k at 1 ns + k UI + phase, for bits 7 to 39 and phases over two UI in 50 ps steps; the
* opening at a phase is the smallest sample of a one less the largest sample of a zero, and
* out_mvppd is the largest opening over the phases. Phases past the chain delay pair each
* sample with the wrong bit, which gives a negative opening, so they never win.
tran 10p 33.1n 0 50p
linearize v(ctp) v(ctn)
let vo = v(ctp) - v(ctn)
compose bits values 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0
let ui = 781.25e-12
let best = -1
let best_phase = 0
let phase = 0
while phase < 2 * ui
  let low_one = 1
  let high_zero = -1
  let k = 7
  while k < 40
    let index = floor((1e-9 + k * ui + phase) / 10e-12 + 0.5)
    let sample = vo[index]
    let bit = bits[k]
    if bit > 0.5
      if sample < low_one
        let low_one = sample
      end
    else
      if sample > high_zero
        let high_zero = sample
      end
    end
    let k = k + 1
  end
  let opening = low_one - high_zero
  if opening > best
    let best = opening
    let best_phase = phase
  end
  let phase = phase + 50e-12
end
let out_mv = 1000 * best
let phase_ps = 1e12 * best_phase
echo "out_mvppd = $&out_mv"
echo "phase_ps = $&phase_ps"
.endc

.end
