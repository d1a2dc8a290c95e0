Hipvue frontend_load case: the bench's measurement on kit capacitors of known value

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.param vdd=1.2 vcm=0.6

* Stand-in front end. inp carries 14 um square (296.2 fF), inn 10 um square (151.6 fF) and a
* second 10 um square behind an NMOS switch on trim4, so inn reads about 303 fF at codes 16 and
* 31 and about 160 fF at code 0, where the switch's junction is left in series.
.subckt frontend inp inn trim0 trim1 trim2 trim3 trim4 outp outn nbias pbias vdd vss
rtp inp mid 50
rtn inn mid 50
vmid mid vss 0.6
xcp inp vss cap_cmim w=14u l=14u m=1
xcn inn vss cap_cmim w=10u l=10u m=1
xcs inn sw cap_cmim w=10u l=10u m=1
xms sw trim4 vss vss sg13_lv_nmos w=20u l=0.13u ng=4 m=1
rsw sw vss 100k
rop outp vss 1k
ron outn vss 1k
.ends frontend

vdd vddp 0 {vdd}
inb vddp nbias 50u
rnb nbias 0 10k
ipb pbias 0 50u
rpb pbias vddp 10k

vsrcp srcp 0 dc {vcm} ac 0.5
vsrcn srcn 0 dc {vcm} ac 0.5 180
rsp srcp padp 50
rsn srcn padn 50

vhi hi 0 {vdd}
vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 0
vtrim3 trim3 0 0
vtrim4 trim4 0 {vdd}

xfe padp padn trim0 trim1 trim2 trim3 trim4 fep fen nbias pbias vddp 0 frontend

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
