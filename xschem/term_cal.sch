v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=trim0}
C {ipin.sym} -300 30 0 0 {name=p2 lab=trim1}
C {ipin.sym} -300 60 0 0 {name=p3 lab=trim2}
C {ipin.sym} -300 90 0 0 {name=p4 lab=trim3}
C {ipin.sym} -300 120 0 0 {name=p5 lab=trim4}
C {iopin.sym} -300 150 0 0 {name=p6 lab=rref}
C {ipin.sym} -300 180 0 0 {name=p7 lab=cal_clk}
C {ipin.sym} -300 210 0 0 {name=p8 lab=cal_swap}
C {ipin.sym} -300 240 0 0 {name=p9 lab=cal_en}
C {opin.sym} -300 270 0 0 {name=p10 lab=cal_out}
C {ipin.sym} -300 300 0 0 {name=p11 lab=nbias}
C {iopin.sym} -300 330 0 0 {name=p12 lab=vdd}
C {iopin.sym} -300 360 0 0 {name=p13 lab=vss}
C {code.sym} 0 -400 0 0 {name=replica_sizes
only_toplevel=false
value=".param rep_fix_w=4u rep_fix_l=1.48u
.param rep_leg0_w=1u rep_leg0_l=22.63u rep_gate0_w=1.64u rep_gate0_ng=1
.param rep_leg1_w=1u rep_leg1_l=11.23u rep_gate1_w=3.28u rep_gate1_ng=1
.param rep_leg2_w=1u rep_leg2_l=5.46u rep_gate2_w=6.56u rep_gate2_ng=2
.param rep_leg3_w=1u rep_leg3_l=2.6u rep_gate3_w=13.12u rep_gate3_ng=4
.param rep_leg4_w=2u rep_leg4_l=2.59u rep_gate4_w=26.24u rep_gate4_ng=8
.param rep_gate_l=0.13u"}
T {Replica sizes, equal to the front end's termination in xschem/frontend.sch. Each rppd appears ten times in series, so its contacts and temperature coefficients scale exactly. Each gate is the front end's at W/10 with the same L and finger width, and tests/test_term_cal_bench.py holds the two schematics to this.} 200 -400 0 0 0.25 0.25 {}
T {Replica, 10 x the termination: about 1 kohm at code 16} 0 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=RF[9:0]
w=rep_fix_w
l=rep_fix_l
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=rtop,fix[8:0]}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=fix[8:0],rref}
T {fixed leg} -40 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 260 0 0 0 {name=RL0A[9:0]
w=rep_leg0_w
l=rep_leg0_l
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 260 -30 0 0 {name=l3 sig_type=std_logic lab=rtop,leg0at[8:0]}
C {lab_pin.sym} 260 30 0 0 {name=l4 sig_type=std_logic lab=leg0at[8:0],leg0a}
T {leg 0, top half} 220 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 0 0 0 {name=MT0N
l=rep_gate_l
w=rep_gate0_w
ng=rep_gate0_ng
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 540 -30 0 0 {name=l5 sig_type=std_logic lab=leg0a}
C {lab_pin.sym} 540 30 0 0 {name=l6 sig_type=std_logic lab=leg0b}
C {lab_pin.sym} 500 0 0 1 {name=l7 sig_type=std_logic lab=trim0}
C {lab_pin.sym} 540 0 0 0 {name=l8 sig_type=std_logic lab=vss}
T {gate at the leg's centre, 0.6 V} 480 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 0 0 0 {name=MT0P
l=rep_gate_l
w=rep_gate0_w
ng=rep_gate0_ng
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l9 sig_type=std_logic lab=leg0a}
C {lab_pin.sym} 800 30 0 0 {name=l10 sig_type=std_logic lab=leg0b}
C {lab_pin.sym} 760 0 0 1 {name=l11 sig_type=std_logic lab=trimb0}
C {lab_pin.sym} 800 0 0 0 {name=l12 sig_type=std_logic lab=leg0a}
T {body on the top side, as in the front end} 740 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1040 0 0 0 {name=RL0B[9:0]
w=rep_leg0_w
l=rep_leg0_l
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1040 -30 0 0 {name=l13 sig_type=std_logic lab=leg0b,leg0bt[8:0]}
C {lab_pin.sym} 1040 30 0 0 {name=l14 sig_type=std_logic lab=leg0bt[8:0],rref}
T {leg 0, bottom half} 1000 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 0 0 0 {name=MI0N
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 0 {name=l15 sig_type=std_logic lab=trimb0}
C {lab_pin.sym} 1320 30 0 0 {name=l16 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 0 0 1 {name=l17 sig_type=std_logic lab=trim0}
C {lab_pin.sym} 1320 0 0 0 {name=l18 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 0 0 0 {name=MI0P
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1580 -30 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 30 0 0 {name=l20 sig_type=std_logic lab=trimb0}
C {lab_pin.sym} 1540 0 0 1 {name=l21 sig_type=std_logic lab=trim0}
C {lab_pin.sym} 1580 0 0 0 {name=l22 sig_type=std_logic lab=vdd}
C {sg13g2_pr/rppd.sym} 260 220 0 0 {name=RL1A[9:0]
w=rep_leg1_w
l=rep_leg1_l
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 260 190 0 0 {name=l23 sig_type=std_logic lab=rtop,leg1at[8:0]}
C {lab_pin.sym} 260 250 0 0 {name=l24 sig_type=std_logic lab=leg1at[8:0],leg1a}
T {leg 1, top half} 220 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 220 0 0 {name=MT1N
l=rep_gate_l
w=rep_gate1_w
ng=rep_gate1_ng
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 540 190 0 0 {name=l25 sig_type=std_logic lab=leg1a}
C {lab_pin.sym} 540 250 0 0 {name=l26 sig_type=std_logic lab=leg1b}
C {lab_pin.sym} 500 220 0 1 {name=l27 sig_type=std_logic lab=trim1}
C {lab_pin.sym} 540 220 0 0 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 220 0 0 {name=MT1P
l=rep_gate_l
w=rep_gate1_w
ng=rep_gate1_ng
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 800 190 0 0 {name=l29 sig_type=std_logic lab=leg1a}
C {lab_pin.sym} 800 250 0 0 {name=l30 sig_type=std_logic lab=leg1b}
C {lab_pin.sym} 760 220 0 1 {name=l31 sig_type=std_logic lab=trimb1}
C {lab_pin.sym} 800 220 0 0 {name=l32 sig_type=std_logic lab=leg1a}
C {sg13g2_pr/rppd.sym} 1040 220 0 0 {name=RL1B[9:0]
w=rep_leg1_w
l=rep_leg1_l
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1040 190 0 0 {name=l33 sig_type=std_logic lab=leg1b,leg1bt[8:0]}
C {lab_pin.sym} 1040 250 0 0 {name=l34 sig_type=std_logic lab=leg1bt[8:0],rref}
T {leg 1, bottom half} 1000 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 220 0 0 {name=MI1N
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1320 190 0 0 {name=l35 sig_type=std_logic lab=trimb1}
C {lab_pin.sym} 1320 250 0 0 {name=l36 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 220 0 1 {name=l37 sig_type=std_logic lab=trim1}
C {lab_pin.sym} 1320 220 0 0 {name=l38 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 220 0 0 {name=MI1P
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1580 190 0 0 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 250 0 0 {name=l40 sig_type=std_logic lab=trimb1}
C {lab_pin.sym} 1540 220 0 1 {name=l41 sig_type=std_logic lab=trim1}
C {lab_pin.sym} 1580 220 0 0 {name=l42 sig_type=std_logic lab=vdd}
C {sg13g2_pr/rppd.sym} 260 440 0 0 {name=RL2A[9:0]
w=rep_leg2_w
l=rep_leg2_l
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 260 410 0 0 {name=l43 sig_type=std_logic lab=rtop,leg2at[8:0]}
C {lab_pin.sym} 260 470 0 0 {name=l44 sig_type=std_logic lab=leg2at[8:0],leg2a}
T {leg 2, top half} 220 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 440 0 0 {name=MT2N
l=rep_gate_l
w=rep_gate2_w
ng=rep_gate2_ng
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 540 410 0 0 {name=l45 sig_type=std_logic lab=leg2a}
C {lab_pin.sym} 540 470 0 0 {name=l46 sig_type=std_logic lab=leg2b}
C {lab_pin.sym} 500 440 0 1 {name=l47 sig_type=std_logic lab=trim2}
C {lab_pin.sym} 540 440 0 0 {name=l48 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 440 0 0 {name=MT2P
l=rep_gate_l
w=rep_gate2_w
ng=rep_gate2_ng
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 800 410 0 0 {name=l49 sig_type=std_logic lab=leg2a}
C {lab_pin.sym} 800 470 0 0 {name=l50 sig_type=std_logic lab=leg2b}
C {lab_pin.sym} 760 440 0 1 {name=l51 sig_type=std_logic lab=trimb2}
C {lab_pin.sym} 800 440 0 0 {name=l52 sig_type=std_logic lab=leg2a}
C {sg13g2_pr/rppd.sym} 1040 440 0 0 {name=RL2B[9:0]
w=rep_leg2_w
l=rep_leg2_l
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1040 410 0 0 {name=l53 sig_type=std_logic lab=leg2b,leg2bt[8:0]}
C {lab_pin.sym} 1040 470 0 0 {name=l54 sig_type=std_logic lab=leg2bt[8:0],rref}
T {leg 2, bottom half} 1000 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 440 0 0 {name=MI2N
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1320 410 0 0 {name=l55 sig_type=std_logic lab=trimb2}
C {lab_pin.sym} 1320 470 0 0 {name=l56 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 440 0 1 {name=l57 sig_type=std_logic lab=trim2}
C {lab_pin.sym} 1320 440 0 0 {name=l58 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 440 0 0 {name=MI2P
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1580 410 0 0 {name=l59 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 470 0 0 {name=l60 sig_type=std_logic lab=trimb2}
C {lab_pin.sym} 1540 440 0 1 {name=l61 sig_type=std_logic lab=trim2}
C {lab_pin.sym} 1580 440 0 0 {name=l62 sig_type=std_logic lab=vdd}
C {sg13g2_pr/rppd.sym} 260 660 0 0 {name=RL3A[9:0]
w=rep_leg3_w
l=rep_leg3_l
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 260 630 0 0 {name=l63 sig_type=std_logic lab=rtop,leg3at[8:0]}
C {lab_pin.sym} 260 690 0 0 {name=l64 sig_type=std_logic lab=leg3at[8:0],leg3a}
T {leg 3, top half} 220 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 660 0 0 {name=MT3N
l=rep_gate_l
w=rep_gate3_w
ng=rep_gate3_ng
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 540 630 0 0 {name=l65 sig_type=std_logic lab=leg3a}
C {lab_pin.sym} 540 690 0 0 {name=l66 sig_type=std_logic lab=leg3b}
C {lab_pin.sym} 500 660 0 1 {name=l67 sig_type=std_logic lab=trim3}
C {lab_pin.sym} 540 660 0 0 {name=l68 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 660 0 0 {name=MT3P
l=rep_gate_l
w=rep_gate3_w
ng=rep_gate3_ng
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 800 630 0 0 {name=l69 sig_type=std_logic lab=leg3a}
C {lab_pin.sym} 800 690 0 0 {name=l70 sig_type=std_logic lab=leg3b}
C {lab_pin.sym} 760 660 0 1 {name=l71 sig_type=std_logic lab=trimb3}
C {lab_pin.sym} 800 660 0 0 {name=l72 sig_type=std_logic lab=leg3a}
C {sg13g2_pr/rppd.sym} 1040 660 0 0 {name=RL3B[9:0]
w=rep_leg3_w
l=rep_leg3_l
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1040 630 0 0 {name=l73 sig_type=std_logic lab=leg3b,leg3bt[8:0]}
C {lab_pin.sym} 1040 690 0 0 {name=l74 sig_type=std_logic lab=leg3bt[8:0],rref}
T {leg 3, bottom half} 1000 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 660 0 0 {name=MI3N
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1320 630 0 0 {name=l75 sig_type=std_logic lab=trimb3}
C {lab_pin.sym} 1320 690 0 0 {name=l76 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 660 0 1 {name=l77 sig_type=std_logic lab=trim3}
C {lab_pin.sym} 1320 660 0 0 {name=l78 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 660 0 0 {name=MI3P
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1580 630 0 0 {name=l79 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 690 0 0 {name=l80 sig_type=std_logic lab=trimb3}
C {lab_pin.sym} 1540 660 0 1 {name=l81 sig_type=std_logic lab=trim3}
C {lab_pin.sym} 1580 660 0 0 {name=l82 sig_type=std_logic lab=vdd}
C {sg13g2_pr/rppd.sym} 260 880 0 0 {name=RL4A[9:0]
w=rep_leg4_w
l=rep_leg4_l
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 260 850 0 0 {name=l83 sig_type=std_logic lab=rtop,leg4at[8:0]}
C {lab_pin.sym} 260 910 0 0 {name=l84 sig_type=std_logic lab=leg4at[8:0],leg4a}
T {leg 4, top half} 220 930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 880 0 0 {name=MT4N
l=rep_gate_l
w=rep_gate4_w
ng=rep_gate4_ng
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 540 850 0 0 {name=l85 sig_type=std_logic lab=leg4a}
C {lab_pin.sym} 540 910 0 0 {name=l86 sig_type=std_logic lab=leg4b}
C {lab_pin.sym} 500 880 0 1 {name=l87 sig_type=std_logic lab=trim4}
C {lab_pin.sym} 540 880 0 0 {name=l88 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 880 0 0 {name=MT4P
l=rep_gate_l
w=rep_gate4_w
ng=rep_gate4_ng
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 800 850 0 0 {name=l89 sig_type=std_logic lab=leg4a}
C {lab_pin.sym} 800 910 0 0 {name=l90 sig_type=std_logic lab=leg4b}
C {lab_pin.sym} 760 880 0 1 {name=l91 sig_type=std_logic lab=trimb4}
C {lab_pin.sym} 800 880 0 0 {name=l92 sig_type=std_logic lab=leg4a}
C {sg13g2_pr/rppd.sym} 1040 880 0 0 {name=RL4B[9:0]
w=rep_leg4_w
l=rep_leg4_l
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1040 850 0 0 {name=l93 sig_type=std_logic lab=leg4b,leg4bt[8:0]}
C {lab_pin.sym} 1040 910 0 0 {name=l94 sig_type=std_logic lab=leg4bt[8:0],rref}
T {leg 4, bottom half} 1000 930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 880 0 0 {name=MI4N
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1320 850 0 0 {name=l95 sig_type=std_logic lab=trimb4}
C {lab_pin.sym} 1320 910 0 0 {name=l96 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 880 0 1 {name=l97 sig_type=std_logic lab=trim4}
C {lab_pin.sym} 1320 880 0 0 {name=l98 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 880 0 0 {name=MI4P
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1580 850 0 0 {name=l99 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 910 0 0 {name=l100 sig_type=std_logic lab=trimb4}
C {lab_pin.sym} 1540 880 0 1 {name=l101 sig_type=std_logic lab=trim4}
C {lab_pin.sym} 1580 880 0 0 {name=l102 sig_type=std_logic lab=vdd}
T {Current into the replica and rref: nine times one nbias unit, 0.4 mA} 0 1180 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1300 0 0 {name=MNB
l=0.5u
w=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 20 1270 0 0 {name=l103 sig_type=std_logic lab=nsw}
C {lab_pin.sym} 20 1330 0 0 {name=l104 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 1300 0 1 {name=l105 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 20 1300 0 0 {name=l106 sig_type=std_logic lab=vss}
T {one nbias unit, 50 uA} -40 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1300 0 0 {name=MEN
l=0.13u
w=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 280 1270 0 0 {name=l107 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 280 1330 0 0 {name=l108 sig_type=std_logic lab=nsw}
C {lab_pin.sym} 240 1300 0 1 {name=l109 sig_type=std_logic lab=cal_en}
C {lab_pin.sym} 280 1300 0 0 {name=l110 sig_type=std_logic lab=vss}
T {enable} 220 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1300 0 0 {name=MPD
l=1u
w=10u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 540 1270 0 0 {name=l111 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 1330 0 0 {name=l112 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 500 1300 0 1 {name=l113 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 540 1300 0 0 {name=l114 sig_type=std_logic lab=vdd}
T {L 1u: the mirror holds its ratio at 0.35 V} 480 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 1300 0 0 {name=MPO
l=1u
w=10u
ng=1
m=9
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 800 1270 0 0 {name=l115 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 800 1330 0 0 {name=l116 sig_type=std_logic lab=rtop}
C {lab_pin.sym} 760 1300 0 1 {name=l117 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 800 1300 0 0 {name=l118 sig_type=std_logic lab=vdd}
T {x9: 0.4 mA, centre 0.57 to 0.64 V} 740 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1300 0 0 {name=MPU
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1060 1270 0 0 {name=l119 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 1330 0 0 {name=l120 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 1020 1300 0 1 {name=l121 sig_type=std_logic lab=cal_en}
C {lab_pin.sym} 1060 1300 0 0 {name=l122 sig_type=std_logic lab=vdd}
T {holds the mirror off while cal_en is low} 1000 1350 0 0 0.2 0.2 {}
T {Half of the top node against the rref node, both through 4.9 kohm and 1 pF} 0 1480 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 1600 0 0 {name=RDT[3:0]
w=3.2u
l=30u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 0 1570 0 0 {name=l123 sig_type=std_logic lab=rtop,divt[2:0]}
C {lab_pin.sym} 0 1630 0 0 {name=l124 sig_type=std_logic lab=divt[2:0],half}
T {9.8 kohm, 384 um2: its mismatch is not swapped out} -40 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 260 1600 0 0 {name=RDB[3:0]
w=3.2u
l=30u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 260 1570 0 0 {name=l125 sig_type=std_logic lab=half,divb[2:0]}
C {lab_pin.sym} 260 1630 0 0 {name=l126 sig_type=std_logic lab=divb[2:0],vss}
C {sg13g2_pr/rppd.sym} 520 1600 0 0 {name=RIS
w=1u
l=16.8u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 520 1570 0 0 {name=l127 sig_type=std_logic lab=rref}
C {lab_pin.sym} 520 1630 0 0 {name=l128 sig_type=std_logic lab=sensem}
T {4.4 kohm: the rref side sees the divider's 4.9 kohm} 480 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 780 1600 0 0 {name=CSH
model=cap_cmim
w=26u
l=26u
m=1
spiceprefix=X}
C {lab_pin.sym} 780 1570 0 0 {name=l129 sig_type=std_logic lab=half}
C {lab_pin.sym} 780 1630 0 0 {name=l130 sig_type=std_logic lab=vss}
T {1 pF each: equal RC on both inputs, 5 ns} 740 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1040 1600 0 0 {name=CSM
model=cap_cmim
w=26u
l=26u
m=1
spiceprefix=X}
C {lab_pin.sym} 1040 1570 0 0 {name=l131 sig_type=std_logic lab=sensem}
C {lab_pin.sym} 1040 1630 0 0 {name=l132 sig_type=std_logic lab=vss}
T {Input swap} 0 1780 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1900 0 0 {name=MS1
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 20 1870 0 0 {name=l133 sig_type=std_logic lab=sensem}
C {lab_pin.sym} 20 1930 0 0 {name=l134 sig_type=std_logic lab=cp}
C {lab_pin.sym} -20 1900 0 1 {name=l135 sig_type=std_logic lab=swapb}
C {lab_pin.sym} 20 1900 0 0 {name=l136 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1900 0 0 {name=MS2
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 280 1870 0 0 {name=l137 sig_type=std_logic lab=half}
C {lab_pin.sym} 280 1930 0 0 {name=l138 sig_type=std_logic lab=cn}
C {lab_pin.sym} 240 1900 0 1 {name=l139 sig_type=std_logic lab=swapb}
C {lab_pin.sym} 280 1900 0 0 {name=l140 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1900 0 0 {name=MS3
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 540 1870 0 0 {name=l141 sig_type=std_logic lab=half}
C {lab_pin.sym} 540 1930 0 0 {name=l142 sig_type=std_logic lab=cp}
C {lab_pin.sym} 500 1900 0 1 {name=l143 sig_type=std_logic lab=cal_swap}
C {lab_pin.sym} 540 1900 0 0 {name=l144 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 1900 0 0 {name=MS4
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 800 1870 0 0 {name=l145 sig_type=std_logic lab=sensem}
C {lab_pin.sym} 800 1930 0 0 {name=l146 sig_type=std_logic lab=cn}
C {lab_pin.sym} 760 1900 0 1 {name=l147 sig_type=std_logic lab=cal_swap}
C {lab_pin.sym} 800 1900 0 0 {name=l148 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1900 0 0 {name=MIS1N
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1060 1870 0 0 {name=l149 sig_type=std_logic lab=swapb}
C {lab_pin.sym} 1060 1930 0 0 {name=l150 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 1900 0 1 {name=l151 sig_type=std_logic lab=cal_swap}
C {lab_pin.sym} 1060 1900 0 0 {name=l152 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 1900 0 0 {name=MIS1P
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1320 1870 0 0 {name=l153 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1320 1930 0 0 {name=l154 sig_type=std_logic lab=swapb}
C {lab_pin.sym} 1280 1900 0 1 {name=l155 sig_type=std_logic lab=cal_swap}
C {lab_pin.sym} 1320 1900 0 0 {name=l156 sig_type=std_logic lab=vdd}
T {Clock gate: the comparator rests in reset while cal_en is low} 0 2080 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2200 0 0 {name=MG1
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 20 2170 0 0 {name=l157 sig_type=std_logic lab=evalb}
C {lab_pin.sym} 20 2230 0 0 {name=l158 sig_type=std_logic lab=gmid}
C {lab_pin.sym} -20 2200 0 1 {name=l159 sig_type=std_logic lab=cal_clk}
C {lab_pin.sym} 20 2200 0 0 {name=l160 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 2200 0 0 {name=MG2
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 280 2170 0 0 {name=l161 sig_type=std_logic lab=gmid}
C {lab_pin.sym} 280 2230 0 0 {name=l162 sig_type=std_logic lab=vss}
C {lab_pin.sym} 240 2200 0 1 {name=l163 sig_type=std_logic lab=cal_en}
C {lab_pin.sym} 280 2200 0 0 {name=l164 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 2200 0 0 {name=MG3
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 540 2170 0 0 {name=l165 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 2230 0 0 {name=l166 sig_type=std_logic lab=evalb}
C {lab_pin.sym} 500 2200 0 1 {name=l167 sig_type=std_logic lab=cal_clk}
C {lab_pin.sym} 540 2200 0 0 {name=l168 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 2200 0 0 {name=MG4
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 800 2170 0 0 {name=l169 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 800 2230 0 0 {name=l170 sig_type=std_logic lab=evalb}
C {lab_pin.sym} 760 2200 0 1 {name=l171 sig_type=std_logic lab=cal_en}
C {lab_pin.sym} 800 2200 0 0 {name=l172 sig_type=std_logic lab=vdd}
T {Three resistor-loaded stages, gain 90 to 190: the latch sees a large input, and its kickback stays off the sense nodes} 0 2380 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2500 0 0 {name=MA0T
l=1u
w=10u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 20 2470 0 0 {name=l173 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 2530 0 0 {name=l174 sig_type=std_logic lab=a0tail}
C {lab_pin.sym} -20 2500 0 1 {name=l175 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 20 2500 0 0 {name=l176 sig_type=std_logic lab=vdd}
T {one mirror unit, about 45 uA} -40 2550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 2500 0 0 {name=MA0P
l=0.25u
w=16u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 280 2470 0 0 {name=l177 sig_type=std_logic lab=a0tail}
C {lab_pin.sym} 280 2530 0 0 {name=l178 sig_type=std_logic lab=d1p}
C {lab_pin.sym} 240 2500 0 1 {name=l179 sig_type=std_logic lab=cp}
C {lab_pin.sym} 280 2500 0 0 {name=l180 sig_type=std_logic lab=a0tail}
T {4 um2; the swap cancels its offset} 220 2550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 2500 0 0 {name=MA0N
l=0.25u
w=16u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 540 2470 0 0 {name=l181 sig_type=std_logic lab=a0tail}
C {lab_pin.sym} 540 2530 0 0 {name=l182 sig_type=std_logic lab=d1n}
C {lab_pin.sym} 500 2500 0 1 {name=l183 sig_type=std_logic lab=cn}
C {lab_pin.sym} 540 2500 0 0 {name=l184 sig_type=std_logic lab=a0tail}
C {sg13g2_pr/rppd.sym} 780 2500 0 0 {name=RA0P
w=1u
l=57u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 780 2470 0 0 {name=l185 sig_type=std_logic lab=d1p}
C {lab_pin.sym} 780 2530 0 0 {name=l186 sig_type=std_logic lab=vss}
T {15 kohm: gain 5, outputs near 0.35 V} 740 2550 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1040 2500 0 0 {name=RA0N
w=1u
l=57u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1040 2470 0 0 {name=l187 sig_type=std_logic lab=d1n}
C {lab_pin.sym} 1040 2530 0 0 {name=l188 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2720 0 0 {name=MA1T
l=1u
w=10u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 20 2690 0 0 {name=l189 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 2750 0 0 {name=l190 sig_type=std_logic lab=a1tail}
C {lab_pin.sym} -20 2720 0 1 {name=l191 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 20 2720 0 0 {name=l192 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 2720 0 0 {name=MA1P
l=0.25u
w=16u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 280 2690 0 0 {name=l193 sig_type=std_logic lab=a1tail}
C {lab_pin.sym} 280 2750 0 0 {name=l194 sig_type=std_logic lab=d2p}
C {lab_pin.sym} 240 2720 0 1 {name=l195 sig_type=std_logic lab=d1p}
C {lab_pin.sym} 280 2720 0 0 {name=l196 sig_type=std_logic lab=a1tail}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 2720 0 0 {name=MA1N
l=0.25u
w=16u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 540 2690 0 0 {name=l197 sig_type=std_logic lab=a1tail}
C {lab_pin.sym} 540 2750 0 0 {name=l198 sig_type=std_logic lab=d2n}
C {lab_pin.sym} 500 2720 0 1 {name=l199 sig_type=std_logic lab=d1n}
C {lab_pin.sym} 540 2720 0 0 {name=l200 sig_type=std_logic lab=a1tail}
C {sg13g2_pr/rppd.sym} 780 2720 0 0 {name=RA1P
w=1u
l=57u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 780 2690 0 0 {name=l201 sig_type=std_logic lab=d2p}
C {lab_pin.sym} 780 2750 0 0 {name=l202 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 1040 2720 0 0 {name=RA1N
w=1u
l=57u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1040 2690 0 0 {name=l203 sig_type=std_logic lab=d2n}
C {lab_pin.sym} 1040 2750 0 0 {name=l204 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2940 0 0 {name=MA2T
l=1u
w=10u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 20 2910 0 0 {name=l205 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 2970 0 0 {name=l206 sig_type=std_logic lab=a2tail}
C {lab_pin.sym} -20 2940 0 1 {name=l207 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 20 2940 0 0 {name=l208 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 2940 0 0 {name=MA2P
l=0.25u
w=16u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 280 2910 0 0 {name=l209 sig_type=std_logic lab=a2tail}
C {lab_pin.sym} 280 2970 0 0 {name=l210 sig_type=std_logic lab=d3p}
C {lab_pin.sym} 240 2940 0 1 {name=l211 sig_type=std_logic lab=d2p}
C {lab_pin.sym} 280 2940 0 0 {name=l212 sig_type=std_logic lab=a2tail}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 2940 0 0 {name=MA2N
l=0.25u
w=16u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 540 2910 0 0 {name=l213 sig_type=std_logic lab=a2tail}
C {lab_pin.sym} 540 2970 0 0 {name=l214 sig_type=std_logic lab=d3n}
C {lab_pin.sym} 500 2940 0 1 {name=l215 sig_type=std_logic lab=d2n}
C {lab_pin.sym} 540 2940 0 0 {name=l216 sig_type=std_logic lab=a2tail}
C {sg13g2_pr/rppd.sym} 780 2940 0 0 {name=RA2P
w=1u
l=57u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 780 2910 0 0 {name=l217 sig_type=std_logic lab=d3p}
C {lab_pin.sym} 780 2970 0 0 {name=l218 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 1040 2940 0 0 {name=RA2N
w=1u
l=57u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1040 2910 0 0 {name=l219 sig_type=std_logic lab=d3n}
C {lab_pin.sym} 1040 2970 0 0 {name=l220 sig_type=std_logic lab=vss}
T {StrongARM latch with a PMOS pair} 0 3180 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3300 0 0 {name=MCT
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 20 3270 0 0 {name=l221 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 3330 0 0 {name=l222 sig_type=std_logic lab=tail}
C {lab_pin.sym} -20 3300 0 1 {name=l223 sig_type=std_logic lab=evalb}
C {lab_pin.sym} 20 3300 0 0 {name=l224 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 3300 0 0 {name=MC1
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 280 3270 0 0 {name=l225 sig_type=std_logic lab=tail}
C {lab_pin.sym} 280 3330 0 0 {name=l226 sig_type=std_logic lab=xp}
C {lab_pin.sym} 240 3300 0 1 {name=l227 sig_type=std_logic lab=d3n}
C {lab_pin.sym} 280 3300 0 0 {name=l228 sig_type=std_logic lab=tail}
T {op rises first when cp is below cn} 220 3350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 3300 0 0 {name=MC2
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 540 3270 0 0 {name=l229 sig_type=std_logic lab=tail}
C {lab_pin.sym} 540 3330 0 0 {name=l230 sig_type=std_logic lab=xn}
C {lab_pin.sym} 500 3300 0 1 {name=l231 sig_type=std_logic lab=d3p}
C {lab_pin.sym} 540 3300 0 0 {name=l232 sig_type=std_logic lab=tail}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 3300 0 0 {name=MC3
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 800 3270 0 0 {name=l233 sig_type=std_logic lab=xp}
C {lab_pin.sym} 800 3330 0 0 {name=l234 sig_type=std_logic lab=op}
C {lab_pin.sym} 760 3300 0 1 {name=l235 sig_type=std_logic lab=on}
C {lab_pin.sym} 800 3300 0 0 {name=l236 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 3300 0 0 {name=MC4
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1060 3270 0 0 {name=l237 sig_type=std_logic lab=xn}
C {lab_pin.sym} 1060 3330 0 0 {name=l238 sig_type=std_logic lab=on}
C {lab_pin.sym} 1020 3300 0 1 {name=l239 sig_type=std_logic lab=op}
C {lab_pin.sym} 1060 3300 0 0 {name=l240 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 3300 0 0 {name=MC5
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1320 3270 0 0 {name=l241 sig_type=std_logic lab=op}
C {lab_pin.sym} 1320 3330 0 0 {name=l242 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 3300 0 1 {name=l243 sig_type=std_logic lab=on}
C {lab_pin.sym} 1320 3300 0 0 {name=l244 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 3300 0 0 {name=MC6
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1580 3270 0 0 {name=l245 sig_type=std_logic lab=on}
C {lab_pin.sym} 1580 3330 0 0 {name=l246 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1540 3300 0 1 {name=l247 sig_type=std_logic lab=op}
C {lab_pin.sym} 1580 3300 0 0 {name=l248 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3520 0 0 {name=MR1
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 20 3490 0 0 {name=l249 sig_type=std_logic lab=op}
C {lab_pin.sym} 20 3550 0 0 {name=l250 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 3520 0 1 {name=l251 sig_type=std_logic lab=evalb}
C {lab_pin.sym} 20 3520 0 0 {name=l252 sig_type=std_logic lab=vss}
T {reset to vss} -40 3570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 3520 0 0 {name=MR2
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 280 3490 0 0 {name=l253 sig_type=std_logic lab=on}
C {lab_pin.sym} 280 3550 0 0 {name=l254 sig_type=std_logic lab=vss}
C {lab_pin.sym} 240 3520 0 1 {name=l255 sig_type=std_logic lab=evalb}
C {lab_pin.sym} 280 3520 0 0 {name=l256 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 3520 0 0 {name=MR3
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 540 3490 0 0 {name=l257 sig_type=std_logic lab=xp}
C {lab_pin.sym} 540 3550 0 0 {name=l258 sig_type=std_logic lab=vss}
C {lab_pin.sym} 500 3520 0 1 {name=l259 sig_type=std_logic lab=evalb}
C {lab_pin.sym} 540 3520 0 0 {name=l260 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 3520 0 0 {name=MR4
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 800 3490 0 0 {name=l261 sig_type=std_logic lab=xn}
C {lab_pin.sym} 800 3550 0 0 {name=l262 sig_type=std_logic lab=vss}
C {lab_pin.sym} 760 3520 0 1 {name=l263 sig_type=std_logic lab=evalb}
C {lab_pin.sym} 800 3520 0 0 {name=l264 sig_type=std_logic lab=vss}
T {Inverters on op and on, NAND latch, output buffer} 0 3680 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3800 0 0 {name=MB1N
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 20 3770 0 0 {name=l265 sig_type=std_logic lab=opb}
C {lab_pin.sym} 20 3830 0 0 {name=l266 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 3800 0 1 {name=l267 sig_type=std_logic lab=op}
C {lab_pin.sym} 20 3800 0 0 {name=l268 sig_type=std_logic lab=vss}
T {equal loads on op and on whatever the latch holds, so no decision history} -40 3850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 3800 0 0 {name=MB1P
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 280 3770 0 0 {name=l269 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 3830 0 0 {name=l270 sig_type=std_logic lab=opb}
C {lab_pin.sym} 240 3800 0 1 {name=l271 sig_type=std_logic lab=op}
C {lab_pin.sym} 280 3800 0 0 {name=l272 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 3800 0 0 {name=MB2N
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 540 3770 0 0 {name=l273 sig_type=std_logic lab=onb}
C {lab_pin.sym} 540 3830 0 0 {name=l274 sig_type=std_logic lab=vss}
C {lab_pin.sym} 500 3800 0 1 {name=l275 sig_type=std_logic lab=on}
C {lab_pin.sym} 540 3800 0 0 {name=l276 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 3800 0 0 {name=MB2P
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 800 3770 0 0 {name=l277 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 800 3830 0 0 {name=l278 sig_type=std_logic lab=onb}
C {lab_pin.sym} 760 3800 0 1 {name=l279 sig_type=std_logic lab=on}
C {lab_pin.sym} 800 3800 0 0 {name=l280 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 4020 0 0 {name=ML1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 20 3990 0 0 {name=l281 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 4050 0 0 {name=l282 sig_type=std_logic lab=q}
C {lab_pin.sym} -20 4020 0 1 {name=l283 sig_type=std_logic lab=opb}
C {lab_pin.sym} 20 4020 0 0 {name=l284 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 4020 0 0 {name=ML2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 280 3990 0 0 {name=l285 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 4050 0 0 {name=l286 sig_type=std_logic lab=q}
C {lab_pin.sym} 240 4020 0 1 {name=l287 sig_type=std_logic lab=qb}
C {lab_pin.sym} 280 4020 0 0 {name=l288 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 4020 0 0 {name=ML3
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 540 3990 0 0 {name=l289 sig_type=std_logic lab=q}
C {lab_pin.sym} 540 4050 0 0 {name=l290 sig_type=std_logic lab=lq1}
C {lab_pin.sym} 500 4020 0 1 {name=l291 sig_type=std_logic lab=opb}
C {lab_pin.sym} 540 4020 0 0 {name=l292 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 4020 0 0 {name=ML4
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 800 3990 0 0 {name=l293 sig_type=std_logic lab=lq1}
C {lab_pin.sym} 800 4050 0 0 {name=l294 sig_type=std_logic lab=vss}
C {lab_pin.sym} 760 4020 0 1 {name=l295 sig_type=std_logic lab=qb}
C {lab_pin.sym} 800 4020 0 0 {name=l296 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 4020 0 0 {name=ML5
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1060 3990 0 0 {name=l297 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 4050 0 0 {name=l298 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1020 4020 0 1 {name=l299 sig_type=std_logic lab=onb}
C {lab_pin.sym} 1060 4020 0 0 {name=l300 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 4020 0 0 {name=ML6
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1320 3990 0 0 {name=l301 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1320 4050 0 0 {name=l302 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1280 4020 0 1 {name=l303 sig_type=std_logic lab=q}
C {lab_pin.sym} 1320 4020 0 0 {name=l304 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 4020 0 0 {name=ML7
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1580 3990 0 0 {name=l305 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1580 4050 0 0 {name=l306 sig_type=std_logic lab=lq2}
C {lab_pin.sym} 1540 4020 0 1 {name=l307 sig_type=std_logic lab=onb}
C {lab_pin.sym} 1580 4020 0 0 {name=l308 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 4020 0 0 {name=ML8
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1840 3990 0 0 {name=l309 sig_type=std_logic lab=lq2}
C {lab_pin.sym} 1840 4050 0 0 {name=l310 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1800 4020 0 1 {name=l311 sig_type=std_logic lab=q}
C {lab_pin.sym} 1840 4020 0 0 {name=l312 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 4240 0 0 {name=MO1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 20 4210 0 0 {name=l313 sig_type=std_logic lab=cal_out}
C {lab_pin.sym} 20 4270 0 0 {name=l314 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 4240 0 1 {name=l315 sig_type=std_logic lab=qb}
C {lab_pin.sym} 20 4240 0 0 {name=l316 sig_type=std_logic lab=vss}
T {cal_out is q, buffered} -40 4290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 4240 0 0 {name=MO2
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 280 4210 0 0 {name=l317 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 4270 0 0 {name=l318 sig_type=std_logic lab=cal_out}
C {lab_pin.sym} 240 4240 0 1 {name=l319 sig_type=std_logic lab=qb}
C {lab_pin.sym} 280 4240 0 0 {name=l320 sig_type=std_logic lab=vdd}
