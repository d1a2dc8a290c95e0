* demo, extracted by Magic
.subckt demo inp inn out vdd vss
X0 tail inp out vss sg13_lv_nmos ad=0.5p pd=3u as=0.4p ps=2.5u w=2u l=0.13u pre_layout=0
X1 out inp tail vss sg13_lv_nmos ad=0.3p pd=2u as=0.4p ps=2.5u w=2u l=0.13u pre_layout=0
X2 vdd inn tail vss sg13_lv_nmos ad=0.25p pd=1.5u as=0.35p ps=2.1u w=2u l=0.13u pre_layout=0
X3 tail bias vss vss sg13_lv_nmos ad=0.2p pd=1u as=0.5p ps=2u w=2u l=0.5u pre_layout=0
X4 vss bias tail vss sg13_lv_nmos ad=0 ps=1u as=0.2p pd=0 w=2u l=0.5u pre_layout=0
X5 tail bias vss vss sg13_lv_nmos ad=0.3p pd=1u as=0.5p ps=2u w=2u l=0.5u pre_layout=0
X6 tail bias vss vss sg13_lv_nmos ad=0.1p pd=1u as=0.2p ps=1u w=2u l=0.5u pre_layout=0
X7 vss vss vss vss sg13_lv_nmos ad=9p pd=30u as=9p ps=30u w=2u l=0.13u pre_layout=0
X8 out out vdd vdd sg13_lv_pmos ad=0.6p pd=3.4u as=0.6p ps=3.4u w=3u l=0.2u pre_layout=0
X9 vdd out out vdd sg13_lv_pmos ad=0.9p pd=4.6u as=0.5p ps=3.3u w=3u l=0.2u pre_layout=0
X10 bias vdd vss rppd l=5u w=1u b=0
X11 net_7_3 bias vss rppd l=5u w=1u b=0
X12 vss net_7_3 vss rppd l=3u w=1u b=0
X13 out vss cap_cmim l=5u w=5u
Cw0 net_7_3 out 1.5e-15
Cw1 inn inp 2e-16
Cw2 net_9_1 out 3e-17
Rfloat0 net_9_1 0 1e15
.ends demo
