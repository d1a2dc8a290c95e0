v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=d}
C {ipin.sym} -400 40 0 0 {name=p2 lab=ck}
C {opin.sym} -400 80 0 0 {name=p3 lab=q0}
C {opin.sym} -400 120 0 0 {name=p4 lab=q1}
C {iopin.sym} -400 160 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 200 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP0a l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=d}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=a0}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MN0a l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l5 sig_type=std_logic lab=a0}
C {lab_pin.sym} -20 200 0 0 {name=l6 sig_type=std_logic lab=ck}
C {lab_pin.sym} 20 230 0 0 {name=l7 sig_type=std_logic lab=na0}
C {lab_pin.sym} 20 200 0 0 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MN0b l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l9 sig_type=std_logic lab=na0}
C {lab_pin.sym} -20 400 0 0 {name=l10 sig_type=std_logic lab=d}
C {lab_pin.sym} 20 430 0 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 400 0 0 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 0 0 0 {name=MP0e l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -30 0 0 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 240 0 0 0 {name=l14 sig_type=std_logic lab=a0}
C {lab_pin.sym} 280 30 0 0 {name=l15 sig_type=std_logic lab=pb0}
C {lab_pin.sym} 280 0 0 0 {name=l16 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 200 0 0 {name=MP0c l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 170 0 0 {name=l17 sig_type=std_logic lab=pb0}
C {lab_pin.sym} 240 200 0 0 {name=l18 sig_type=std_logic lab=ck}
C {lab_pin.sym} 280 230 0 0 {name=l19 sig_type=std_logic lab=b0}
C {lab_pin.sym} 280 200 0 0 {name=l20 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 400 0 0 {name=MN0p l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 370 0 0 {name=l21 sig_type=std_logic lab=b0}
C {lab_pin.sym} 240 400 0 0 {name=l22 sig_type=std_logic lab=ck}
C {lab_pin.sym} 280 430 0 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 400 0 0 {name=l24 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 0 0 0 {name=MP0o l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 -30 0 0 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 500 0 0 0 {name=l26 sig_type=std_logic lab=b0}
C {lab_pin.sym} 540 30 0 0 {name=l27 sig_type=std_logic lab=pc0}
C {lab_pin.sym} 540 0 0 0 {name=l28 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 200 0 0 {name=MP0k l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 170 0 0 {name=l29 sig_type=std_logic lab=pc0}
C {lab_pin.sym} 500 200 0 0 {name=l30 sig_type=std_logic lab=ck}
C {lab_pin.sym} 540 230 0 0 {name=l31 sig_type=std_logic lab=c0}
C {lab_pin.sym} 540 200 0 0 {name=l32 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 400 0 0 {name=MN0o l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 370 0 0 {name=l33 sig_type=std_logic lab=c0}
C {lab_pin.sym} 500 400 0 0 {name=l34 sig_type=std_logic lab=b0}
C {lab_pin.sym} 540 430 0 0 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 400 0 0 {name=l36 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 0 0 0 {name=MPLa l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 760 0 0 0 {name=l38 sig_type=std_logic lab=c0}
C {lab_pin.sym} 800 30 0 0 {name=l39 sig_type=std_logic lab=ha}
C {lab_pin.sym} 800 0 0 0 {name=l40 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 200 0 0 {name=MNLa l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 170 0 0 {name=l41 sig_type=std_logic lab=ha}
C {lab_pin.sym} 760 200 0 0 {name=l42 sig_type=std_logic lab=ck}
C {lab_pin.sym} 800 230 0 0 {name=l43 sig_type=std_logic lab=sa}
C {lab_pin.sym} 800 200 0 0 {name=l44 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 400 0 0 {name=MNLb l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 370 0 0 {name=l45 sig_type=std_logic lab=sa}
C {lab_pin.sym} 760 400 0 0 {name=l46 sig_type=std_logic lab=c0}
C {lab_pin.sym} 800 430 0 0 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 400 0 0 {name=l48 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 0 0 0 {name=MPLb l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 0 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 0 0 0 {name=l50 sig_type=std_logic lab=ha}
C {lab_pin.sym} 1060 30 0 0 {name=l51 sig_type=std_logic lab=h}
C {lab_pin.sym} 1060 0 0 0 {name=l52 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 200 0 0 {name=MNLc l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 170 0 0 {name=l53 sig_type=std_logic lab=h}
C {lab_pin.sym} 1020 200 0 0 {name=l54 sig_type=std_logic lab=ck}
C {lab_pin.sym} 1060 230 0 0 {name=l55 sig_type=std_logic lab=sh}
C {lab_pin.sym} 1060 200 0 0 {name=l56 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 400 0 0 {name=MNLd l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 370 0 0 {name=l57 sig_type=std_logic lab=sh}
C {lab_pin.sym} 1020 400 0 0 {name=l58 sig_type=std_logic lab=ha}
C {lab_pin.sym} 1060 430 0 0 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 400 0 0 {name=l60 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 0 0 0 {name=MPQ0 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 0 {name=l61 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 0 0 0 {name=l62 sig_type=std_logic lab=h}
C {lab_pin.sym} 1320 30 0 0 {name=l63 sig_type=std_logic lab=q0}
C {lab_pin.sym} 1320 0 0 0 {name=l64 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 200 0 0 {name=MNQ0 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 170 0 0 {name=l65 sig_type=std_logic lab=q0}
C {lab_pin.sym} 1280 200 0 0 {name=l66 sig_type=std_logic lab=h}
C {lab_pin.sym} 1320 230 0 0 {name=l67 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 200 0 0 {name=l68 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 0 0 0 {name=MP1a l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 -30 0 0 {name=l69 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1540 0 0 0 {name=l70 sig_type=std_logic lab=d}
C {lab_pin.sym} 1580 30 0 0 {name=l71 sig_type=std_logic lab=pa1}
C {lab_pin.sym} 1580 0 0 0 {name=l72 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 200 0 0 {name=MP1b l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 170 0 0 {name=l73 sig_type=std_logic lab=pa1}
C {lab_pin.sym} 1540 200 0 0 {name=l74 sig_type=std_logic lab=ck}
C {lab_pin.sym} 1580 230 0 0 {name=l75 sig_type=std_logic lab=a1}
C {lab_pin.sym} 1580 200 0 0 {name=l76 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 400 0 0 {name=MN1a l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 370 0 0 {name=l77 sig_type=std_logic lab=a1}
C {lab_pin.sym} 1540 400 0 0 {name=l78 sig_type=std_logic lab=d}
C {lab_pin.sym} 1580 430 0 0 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 400 0 0 {name=l80 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 0 0 0 {name=MP1p l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 -30 0 0 {name=l81 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1800 0 0 0 {name=l82 sig_type=std_logic lab=ck}
C {lab_pin.sym} 1840 30 0 0 {name=l83 sig_type=std_logic lab=b1}
C {lab_pin.sym} 1840 0 0 0 {name=l84 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 200 0 0 {name=MN1e l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 170 0 0 {name=l85 sig_type=std_logic lab=b1}
C {lab_pin.sym} 1800 200 0 0 {name=l86 sig_type=std_logic lab=a1}
C {lab_pin.sym} 1840 230 0 0 {name=l87 sig_type=std_logic lab=nb1}
C {lab_pin.sym} 1840 200 0 0 {name=l88 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 400 0 0 {name=MN1c l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 370 0 0 {name=l89 sig_type=std_logic lab=nb1}
C {lab_pin.sym} 1800 400 0 0 {name=l90 sig_type=std_logic lab=ck}
C {lab_pin.sym} 1840 430 0 0 {name=l91 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1840 400 0 0 {name=l92 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 0 0 0 {name=MP1o l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 -30 0 0 {name=l93 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2060 0 0 0 {name=l94 sig_type=std_logic lab=b1}
C {lab_pin.sym} 2100 30 0 0 {name=l95 sig_type=std_logic lab=c1}
C {lab_pin.sym} 2100 0 0 0 {name=l96 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 200 0 0 {name=MN1k l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 170 0 0 {name=l97 sig_type=std_logic lab=c1}
C {lab_pin.sym} 2060 200 0 0 {name=l98 sig_type=std_logic lab=ck}
C {lab_pin.sym} 2100 230 0 0 {name=l99 sig_type=std_logic lab=nc1}
C {lab_pin.sym} 2100 200 0 0 {name=l100 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 400 0 0 {name=MN1o l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 370 0 0 {name=l101 sig_type=std_logic lab=nc1}
C {lab_pin.sym} 2060 400 0 0 {name=l102 sig_type=std_logic lab=b1}
C {lab_pin.sym} 2100 430 0 0 {name=l103 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2100 400 0 0 {name=l104 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2340 0 0 0 {name=MPQ1 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2360 -30 0 0 {name=l105 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2320 0 0 0 {name=l106 sig_type=std_logic lab=c1}
C {lab_pin.sym} 2360 30 0 0 {name=l107 sig_type=std_logic lab=q1}
C {lab_pin.sym} 2360 0 0 0 {name=l108 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2340 200 0 0 {name=MNQ1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2360 170 0 0 {name=l109 sig_type=std_logic lab=q1}
C {lab_pin.sym} 2320 200 0 0 {name=l110 sig_type=std_logic lab=c1}
C {lab_pin.sym} 2360 230 0 0 {name=l111 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2360 200 0 0 {name=l112 sig_type=std_logic lab=vss}
T {earlier bit, TSPC flop at the falling edge} 50 40 0 0 0.2 0.2 {}
T {near minimum, d also feeds the q1 flop} 50 240 0 0 0.2 0.2 {}
T {series p pair, b0 rises in the low phase} 310 40 0 0 0.2 0.2 {}
T {holds b0 low while ck is high} 310 440 0 0 0.2 0.2 {}
T {c0 holds while ck is high} 570 40 0 0 0.2 0.2 {}
T {clock device next to c0, so pc0 cannot share charge with it} 570 240 0 0 0.2 0.2 {}
T {latch opens at the rising edge, long after c0 settled} 830 40 0 0 0.2 0.2 {}
T {h holds while ck is low} 1090 40 0 0 0.2 0.2 {}
T {the next demux or the logic, and 5 fF of wire} 1350 40 0 0 0.2 0.2 {}
T {later bit, TSPC flop at the rising edge} 1610 40 0 0 0.2 0.2 {}
T {precharge, it has the whole low phase} 1870 40 0 0 0.2 0.2 {}
T {wider than the stage after it, so c1 barely dips} 1870 240 0 0 0.2 0.2 {}
T {c1 holds while ck is low} 2130 40 0 0 0.2 0.2 {}
T {same drive as q0} 2390 40 0 0 0.2 0.2 {}
