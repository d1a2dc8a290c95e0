Hipvue ctle: ac response for every boost code

* rsource stands for the front end's 700 ohm loads
.param vin_cm=0.80 rsource=700 b0=0 b1=0 b2=0

.include $ROOT/spice/wires/ctle_wires.spice

vdd vdd 0 {vdd}
vss vss 0 0

* bias
vddb vddb 0 {vdd}
iref vddb ref {50u*iref_scale}
xbias ref nbias pbias vddb vss bias

* differential source at the input common mode
vcm cm 0 {vin_cm}
vsp srcp cm dc 0 ac 0.5
vsn srcn cm dc 0 ac -0.5
rsp srcp inp {rsource}
rsn srcn inn {rsource}

vb0 boost0 0 {b0*vdd}
vb1 boost1 0 {b1*vdd}
vb2 boost2 0 {b2*vdd}

xdut inp inn boost0 boost1 boost2 outp outn nbias vdd vss ctle
xwire inp inn outp outn vss ctle_wires

* load: both summers, taps and offset at zero
vdds vdds 0 {vdd}
vhi hi 0 {vdd}
xs0 outp outn 0 hi 0 hi 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 sum0p sum0n nbias vdds vss dfe_summer
xs1 outp outn 0 0 hi 0 hi 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 sum1p sum1n nbias vdds vss dfe_summer

* gains are differential; peak_db is the largest gain over the DC gain, boost_db the gain at
* 640 MHz over the DC gain, and offset_mv the output offset referred to the input through the
* DC gain
.control
* tails against 13.5 times their diode, and the tail current itself
op
let tail_error = 100 * (@n.xdut.xmtp.nsg13_lv_nmos[ids] / (13.5 * @n.xdut.xmnd.nsg13_lv_nmos[ids]) - 1)
echo "tail_error_pct = $&tail_error"
let tail_ma = 1000 * @n.xdut.xmtp.nsg13_lv_nmos[ids]
echo "tail_ma = $&tail_ma"
let vin = v(inp)
echo "vin_cm = $&vin"
setplot const

let code = 0
while code < 8
  let bit0 = code % 2
  let bit1 = floor(code / 2) % 2
  let bit2 = floor(code / 4)
  alterparam b0 = $&bit0
  alterparam b1 = $&bit1
  alterparam b2 = $&bit2
  reset

  * operating point, printed before ac replaces the plot
  op
  let cm_out = (v(outp) + v(outn)) / 2
  let idd = -1000 * i(vdd)
  let out_dm = v(outp) - v(outn)
  set out_dm = $&out_dm
  echo "out_cm_b$&code = $&cm_out"
  echo "idd_ma_b$&code = $&idd"

  ac dec 50 1e6 2e10
  let gain = mag(v(outp) - v(outn))
  meas ac gdc find gain at=1e6
  meas ac g640 find gain at=640e6
  meas ac gmax max gain
  let peak = 20 * log10(gmax / gdc)
  let boost = 20 * log10(g640 / gdc)
  let offset = 1000 * $out_dm / gdc
  echo "gain_dc_b$&code = $&gdc"
  echo "gain_640_b$&code = $&g640"
  echo "peak_db_b$&code = $&peak"
  echo "boost_db_b$&code = $&boost"
  echo "offset_mv_b$&code = $&offset"
  let code = code + 1
end
.endc

.end
