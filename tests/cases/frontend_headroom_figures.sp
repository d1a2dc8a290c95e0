Headroom measurements of the frontend bench on a known circuit

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt

* stand-ins for the front end and the ctle: each measured device at 0.5 V of gate drive with
* its drain a known voltage from its source, the PMOS tail in triode
.subckt fe_standin vss
vsup sup vss 1.2
vgp gp vss 0.7
vtail dtail vss 1.15
vpair dpair vss 0.5
xmtp1 dtail gp sup sup sg13_lv_pmos w=10u l=0.5u ng=1 m=1
xmp1 dpair gp sup sup sg13_lv_pmos w=10u l=0.5u ng=1 m=1
vgn gn vss 0.5
vsink dsink vss 0.3
xmk1 dsink gn vss vss sg13_lv_nmos w=10u l=0.5u ng=1 m=1
.ends

.subckt ctle_standin vss
vgn gn vss 0.5
vtail dtail vss 0.45
xmtp dtail gn vss vss sg13_lv_nmos w=10u l=0.5u ng=1 m=1
.ends

vdin din 0 0
rdin din 0 1k
xfe 0 fe_standin
xctle 0 ctle_standin

.control
save all @n.xfe.xmtp1.nsg13_lv_pmos[vds] @n.xfe.xmtp1.nsg13_lv_pmos[vdss]
+ @n.xfe.xmp1.nsg13_lv_pmos[vds] @n.xfe.xmp1.nsg13_lv_pmos[vdss]
+ @n.xfe.xmk1.nsg13_lv_nmos[vds] @n.xfe.xmk1.nsg13_lv_nmos[vdss]
+ @n.xctle.xmtp.nsg13_lv_nmos[vds] @n.xctle.xmtp.nsg13_lv_nmos[vdss]
dc vdin -4.4 4.4 0.2

* headroom at zero input: drain-source voltage over Vdsat
let margin = 1000 * (@n.xfe.xmtp1.nsg13_lv_pmos[vds][22] - @n.xfe.xmtp1.nsg13_lv_pmos[vdss][22])
echo "pmos_tail_margin_mv = $&margin"
let margin = 1000 * (@n.xfe.xmp1.nsg13_lv_pmos[vds][22] - @n.xfe.xmp1.nsg13_lv_pmos[vdss][22])
echo "pmos_pair_margin_mv = $&margin"
let margin = 1000 * (@n.xfe.xmk1.nsg13_lv_nmos[vds][22] - @n.xfe.xmk1.nsg13_lv_nmos[vdss][22])
echo "fold_sink_margin_mv = $&margin"
let margin = 1000 * (@n.xctle.xmtp.nsg13_lv_nmos[vds][22] - @n.xctle.xmtp.nsg13_lv_nmos[vdss][22])
echo "ctle_tail_margin_mv = $&margin"
.endc

.end
