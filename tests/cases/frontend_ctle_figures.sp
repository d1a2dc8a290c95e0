Tail ratio and output common mode measurements of the frontend bench on a known circuit

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt

* stand-in for the ctle: a diode and 13.5 times its size with the same drain voltage, and
* outputs held at 0.95 and 0.75 V
.subckt standin ctp ctn
vsup sup 0 1.2
iref sup nd 100u
xmnd nd nd 0 0 sg13_lv_nmos w=20u l=1u ng=2 m=2
xmtp td nd 0 0 sg13_lv_nmos w=20u l=1u ng=2 m=27
etd td 0 nd 0 1
vctp ctp 0 0.95
vctn ctn 0 0.75
.ends

vdin din 0 0
rdin din 0 1k
xctle ctp ctn standin

.control
save all @n.xctle.xmtp.nsg13_lv_nmos[ids] @n.xctle.xmnd.nsg13_lv_nmos[ids]
dc vdin -4.4 4.4 0.2

* ctle tails against 13.5 times their diode, and the ctle output common mode, at zero input
let ratio = 100 * (@n.xctle.xmtp.nsg13_lv_nmos[ids][22] / (13.5 * @n.xctle.xmnd.nsg13_lv_nmos[ids][22]) - 1)
echo "ctle_tail_error_pct = $&ratio"
let ctle_cm = (v(ctp)[22] + v(ctn)[22]) / 2
echo "ctle_out_cm = $&ctle_cm"
.endc

.end
