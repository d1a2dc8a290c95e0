Opening and compression measurements of the frontend bench on a divider of one third

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.param vcm=0.6 amp=0.1 rsource=50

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

* six equal rppd segments across the pads, the outputs one segment either side of the centre
xr1 padp ap 0 rppd w=8u l=0.5u
xr2 ap ctp 0 rppd w=8u l=0.5u
xr3 ctp mid 0 rppd w=8u l=0.5u
xr4 mid ctn 0 rppd w=8u l=0.5u
xr5 ctn an 0 rppd w=8u l=0.5u
xr6 an padn 0 rppd w=8u l=0.5u

.control
set num_threads=1
dc vdin -4.4 4.4 0.2
let vpad = v(padp) - v(padn)
let vout = v(ctp) - v(ctn)

* pad drive
let pad_per_din = (vpad[27] - vpad[17]) / 2
let drive = 0.05 / pad_per_din * @esrcp[gain]
let drive_neg = -drive
alter esrcp gain = $&drive
alter esrcn gain = $&drive_neg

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
