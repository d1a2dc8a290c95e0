v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=rst}
C {ipin.sym} -400 40 0 0 {name=p2 lab=ck}
C {opin.sym} -400 80 0 0 {name=p3 lab=rst_out}
C {iopin.sym} -400 120 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 160 0 0 {name=p5 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP1a l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=rst}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=pa1}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MP1b l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l5 sig_type=std_logic lab=pa1}
C {lab_pin.sym} -20 200 0 0 {name=l6 sig_type=std_logic lab=ck}
C {lab_pin.sym} 20 230 0 0 {name=l7 sig_type=std_logic lab=a1}
C {lab_pin.sym} 20 200 0 0 {name=l8 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MN1a l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l9 sig_type=std_logic lab=a1}
C {lab_pin.sym} -20 400 0 0 {name=l10 sig_type=std_logic lab=rst}
C {lab_pin.sym} 20 430 0 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 400 0 0 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 0 0 0 {name=MP1p l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -30 0 0 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 240 0 0 0 {name=l14 sig_type=std_logic lab=ck}
C {lab_pin.sym} 280 30 0 0 {name=l15 sig_type=std_logic lab=b1}
C {lab_pin.sym} 280 0 0 0 {name=l16 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 200 0 0 {name=MN1e l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 170 0 0 {name=l17 sig_type=std_logic lab=b1}
C {lab_pin.sym} 240 200 0 0 {name=l18 sig_type=std_logic lab=a1}
C {lab_pin.sym} 280 230 0 0 {name=l19 sig_type=std_logic lab=nb1}
C {lab_pin.sym} 280 200 0 0 {name=l20 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 400 0 0 {name=MN1c l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 370 0 0 {name=l21 sig_type=std_logic lab=nb1}
C {lab_pin.sym} 240 400 0 0 {name=l22 sig_type=std_logic lab=ck}
C {lab_pin.sym} 280 430 0 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 400 0 0 {name=l24 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 0 0 0 {name=MP1o l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 -30 0 0 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 500 0 0 0 {name=l26 sig_type=std_logic lab=b1}
C {lab_pin.sym} 540 30 0 0 {name=l27 sig_type=std_logic lab=m}
C {lab_pin.sym} 540 0 0 0 {name=l28 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 200 0 0 {name=MN1k l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 170 0 0 {name=l29 sig_type=std_logic lab=m}
C {lab_pin.sym} 500 200 0 0 {name=l30 sig_type=std_logic lab=ck}
C {lab_pin.sym} 540 230 0 0 {name=l31 sig_type=std_logic lab=nc1}
C {lab_pin.sym} 540 200 0 0 {name=l32 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 400 0 0 {name=MN1o l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 370 0 0 {name=l33 sig_type=std_logic lab=nc1}
C {lab_pin.sym} 500 400 0 0 {name=l34 sig_type=std_logic lab=b1}
C {lab_pin.sym} 540 430 0 0 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 400 0 0 {name=l36 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 0 0 0 {name=MP2a l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 760 0 0 0 {name=l38 sig_type=std_logic lab=m}
C {lab_pin.sym} 800 30 0 0 {name=l39 sig_type=std_logic lab=pa2}
C {lab_pin.sym} 800 0 0 0 {name=l40 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 200 0 0 {name=MP2b l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 170 0 0 {name=l41 sig_type=std_logic lab=pa2}
C {lab_pin.sym} 760 200 0 0 {name=l42 sig_type=std_logic lab=ck}
C {lab_pin.sym} 800 230 0 0 {name=l43 sig_type=std_logic lab=a2}
C {lab_pin.sym} 800 200 0 0 {name=l44 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 400 0 0 {name=MN2a l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 370 0 0 {name=l45 sig_type=std_logic lab=a2}
C {lab_pin.sym} 760 400 0 0 {name=l46 sig_type=std_logic lab=m}
C {lab_pin.sym} 800 430 0 0 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 400 0 0 {name=l48 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 0 0 0 {name=MP2p l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 0 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 0 0 0 {name=l50 sig_type=std_logic lab=ck}
C {lab_pin.sym} 1060 30 0 0 {name=l51 sig_type=std_logic lab=b2}
C {lab_pin.sym} 1060 0 0 0 {name=l52 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 200 0 0 {name=MN2e l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 170 0 0 {name=l53 sig_type=std_logic lab=b2}
C {lab_pin.sym} 1020 200 0 0 {name=l54 sig_type=std_logic lab=a2}
C {lab_pin.sym} 1060 230 0 0 {name=l55 sig_type=std_logic lab=nb2}
C {lab_pin.sym} 1060 200 0 0 {name=l56 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 400 0 0 {name=MN2c l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 370 0 0 {name=l57 sig_type=std_logic lab=nb2}
C {lab_pin.sym} 1020 400 0 0 {name=l58 sig_type=std_logic lab=ck}
C {lab_pin.sym} 1060 430 0 0 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 400 0 0 {name=l60 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 0 0 0 {name=MP2o l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 0 {name=l61 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 0 0 0 {name=l62 sig_type=std_logic lab=b2}
C {lab_pin.sym} 1320 30 0 0 {name=l63 sig_type=std_logic lab=c2}
C {lab_pin.sym} 1320 0 0 0 {name=l64 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 200 0 0 {name=MN2k l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 170 0 0 {name=l65 sig_type=std_logic lab=c2}
C {lab_pin.sym} 1280 200 0 0 {name=l66 sig_type=std_logic lab=ck}
C {lab_pin.sym} 1320 230 0 0 {name=l67 sig_type=std_logic lab=nc2}
C {lab_pin.sym} 1320 200 0 0 {name=l68 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 400 0 0 {name=MN2o l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 370 0 0 {name=l69 sig_type=std_logic lab=nc2}
C {lab_pin.sym} 1280 400 0 0 {name=l70 sig_type=std_logic lab=b2}
C {lab_pin.sym} 1320 430 0 0 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 400 0 0 {name=l72 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 0 0 0 {name=MPB1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 -30 0 0 {name=l73 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1540 0 0 0 {name=l74 sig_type=std_logic lab=c2}
C {lab_pin.sym} 1580 30 0 0 {name=l75 sig_type=std_logic lab=rst_b}
C {lab_pin.sym} 1580 0 0 0 {name=l76 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 200 0 0 {name=MNB1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 170 0 0 {name=l77 sig_type=std_logic lab=rst_b}
C {lab_pin.sym} 1540 200 0 0 {name=l78 sig_type=std_logic lab=c2}
C {lab_pin.sym} 1580 230 0 0 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 200 0 0 {name=l80 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 400 0 0 {name=MPB2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 370 0 0 {name=l81 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1540 400 0 0 {name=l82 sig_type=std_logic lab=rst_b}
C {lab_pin.sym} 1580 430 0 0 {name=l83 sig_type=std_logic lab=rst_out}
C {lab_pin.sym} 1580 400 0 0 {name=l84 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 600 0 0 {name=MNB2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 570 0 0 {name=l85 sig_type=std_logic lab=rst_out}
C {lab_pin.sym} 1540 600 0 0 {name=l86 sig_type=std_logic lab=rst_b}
C {lab_pin.sym} 1580 630 0 0 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 600 0 0 {name=l88 sig_type=std_logic lab=vss}
T {two TSPC flops on ck0, each inverting} 50 40 0 0 0.2 0.2 {}
T {near minimum, rst is slow} 50 440 0 0 0.2 0.2 {}
T {precharge, it has the whole low phase} 310 40 0 0 0.2 0.2 {}
T {m is dynamic while ck is low} 570 40 0 0 0.2 0.2 {}
T {rst_out falls 150 to 230 ps after the ck0 edge} 1350 40 0 0 0.2 0.2 {}
T {small, c2 only drives this} 1610 40 0 0 0.2 0.2 {}
T {three divider resets and 10 fF of wire} 1610 440 0 0 0.2 0.2 {}
