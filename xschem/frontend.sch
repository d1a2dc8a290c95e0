v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=inp}
C {iopin.sym} -300 30 0 0 {name=p2 lab=inn}
C {ipin.sym} -300 60 0 0 {name=p3 lab=trim0}
C {ipin.sym} -300 90 0 0 {name=p4 lab=trim1}
C {ipin.sym} -300 120 0 0 {name=p5 lab=trim2}
C {ipin.sym} -300 150 0 0 {name=p6 lab=trim3}
C {ipin.sym} -300 180 0 0 {name=p7 lab=trim4}
C {opin.sym} -300 210 0 0 {name=p8 lab=outp}
C {opin.sym} -300 240 0 0 {name=p9 lab=outn}
C {ipin.sym} -300 270 0 0 {name=p10 lab=nbias}
C {ipin.sym} -300 300 0 0 {name=p11 lab=pbias}
C {iopin.sym} -300 330 0 0 {name=p12 lab=vdd}
C {iopin.sym} -300 360 0 0 {name=p13 lab=vss}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=RF
w=4u
l=1.48u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=inp}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=inn}
T {fixed leg, 113 ohm: 0.88 of 100 ohm's conductance, so code 0 stays above 100 ohm at the lowest rppd} -40 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 260 0 0 0 {name=RL0A
w=1u
l=22.63u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 260 -30 0 0 {name=l3 sig_type=std_logic lab=inp}
C {lab_pin.sym} 260 30 0 0 {name=l4 sig_type=std_logic lab=leg0a}
T {leg 0: 12k with its gate, one LSB of 8.3e-5 S; 31 LSB span rppd from 0.89 to 1.12 and the gates' spread} 220 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 0 0 0 {name=MT0N
l=0.13u
w=16.4u
ng=5
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 540 -30 0 0 {name=l5 sig_type=std_logic lab=leg0a}
C {lab_pin.sym} 500 0 0 1 {name=l6 sig_type=std_logic lab=trim0}
C {lab_pin.sym} 540 30 0 0 {name=l7 sig_type=std_logic lab=leg0b}
C {lab_pin.sym} 540 0 0 0 {name=l8 sig_type=std_logic lab=vss}
T {W: 10% of the leg at ss, -40 C, 1.14 V, 0.6 V cm; 3.28 um fingers} 480 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 0 0 0 {name=MT0P
l=0.13u
w=16.4u
ng=5
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l9 sig_type=std_logic lab=leg0a}
C {lab_pin.sym} 760 0 0 1 {name=l10 sig_type=std_logic lab=trimb0}
C {lab_pin.sym} 800 30 0 0 {name=l11 sig_type=std_logic lab=leg0b}
C {lab_pin.sym} 800 0 0 0 {name=l12 sig_type=std_logic lab=leg0a}
C {sg13g2_pr/rppd.sym} 1040 0 0 0 {name=RL0B
w=1u
l=22.63u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1040 -30 0 0 {name=l13 sig_type=std_logic lab=leg0b}
C {lab_pin.sym} 1040 30 0 0 {name=l14 sig_type=std_logic lab=inn}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 0 0 0 {name=MI0N
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 0 {name=l15 sig_type=std_logic lab=trimb0}
C {lab_pin.sym} 1280 0 0 1 {name=l16 sig_type=std_logic lab=trim0}
C {lab_pin.sym} 1320 30 0 0 {name=l17 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 0 0 0 {name=l18 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 0 0 0 {name=MI0P
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1580 -30 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1540 0 0 1 {name=l20 sig_type=std_logic lab=trim0}
C {lab_pin.sym} 1580 30 0 0 {name=l21 sig_type=std_logic lab=trimb0}
C {lab_pin.sym} 1580 0 0 0 {name=l22 sig_type=std_logic lab=vdd}
C {sg13g2_pr/rppd.sym} 1820 0 0 0 {name=RL1A
w=1u
l=11.23u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1820 -30 0 0 {name=l23 sig_type=std_logic lab=inp}
C {lab_pin.sym} 1820 30 0 0 {name=l24 sig_type=std_logic lab=leg1a}
T {leg 1: twice leg 0} 1780 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 220 0 0 {name=MT1N
l=0.13u
w=32.8u
ng=10
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 20 190 0 0 {name=l25 sig_type=std_logic lab=leg1a}
C {lab_pin.sym} -20 220 0 1 {name=l26 sig_type=std_logic lab=trim1}
C {lab_pin.sym} 20 250 0 0 {name=l27 sig_type=std_logic lab=leg1b}
C {lab_pin.sym} 20 220 0 0 {name=l28 sig_type=std_logic lab=vss}
T {W: 2 x leg 0 gate} -40 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 220 0 0 {name=MT1P
l=0.13u
w=32.8u
ng=10
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 280 190 0 0 {name=l29 sig_type=std_logic lab=leg1a}
C {lab_pin.sym} 240 220 0 1 {name=l30 sig_type=std_logic lab=trimb1}
C {lab_pin.sym} 280 250 0 0 {name=l31 sig_type=std_logic lab=leg1b}
C {lab_pin.sym} 280 220 0 0 {name=l32 sig_type=std_logic lab=leg1a}
C {sg13g2_pr/rppd.sym} 520 220 0 0 {name=RL1B
w=1u
l=11.23u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 520 190 0 0 {name=l33 sig_type=std_logic lab=leg1b}
C {lab_pin.sym} 520 250 0 0 {name=l34 sig_type=std_logic lab=inn}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 220 0 0 {name=MI1N
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 800 190 0 0 {name=l35 sig_type=std_logic lab=trimb1}
C {lab_pin.sym} 760 220 0 1 {name=l36 sig_type=std_logic lab=trim1}
C {lab_pin.sym} 800 250 0 0 {name=l37 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 220 0 0 {name=l38 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 220 0 0 {name=MI1P
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1060 190 0 0 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 220 0 1 {name=l40 sig_type=std_logic lab=trim1}
C {lab_pin.sym} 1060 250 0 0 {name=l41 sig_type=std_logic lab=trimb1}
C {lab_pin.sym} 1060 220 0 0 {name=l42 sig_type=std_logic lab=vdd}
C {sg13g2_pr/rppd.sym} 1300 220 0 0 {name=RL2A
w=1u
l=5.46u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1300 190 0 0 {name=l43 sig_type=std_logic lab=inp}
C {lab_pin.sym} 1300 250 0 0 {name=l44 sig_type=std_logic lab=leg2a}
T {leg 2} 1260 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 220 0 0 {name=MT2N
l=0.13u
w=65.6u
ng=20
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1580 190 0 0 {name=l45 sig_type=std_logic lab=leg2a}
C {lab_pin.sym} 1540 220 0 1 {name=l46 sig_type=std_logic lab=trim2}
C {lab_pin.sym} 1580 250 0 0 {name=l47 sig_type=std_logic lab=leg2b}
C {lab_pin.sym} 1580 220 0 0 {name=l48 sig_type=std_logic lab=vss}
T {W: 4 x leg 0 gate} 1520 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 220 0 0 {name=MT2P
l=0.13u
w=65.6u
ng=20
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1840 190 0 0 {name=l49 sig_type=std_logic lab=leg2a}
C {lab_pin.sym} 1800 220 0 1 {name=l50 sig_type=std_logic lab=trimb2}
C {lab_pin.sym} 1840 250 0 0 {name=l51 sig_type=std_logic lab=leg2b}
C {lab_pin.sym} 1840 220 0 0 {name=l52 sig_type=std_logic lab=leg2a}
C {sg13g2_pr/rppd.sym} 0 440 0 0 {name=RL2B
w=1u
l=5.46u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 0 410 0 0 {name=l53 sig_type=std_logic lab=leg2b}
C {lab_pin.sym} 0 470 0 0 {name=l54 sig_type=std_logic lab=inn}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 440 0 0 {name=MI2N
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 280 410 0 0 {name=l55 sig_type=std_logic lab=trimb2}
C {lab_pin.sym} 240 440 0 1 {name=l56 sig_type=std_logic lab=trim2}
C {lab_pin.sym} 280 470 0 0 {name=l57 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 440 0 0 {name=l58 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 440 0 0 {name=MI2P
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 540 410 0 0 {name=l59 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 500 440 0 1 {name=l60 sig_type=std_logic lab=trim2}
C {lab_pin.sym} 540 470 0 0 {name=l61 sig_type=std_logic lab=trimb2}
C {lab_pin.sym} 540 440 0 0 {name=l62 sig_type=std_logic lab=vdd}
C {sg13g2_pr/rppd.sym} 780 440 0 0 {name=RL3A
w=1u
l=2.6u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 780 410 0 0 {name=l63 sig_type=std_logic lab=inp}
C {lab_pin.sym} 780 470 0 0 {name=l64 sig_type=std_logic lab=leg3a}
T {leg 3} 740 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 440 0 0 {name=MT3N
l=0.13u
w=131.2u
ng=40
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1060 410 0 0 {name=l65 sig_type=std_logic lab=leg3a}
C {lab_pin.sym} 1020 440 0 1 {name=l66 sig_type=std_logic lab=trim3}
C {lab_pin.sym} 1060 470 0 0 {name=l67 sig_type=std_logic lab=leg3b}
C {lab_pin.sym} 1060 440 0 0 {name=l68 sig_type=std_logic lab=vss}
T {W: 8 x leg 0 gate} 1000 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 440 0 0 {name=MT3P
l=0.13u
w=131.2u
ng=40
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1320 410 0 0 {name=l69 sig_type=std_logic lab=leg3a}
C {lab_pin.sym} 1280 440 0 1 {name=l70 sig_type=std_logic lab=trimb3}
C {lab_pin.sym} 1320 470 0 0 {name=l71 sig_type=std_logic lab=leg3b}
C {lab_pin.sym} 1320 440 0 0 {name=l72 sig_type=std_logic lab=leg3a}
C {sg13g2_pr/rppd.sym} 1560 440 0 0 {name=RL3B
w=1u
l=2.6u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1560 410 0 0 {name=l73 sig_type=std_logic lab=leg3b}
C {lab_pin.sym} 1560 470 0 0 {name=l74 sig_type=std_logic lab=inn}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 440 0 0 {name=MI3N
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1840 410 0 0 {name=l75 sig_type=std_logic lab=trimb3}
C {lab_pin.sym} 1800 440 0 1 {name=l76 sig_type=std_logic lab=trim3}
C {lab_pin.sym} 1840 470 0 0 {name=l77 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1840 440 0 0 {name=l78 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 660 0 0 {name=MI3P
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 20 630 0 0 {name=l79 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 660 0 1 {name=l80 sig_type=std_logic lab=trim3}
C {lab_pin.sym} 20 690 0 0 {name=l81 sig_type=std_logic lab=trimb3}
C {lab_pin.sym} 20 660 0 0 {name=l82 sig_type=std_logic lab=vdd}
C {sg13g2_pr/rppd.sym} 260 660 0 0 {name=RL4A
w=2u
l=2.59u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 260 630 0 0 {name=l83 sig_type=std_logic lab=inp}
C {lab_pin.sym} 260 690 0 0 {name=l84 sig_type=std_logic lab=leg4a}
T {leg 4, on at code 16} 220 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 660 0 0 {name=MT4N
l=0.13u
w=262.4u
ng=80
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 540 630 0 0 {name=l85 sig_type=std_logic lab=leg4a}
C {lab_pin.sym} 500 660 0 1 {name=l86 sig_type=std_logic lab=trim4}
C {lab_pin.sym} 540 690 0 0 {name=l87 sig_type=std_logic lab=leg4b}
C {lab_pin.sym} 540 660 0 0 {name=l88 sig_type=std_logic lab=vss}
T {W: 16 x leg 0 gate} 480 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 660 0 0 {name=MT4P
l=0.13u
w=262.4u
ng=80
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 800 630 0 0 {name=l89 sig_type=std_logic lab=leg4a}
C {lab_pin.sym} 760 660 0 1 {name=l90 sig_type=std_logic lab=trimb4}
C {lab_pin.sym} 800 690 0 0 {name=l91 sig_type=std_logic lab=leg4b}
C {lab_pin.sym} 800 660 0 0 {name=l92 sig_type=std_logic lab=leg4a}
C {sg13g2_pr/rppd.sym} 1040 660 0 0 {name=RL4B
w=2u
l=2.59u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1040 630 0 0 {name=l93 sig_type=std_logic lab=leg4b}
C {lab_pin.sym} 1040 690 0 0 {name=l94 sig_type=std_logic lab=inn}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 660 0 0 {name=MI4N
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1320 630 0 0 {name=l95 sig_type=std_logic lab=trimb4}
C {lab_pin.sym} 1280 660 0 1 {name=l96 sig_type=std_logic lab=trim4}
C {lab_pin.sym} 1320 690 0 0 {name=l97 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 660 0 0 {name=l98 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 660 0 0 {name=MI4P
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1580 630 0 0 {name=l99 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1540 660 0 1 {name=l100 sig_type=std_logic lab=trim4}
C {lab_pin.sym} 1580 690 0 0 {name=l101 sig_type=std_logic lab=trimb4}
C {lab_pin.sym} 1580 660 0 0 {name=l102 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 660 0 0 {name=MN1
l=0.25u
w=42u
ng=7
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1840 630 0 0 {name=l103 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1800 660 0 1 {name=l104 sig_type=std_logic lab=inp}
C {lab_pin.sym} 1840 690 0 0 {name=l105 sig_type=std_logic lab=sn1}
C {lab_pin.sym} 1840 660 0 0 {name=l106 sig_type=std_logic lab=vss}
T {W/L and area traded against the pad's capacitance, offset still in budget; L 0.25 for dL matching and output resistance at 1.0 V cm} 1780 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 880 0 0 {name=MN2
l=0.25u
w=42u
ng=7
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 20 850 0 0 {name=l107 sig_type=std_logic lab=outp}
C {lab_pin.sym} -20 880 0 1 {name=l108 sig_type=std_logic lab=inn}
C {lab_pin.sym} 20 910 0 0 {name=l109 sig_type=std_logic lab=sn2}
C {lab_pin.sym} 20 880 0 0 {name=l110 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 260 880 0 0 {name=RDN
w=2u
l=0.9u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 260 850 0 0 {name=l111 sig_type=std_logic lab=sn1}
C {lab_pin.sym} 260 910 0 0 {name=l112 sig_type=std_logic lab=sn2}
T {165 ohm between split tails: keeps the NMOS pair linear where it shares the current at mid common mode} 220 930 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 880 0 0 {name=CDN1
model=cap_cmim
w=16u
l=16u
m=1
spiceprefix=X}
C {lab_pin.sym} 520 850 0 0 {name=l113 sig_type=std_logic lab=sn1}
C {lab_pin.sym} 520 910 0 0 {name=l114 sig_type=std_logic lab=sn2}
T {zero near 1.3 GHz, which leaves less of Cgs on the pads; two caps turned for symmetry} 480 930 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 780 880 0 0 {name=CDN2
model=cap_cmim
w=16u
l=16u
m=1
spiceprefix=X}
C {lab_pin.sym} 780 850 0 0 {name=l115 sig_type=std_logic lab=sn2}
C {lab_pin.sym} 780 910 0 0 {name=l116 sig_type=std_logic lab=sn1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 880 0 0 {name=MTN1
l=0.5u
w=20u
ng=2
m=10
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1060 850 0 0 {name=l117 sig_type=std_logic lab=sn1}
C {lab_pin.sym} 1020 880 0 1 {name=l118 sig_type=std_logic lab=nsw}
C {lab_pin.sym} 1060 910 0 0 {name=l119 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 880 0 0 {name=l120 sig_type=std_logic lab=vss}
T {0.5 mA a side once the switch takes the PMOS tails; W/L 400 for a 0.17 V Vdsat} 1000 930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 880 0 0 {name=MTN2
l=0.5u
w=20u
ng=2
m=10
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1320 850 0 0 {name=l121 sig_type=std_logic lab=sn2}
C {lab_pin.sym} 1280 880 0 1 {name=l122 sig_type=std_logic lab=nsw}
C {lab_pin.sym} 1320 910 0 0 {name=l123 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 880 0 0 {name=l124 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 880 0 0 {name=MP1
l=0.15u
w=80u
ng=10
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1580 850 0 0 {name=l125 sig_type=std_logic lab=sp1}
C {lab_pin.sym} 1540 880 0 1 {name=l126 sig_type=std_logic lab=inp}
C {lab_pin.sym} 1580 910 0 0 {name=l127 sig_type=std_logic lab=yn}
C {lab_pin.sym} 1580 880 0 0 {name=l128 sig_type=std_logic lab=sp1}
T {W/L: 0.5 mA in moderate inversion; area traded against the pad's capacitance, offset still in budget; bodies on own sources lower Vth near 0.6 V} 1520 930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 880 0 0 {name=MP2
l=0.15u
w=80u
ng=10
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1840 850 0 0 {name=l129 sig_type=std_logic lab=sp2}
C {lab_pin.sym} 1800 880 0 1 {name=l130 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1840 910 0 0 {name=l131 sig_type=std_logic lab=yp}
C {lab_pin.sym} 1840 880 0 0 {name=l132 sig_type=std_logic lab=sp2}
C {sg13g2_pr/rppd.sym} 0 1100 0 0 {name=RDP
w=4u
l=0.6u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 0 1070 0 0 {name=l133 sig_type=std_logic lab=sp1}
C {lab_pin.sym} 0 1130 0 0 {name=l134 sig_type=std_logic lab=spm}
T {two 53 ohm halves between split tails, switch at the centre} -40 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 260 1100 0 0 {name=CDP1
model=cap_cmim
w=16u
l=16u
m=1
spiceprefix=X}
C {lab_pin.sym} 260 1070 0 0 {name=l135 sig_type=std_logic lab=sp1}
C {lab_pin.sym} 260 1130 0 0 {name=l136 sig_type=std_logic lab=sp2}
T {zero for the folded path} 220 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 1100 0 0 {name=CDP2
model=cap_cmim
w=16u
l=16u
m=1
spiceprefix=X}
C {lab_pin.sym} 520 1070 0 0 {name=l137 sig_type=std_logic lab=sp2}
C {lab_pin.sym} 520 1130 0 0 {name=l138 sig_type=std_logic lab=sp1}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 1100 0 0 {name=MTP1
l=0.5u
w=80u
ng=8
m=10
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 800 1070 0 0 {name=l139 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 760 1100 0 1 {name=l140 sig_type=std_logic lab=ptail}
C {lab_pin.sym} 800 1130 0 0 {name=l141 sig_type=std_logic lab=sp1}
C {lab_pin.sym} 800 1100 0 0 {name=l142 sig_type=std_logic lab=vdd}
T {0.5 mA a side; an eighth of the pbias unit's density for a 0.16 V Vdsat} 740 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1100 0 0 {name=MTP2
l=0.5u
w=80u
ng=8
m=10
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1060 1070 0 0 {name=l143 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 1100 0 1 {name=l144 sig_type=std_logic lab=ptail}
C {lab_pin.sym} 1060 1130 0 0 {name=l145 sig_type=std_logic lab=sp2}
C {lab_pin.sym} 1060 1100 0 0 {name=l146 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1100 0 0 {name=MK1
l=0.8u
w=144u
ng=16
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1320 1070 0 0 {name=l147 sig_type=std_logic lab=yn}
C {lab_pin.sym} 1280 1100 0 1 {name=l148 sig_type=std_logic lab=vcmfb}
C {lab_pin.sym} 1320 1130 0 0 {name=l149 sig_type=std_logic lab=kn}
C {lab_pin.sym} 1320 1100 0 0 {name=l150 sig_type=std_logic lab=vss}
T {fold sinks, 0.08 to 1.3 mA set by the CMFB (1.3 mA at ff, -40 C, 0.2 V); wide for saturation at the top of that range} 1260 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1100 0 0 {name=MK2
l=0.8u
w=144u
ng=16
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1580 1070 0 0 {name=l151 sig_type=std_logic lab=yp}
C {lab_pin.sym} 1540 1100 0 1 {name=l152 sig_type=std_logic lab=vcmfb}
C {lab_pin.sym} 1580 1130 0 0 {name=l153 sig_type=std_logic lab=kp}
C {lab_pin.sym} 1580 1100 0 0 {name=l154 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 1820 1100 0 0 {name=RK1
w=8u
l=2.5u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1820 1070 0 0 {name=l155 sig_type=std_logic lab=kn}
C {lab_pin.sym} 1820 1130 0 0 {name=l156 sig_type=std_logic lab=vss}
T {88 ohm, 20 um2: cuts sink mismatch at 0.2 V cm} 1780 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1320 0 0 {name=RK2
w=8u
l=2.5u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 0 1290 0 0 {name=l157 sig_type=std_logic lab=kp}
C {lab_pin.sym} 0 1350 0 0 {name=l158 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1320 0 0 {name=MC1
l=0.13u
w=24u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 280 1290 0 0 {name=l159 sig_type=std_logic lab=outn}
C {lab_pin.sym} 240 1320 0 1 {name=l160 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 280 1350 0 0 {name=l161 sig_type=std_logic lab=yn}
C {lab_pin.sym} 280 1320 0 0 {name=l162 sig_type=std_logic lab=vss}
T {cascode, Y at 0.40 to 0.49 V at 0.2 V. With vcas near vdd at 1.0 V, Y rises to 0.72 V and MC1 is up to 77 mV in triode at 105 C} 220 1370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1320 0 0 {name=MC2
l=0.13u
w=24u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 540 1290 0 0 {name=l163 sig_type=std_logic lab=outp}
C {lab_pin.sym} 500 1320 0 1 {name=l164 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 540 1350 0 0 {name=l165 sig_type=std_logic lab=yp}
C {lab_pin.sym} 540 1320 0 0 {name=l166 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 780 1320 0 0 {name=RLP
w=4u
l=8.95u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 780 1290 0 0 {name=l167 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 1350 0 0 {name=l168 sig_type=std_logic lab=outp}
T {600 ohm loads: DC gain 1.6 to 2.4 over the corners and 0.2 to 1.0 V (1.2 in the handover dip at ss, -40 C, 0.4 V). -3 dB at 1.0 to 1.5 GHz into the CTLE at boost 7, whose input is about 200 fF} 740 1370 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1040 1320 0 0 {name=RLN
w=4u
l=8.95u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1040 1290 0 0 {name=l169 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1040 1350 0 0 {name=l170 sig_type=std_logic lab=outn}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 1320 0 0 {name=MB1
l=0.5u
w=10u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1320 1290 0 0 {name=l171 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 1320 0 1 {name=l172 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1320 1350 0 0 {name=l173 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 1320 1320 0 0 {name=l174 sig_type=std_logic lab=vdd}
T {one pbias unit, in triode at every corner and common mode, because the follower asks for a vcas near the supply. vcas sits 0 to 0.27 V under vdd. MB1 comes to the edge of saturation (49 uA) only at ff, 105 C and 0.2 V, where the window is narrowest, and at ss and -40 C it passes almost nothing and vcas sits at vdd} 1260 1370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 1320 0 0 {name=MPF
l=0.18u
w=32u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1580 1290 0 0 {name=l175 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 1540 1320 0 1 {name=l176 sig_type=std_logic lab=spm}
C {lab_pin.sym} 1580 1350 0 0 {name=l177 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 1320 0 0 {name=l178 sig_type=std_logic lab=vcas}
T {follower on the PMOS pair's sources: at 0.2 V the fold node sits 0.25 V under them at ff, 105 C and up to 0.39 V under at ss, -40 C, where MB1 starves the follower; W splits the window at ff, 105 C between pair and sink} 1520 1370 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1540 0 0 {name=CB1
model=cap_cmim
w=10u
l=10u
m=1
spiceprefix=X}
C {lab_pin.sym} 0 1510 0 0 {name=l181 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 0 1570 0 0 {name=l182 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 260 1540 0 0 {name=RSP
w=0.5u
l=20u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 260 1510 0 0 {name=l183 sig_type=std_logic lab=outp}
C {lab_pin.sym} 260 1570 0 0 {name=l184 sig_type=std_logic lab=ocm}
T {output cm sense, 10.4k each} 220 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 1540 0 0 {name=RSN
w=0.5u
l=20u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 520 1510 0 0 {name=l185 sig_type=std_logic lab=outn}
C {lab_pin.sym} 520 1570 0 0 {name=l186 sig_type=std_logic lab=ocm}
C {sg13g2_pr/rppd.sym} 780 1540 0 0 {name=RR1
w=0.5u
l=41u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 780 1510 0 0 {name=l187 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 1570 0 0 {name=l188 sig_type=std_logic lab=vref}
T {vref 0.66 vdd, 0.75 to 0.83 V} 740 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1040 1540 0 0 {name=RR2
w=0.5u
l=40u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1040 1510 0 0 {name=l189 sig_type=std_logic lab=vref}
C {lab_pin.sym} 1040 1570 0 0 {name=l190 sig_type=std_logic lab=vrefm}
C {sg13g2_pr/rppd.sym} 1300 1540 0 0 {name=RR3
w=0.5u
l=40u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1300 1510 0 0 {name=l191 sig_type=std_logic lab=vrefm}
C {lab_pin.sym} 1300 1570 0 0 {name=l192 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1540 0 0 {name=MF1
l=0.5u
w=8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1580 1510 0 0 {name=l193 sig_type=std_logic lab=cmd}
C {lab_pin.sym} 1540 1540 0 1 {name=l194 sig_type=std_logic lab=ocm}
C {lab_pin.sym} 1580 1570 0 0 {name=l195 sig_type=std_logic lab=cmt}
C {lab_pin.sym} 1580 1540 0 0 {name=l196 sig_type=std_logic lab=vss}
T {CMFB error amp, symmetric OTA} 1520 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 1540 0 0 {name=MF2
l=0.5u
w=8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1840 1510 0 0 {name=l197 sig_type=std_logic lab=cmr}
C {lab_pin.sym} 1800 1540 0 1 {name=l198 sig_type=std_logic lab=vref}
C {lab_pin.sym} 1840 1570 0 0 {name=l199 sig_type=std_logic lab=cmt}
C {lab_pin.sym} 1840 1540 0 0 {name=l200 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1760 0 0 {name=MF5
l=0.5u
w=5u
ng=1
m=2
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 20 1730 0 0 {name=l201 sig_type=std_logic lab=cmt}
C {lab_pin.sym} -20 1760 0 1 {name=l202 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 20 1790 0 0 {name=l203 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1760 0 0 {name=l204 sig_type=std_logic lab=vss}
T {2 nbias units} -40 1810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 1760 0 0 {name=MF3
l=0.6u
w=20u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 280 1730 0 0 {name=l205 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 240 1760 0 1 {name=l206 sig_type=std_logic lab=cmd}
C {lab_pin.sym} 280 1790 0 0 {name=l207 sig_type=std_logic lab=cmd}
C {lab_pin.sym} 280 1760 0 0 {name=l208 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1760 0 0 {name=MF4
l=0.6u
w=20u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 540 1730 0 0 {name=l209 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 500 1760 0 1 {name=l210 sig_type=std_logic lab=cmd}
C {lab_pin.sym} 540 1790 0 0 {name=l211 sig_type=std_logic lab=vcmfb}
C {lab_pin.sym} 540 1760 0 0 {name=l212 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 1760 0 0 {name=MF6
l=0.6u
w=20u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 800 1730 0 0 {name=l213 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 760 1760 0 1 {name=l214 sig_type=std_logic lab=cmr}
C {lab_pin.sym} 800 1790 0 0 {name=l215 sig_type=std_logic lab=cmr}
C {lab_pin.sym} 800 1760 0 0 {name=l216 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1760 0 0 {name=MF7
l=0.6u
w=20u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1060 1730 0 0 {name=l217 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 1760 0 1 {name=l218 sig_type=std_logic lab=cmr}
C {lab_pin.sym} 1060 1790 0 0 {name=l219 sig_type=std_logic lab=cmm}
C {lab_pin.sym} 1060 1760 0 0 {name=l220 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1760 0 0 {name=MF8
l=2u
w=32u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1320 1730 0 0 {name=l221 sig_type=std_logic lab=cmm}
C {lab_pin.sym} 1280 1760 0 1 {name=l222 sig_type=std_logic lab=cmm}
C {lab_pin.sym} 1320 1790 0 0 {name=l223 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 1760 0 0 {name=l224 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1760 0 0 {name=MF9
l=2u
w=32u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1580 1730 0 0 {name=l225 sig_type=std_logic lab=vcmfb}
C {lab_pin.sym} 1540 1760 0 1 {name=l226 sig_type=std_logic lab=cmm}
C {lab_pin.sym} 1580 1790 0 0 {name=l227 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 1760 0 0 {name=l228 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1820 1760 0 0 {name=CF1
model=cap_cmim
w=40u
l=40u
m=1
spiceprefix=X}
C {lab_pin.sym} 1820 1730 0 0 {name=l229 sig_type=std_logic lab=vcmfb}
C {lab_pin.sym} 1820 1790 0 0 {name=l230 sig_type=std_logic lab=vss}
T {40 um square: CMFB dominant pole} 1780 1810 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1980 0 0 {name=RDP2
w=4u
l=0.6u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 0 1950 0 0 {name=l265 sig_type=std_logic lab=spm}
C {lab_pin.sym} 0 2010 0 0 {name=l266 sig_type=std_logic lab=sp2}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1980 0 0 {name=MPB
l=0.5u
w=5u
ng=1
m=2
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 280 1950 0 0 {name=l231 sig_type=std_logic lab=pbd}
C {lab_pin.sym} 240 1980 0 1 {name=l232 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 280 2010 0 0 {name=l233 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 1980 0 0 {name=l234 sig_type=std_logic lab=vss}
T {2 nbias units into the tail diode, drain held near their gate by MX} 220 2030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1980 0 0 {name=MPD
l=0.5u
w=80u
ng=8
m=2
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 540 1950 0 0 {name=l235 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 500 1980 0 1 {name=l236 sig_type=std_logic lab=ptail}
C {lab_pin.sym} 540 2010 0 0 {name=l237 sig_type=std_logic lab=ptail}
C {lab_pin.sym} 540 1980 0 0 {name=l238 sig_type=std_logic lab=vdd}
T {tail diode, 1:5 to each tail} 480 2030 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 780 1980 0 0 {name=CPT
model=cap_cmim
w=20u
l=20u
m=1
spiceprefix=X}
C {lab_pin.sym} 780 1950 0 0 {name=l239 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 2010 0 0 {name=l240 sig_type=std_logic lab=ptail}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1980 0 0 {name=MSW
l=0.18u
w=128u
ng=16
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1060 1950 0 0 {name=l241 sig_type=std_logic lab=spm}
C {lab_pin.sym} 1020 1980 0 1 {name=l242 sig_type=std_logic lab=vsw}
C {lab_pin.sym} 1060 2010 0 0 {name=l243 sig_type=std_logic lab=nsw}
C {lab_pin.sym} 1060 1980 0 0 {name=l244 sig_type=std_logic lab=spm}
T {current switch: takes the PMOS tails as the common mode rises and hands them to the NMOS pair; at the centre of the degeneration it sees no differential signal} 1000 2030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1980 0 0 {name=MND
l=0.5u
w=20u
ng=2
m=15
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1320 1950 0 0 {name=l245 sig_type=std_logic lab=nsw}
C {lab_pin.sym} 1280 1980 0 1 {name=l246 sig_type=std_logic lab=nsw}
C {lab_pin.sym} 1320 2010 0 0 {name=l247 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 1980 0 0 {name=l248 sig_type=std_logic lab=vss}
T {15:10 to each NMOS tail} 1260 2030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1980 0 0 {name=MOFF
l=0.5u
w=5u
ng=1
m=5
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1580 1950 0 0 {name=l249 sig_type=std_logic lab=nsw}
C {lab_pin.sym} 1540 1980 0 1 {name=l250 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1580 2010 0 0 {name=l251 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 1980 0 0 {name=l252 sig_type=std_logic lab=vss}
T {5 units kept back from the NMOS tails: the pairs never both run at half current, which would lift the gain at mid common mode} 1520 2030 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 2200 0 0 {name=RSH
w=0.5u
l=11.5u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 0 2170 0 0 {name=l253 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 2230 0 0 {name=l254 sig_type=std_logic lab=swa}
T {6k: the PMOS tails keep about 0.25 V once the switch conducts} -40 2250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 2200 0 0 {name=MRS
l=0.18u
w=6.4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 280 2170 0 0 {name=l255 sig_type=std_logic lab=swa}
C {lab_pin.sym} 240 2200 0 1 {name=l256 sig_type=std_logic lab=vsw}
C {lab_pin.sym} 280 2230 0 0 {name=l257 sig_type=std_logic lab=vsw}
C {lab_pin.sym} 280 2200 0 0 {name=l258 sig_type=std_logic lab=swa}
T {switch replica at its full-current density} 220 2250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 2200 0 0 {name=MNS
l=0.5u
w=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 540 2170 0 0 {name=l259 sig_type=std_logic lab=vsw}
C {lab_pin.sym} 500 2200 0 1 {name=l260 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 540 2230 0 0 {name=l261 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 2200 0 0 {name=l262 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 780 2200 0 0 {name=CSW
model=cap_cmim
w=20u
l=20u
m=1
spiceprefix=X}
C {lab_pin.sym} 780 2170 0 0 {name=l263 sig_type=std_logic lab=vsw}
C {lab_pin.sym} 780 2230 0 0 {name=l264 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 2200 0 0 {name=MX
l=0.5u
w=10u
ng=1
m=2
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1060 2170 0 0 {name=l267 sig_type=std_logic lab=ptail}
C {lab_pin.sym} 1020 2200 0 1 {name=l268 sig_type=std_logic lab=pby}
C {lab_pin.sym} 1060 2230 0 0 {name=l269 sig_type=std_logic lab=pbd}
C {lab_pin.sym} 1060 2200 0 0 {name=l270 sig_type=std_logic lab=vss}
T {cascode: MPB's drain sits at a unit's Vgs like the bias diode's, which holds the tails within 5% of their ratio; the 0.5 um unit's current rises by about 8% for each 0.1 V of drain voltage} 1000 2250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 2200 0 0 {name=MY
l=0.5u
w=10u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1320 2170 0 0 {name=l271 sig_type=std_logic lab=pby}
C {lab_pin.sym} 1280 2200 0 1 {name=l272 sig_type=std_logic lab=pby}
C {lab_pin.sym} 1320 2230 0 0 {name=l273 sig_type=std_logic lab=pbz}
C {lab_pin.sym} 1320 2200 0 0 {name=l274 sig_type=std_logic lab=vss}
T {MX at half the current} 1260 2250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 2200 0 0 {name=MZ
l=0.5u
w=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1580 2170 0 0 {name=l275 sig_type=std_logic lab=pbz}
C {lab_pin.sym} 1540 2200 0 1 {name=l276 sig_type=std_logic lab=pbz}
C {lab_pin.sym} 1580 2230 0 0 {name=l277 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 2200 0 0 {name=l278 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 2200 0 0 {name=MPY
l=0.5u
w=10u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1840 2170 0 0 {name=l279 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1800 2200 0 1 {name=l280 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1840 2230 0 0 {name=l281 sig_type=std_logic lab=pby}
C {lab_pin.sym} 1840 2200 0 0 {name=l282 sig_type=std_logic lab=vdd}
T {one pbias unit; may drop out of saturation at ss, which only lowers pby a little} 1780 2250 0 0 0.2 0.2 {}
