Hipvue frontend_load: the front end's load on one pad at 1.28 GHz, trim codes 0, 16 and 31

.include spice/wires/frontend_wires.spice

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

* trim code, set in the control section
vhi hi 0 {vdd}
vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 0
vtrim3 trim3 0 0
vtrim4 trim4 0 {vdd}

xfe padp padn trim0 trim1 trim2 trim3 trim4 fep fen nbias pbias vddf 0 frontend
xfew padp padn fep fen 0 frontend_wires

* CTLE input stand-in. The CTLE at boost 7 with both summers behind it takes 188 to 211 fF per
* side at 1.28 GHz (tt, ss_hot and ff_cold, its 12 fF of input wire included), read from the
* current into its inputs behind the front end in an ac run of the schematic outside the
* benches. 11.5 um square is 200 fF at typical.
xcloadp fep 0 cap_cmim w=11.5u l=11.5u m=1
xcloadn fen 0 cap_cmim w=11.5u l=11.5u m=1

.control
op
let vcm_applied = (v(padp) + v(padn)) / 2
echo "vcm_applied = $&vcm_applied"
set level = $&v(hi)

* load of one pad at each code
* The capacitance of a side is the imaginary part of its admittance over omega, the admittance
* being the current through its 50 ohm source over the pad voltage. The figure is the larger
* side at the worst code. Each ac run starts a new plot, so the figures pass between runs as
* variables.
foreach code 0 16 31
  let bit0 = $level * ($code - 2 * floor($code / 2))
  let bit1 = $level * (floor($code / 2) - 2 * floor($code / 4))
  let bit2 = $level * (floor($code / 4) - 2 * floor($code / 8))
  let bit3 = $level * (floor($code / 8) - 2 * floor($code / 16))
  let bit4 = $level * floor($code / 16)
  alter vtrim0 dc = $&bit0
  alter vtrim1 dc = $&bit1
  alter vtrim2 dc = $&bit2
  alter vtrim3 dc = $&bit3
  alter vtrim4 dc = $&bit4
  ac lin 1 1.28e9 1.28e9
  let omega = 2 * pi * real(frequency)
  let cap_p = 1e15 * imag((v(srcp) - v(padp)) / 50 / v(padp)) / omega
  let cap_n = 1e15 * imag((v(srcn) - v(padn)) / 50 / v(padn)) / omega
  let cap = cap_p
  if cap_n > cap_p
    let cap = cap_n
  end
  echo "load_ff_code$code = $&cap"
  set load_$code = $&cap
end
let worst = $load_0
if $load_16 > worst
  let worst = $load_16
end
if $load_31 > worst
  let worst = $load_31
end
echo "load_ff = $&worst"
.endc

.end
