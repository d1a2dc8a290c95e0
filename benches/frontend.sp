Hipvue frontend: pad, termination, input stage and ctle at boost 7 with a PRBS7 source

.param vcm=0.6 amp=0.1 rsource=50

.include spice/wires/pad_esd_wires.spice
.include spice/wires/routes.spice
.include spice/wires/ctle_wires.spice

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

* pad source
* PRBS7 from all ones, 40 bits at 1.28 Gb/s with 100 ps edges, after a 1 ns quiet start so that
* the dc sweeps see zero differential input. amp is the open-circuit swing in units of din; the
* control section rescales the two sources so that din = 1 puts exactly 50 mV at the pad.
vdata data 0 pwl(
+ 0.0000n 0 0.9000n 0 1.0000n 1 6.4188n 1 6.5187n -1 11.1062n -1 11.2063n 1 11.8875n 1
+ 11.9875n -1 15.7937n -1 15.8937n 1 17.3562n 1 17.4562n -1 20.4812n -1 20.5812n 1 21.2625n
+ 1 21.3625n -1 22.0437n -1 22.1438n 1 22.8250n 1 22.9250n -1 25.1687n -1 25.2688n 1
+ 28.2937n 1 28.3938n -1 29.8562n -1 29.9562n 1 30.6375n 1 30.7375n -1
+ )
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
xpadrp padp 0 pad_route
xpadrn padn 0 pad_route

* trim 16
vhi hi 0 {vdd}
xfe padp padn 0 0 0 0 hi fep fen nbias pbias vddf 0 frontend

* boost 7
xctle fep fen hi hi hi ctp ctn nbias vddc 0 ctle
xctlew fep fen ctp ctn 0 ctle_wires

* both summers, squelch, taps and offset at zero
xs0 ctp ctn 0 hi 0 hi 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 s0p s0n nbias vdds 0 dfe_summer
xs1 ctp ctn 0 0 hi 0 hi 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 s1p s1n nbias vdds 0 dfe_summer
xs0r ctp ctn hi 0 hi 0 s0p s0n 0 summer_routes
xs1r ctp ctn 0 hi 0 hi s1p s1n 0 summer_routes

.control
* dc sweep over about plus and minus 0.2 V at the pad, zero input at index 22; it also serves
* the current, the offset, the compression and the headroom
save all @n.xfe.xmtp1.nsg13_lv_pmos[vds] @n.xfe.xmtp1.nsg13_lv_pmos[vdss]
+ @n.xfe.xmp1.nsg13_lv_pmos[vds] @n.xfe.xmp1.nsg13_lv_pmos[vdss]
+ @n.xfe.xmk1.nsg13_lv_nmos[vds] @n.xfe.xmk1.nsg13_lv_nmos[vdss]
+ @n.xctle.xmtp.nsg13_lv_nmos[vds] @n.xctle.xmtp.nsg13_lv_nmos[vdss]
+ @n.xctle.xmtp.nsg13_lv_nmos[ids] @n.xctle.xmnd.nsg13_lv_nmos[ids]
dc vdin -4.4 4.4 0.2
let idd = -1000 * i(vddf)[22]
echo "idd_frontend_ma = $&idd"
let vpad = v(padp) - v(padn)
let vout = v(ctp) - v(ctn)

* pad drive
let pad_per_din = (vpad[27] - vpad[17]) / 2
let drive = 0.05 / pad_per_din * @esrcp[gain]
let drive_neg = -drive
alter esrcp gain = $&drive
alter esrcn gain = $&drive_neg

* headroom at zero input: drain-source voltage over Vdsat
let margin = 1000 * (@n.xfe.xmtp1.nsg13_lv_pmos[vds][22] - @n.xfe.xmtp1.nsg13_lv_pmos[vdss][22])
echo "pmos_tail_margin_mv = $&margin"
let margin = 1000 * (@n.xfe.xmp1.nsg13_lv_pmos[vds][22] - @n.xfe.xmp1.nsg13_lv_pmos[vdss][22])
echo "pmos_pair_margin_mv = $&margin"
let margin = 1000 * (@n.xfe.xmk1.nsg13_lv_nmos[vds][22] - @n.xfe.xmk1.nsg13_lv_nmos[vdss][22])
echo "fold_sink_margin_mv = $&margin"
let margin = 1000 * (@n.xctle.xmtp.nsg13_lv_nmos[vds][22] - @n.xctle.xmtp.nsg13_lv_nmos[vdss][22])
echo "ctle_tail_margin_mv = $&margin"

* ctle tails against 13.5 times their diode, and the ctle output common mode, at zero input
let ratio = 100 * (@n.xctle.xmtp.nsg13_lv_nmos[ids][22] / (13.5 * @n.xctle.xmnd.nsg13_lv_nmos[ids][22]) - 1)
echo "ctle_tail_error_pct = $&ratio"
let ctle_cm = (v(ctp)[22] + v(ctn)[22]) / 2
echo "ctle_out_cm = $&ctle_cm"

* offset: the pad differential voltage that zeroes the ctle output
meas dc pad_zero find vpad when vout=0
let offset = 1000 * abs(pad_zero)
echo "offset_mv = $&offset"

* compression: incremental gain at plus and minus 180 mV at the pad against the gain at zero
meas dc out_p170 find vout when vpad=0.17
meas dc out_p190 find vout when vpad=0.19
meas dc out_m170 find vout when vpad=-0.17
meas dc out_m190 find vout when vpad=-0.19
meas dc out_p010 find vout when vpad=0.01
meas dc out_m010 find vout when vpad=-0.01
let g_zero = (out_p010 - out_m010) / 0.02
let g_plus = (out_p190 - out_p170) / 0.02
let g_minus = (out_m170 - out_m190) / 0.02
let lin = g_plus / g_zero
if g_minus < g_plus
  let lin = g_minus / g_zero
end
echo "lin_ratio = $&lin"

* dc gain of front end plus ctle against common mode, 0.2 to 1.0 V: one sweep of the common
* mode with the input at minus 5 mV, then at plus 5 mV. Keep every dc analysis ahead of the
* transient: a dc sweep started after it converged to a false solution (amperes through the pad
* diodes) in some mismatch samples.
dc vcmsrc 0.2 1.0 0.2 vdin -0.1 0.1 0.2
alter vdin dc = 0
let pad_sweep = v(padp) - v(padn)
let out_sweep = v(ctp) - v(ctn)
let fe_sweep = v(fep) - v(fen)
let pad_step = pad_sweep[5,9] - pad_sweep[0,4]
let gain = (out_sweep[5,9] - out_sweep[0,4]) / pad_step
let fe_gain = (fe_sweep[5,9] - fe_sweep[0,4]) / pad_step
let gain_cm = gain[0]
echo "gain_cm0p2 = $&gain_cm"
let gain_cm = gain[1]
echo "gain_cm0p4 = $&gain_cm"
let gain_cm = gain[2]
echo "gain_cm0p6 = $&gain_cm"
let gain_cm = gain[3]
echo "gain_cm0p8 = $&gain_cm"
let gain_cm = gain[4]
echo "gain_cm1p0 = $&gain_cm"
let spread = vecmax(gain) / vecmin(gain)
echo "gain_spread = $&spread"
let fe_least = vecmin(fe_gain)
echo "frontend_gain_min = $&fe_least"

* PRBS through the chain
tran 10p 33.1n 0 50p
linearize v(padp) v(padn) v(ctp) v(ctn)
let pad = v(padp) - v(padn)
let out = v(ctp) - v(ctn)

* opening at the best sampling phase
* Each wave is sampled once a bit, bit k at 1 ns + k UI + phase, for bits 7 to 39 and phases
* over two UI in 50 ps steps. The opening at a phase is the smallest sample of a one less the
* largest sample of a zero, and the figure is the largest opening over the phases. Phases past
* the chain delay pair each sample with the wrong bit, which gives a negative opening.
compose bits values 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0
let ui = 781.25e-12
foreach wave pad out
  let vo = $wave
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
  let opening_$wave = 1000 * best
  let phase_$wave = 1e12 * best_phase
end
echo "pad_mvppd = $&opening_pad"
echo "out_mvppd = $&opening_out"
echo "phase_ps = $&phase_out"
.endc

.end
