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
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MNC1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=ckb_i}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=ck}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MPC1 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 200 0 0 {name=l6 sig_type=std_logic lab=ck}
C {lab_pin.sym} 20 230 0 0 {name=l7 sig_type=std_logic lab=ckb_i}
C {lab_pin.sym} 20 200 0 0 {name=l8 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 0 0 0 {name=MP1a l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -30 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 240 0 0 0 {name=l10 sig_type=std_logic lab=rst}
C {lab_pin.sym} 280 30 0 0 {name=l11 sig_type=std_logic lab=pa1}
C {lab_pin.sym} 280 0 0 0 {name=l12 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 200 0 0 {name=MP1b l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 170 0 0 {name=l13 sig_type=std_logic lab=pa1}
C {lab_pin.sym} 240 200 0 0 {name=l14 sig_type=std_logic lab=ck}
C {lab_pin.sym} 280 230 0 0 {name=l15 sig_type=std_logic lab=x1}
C {lab_pin.sym} 280 200 0 0 {name=l16 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 400 0 0 {name=MN1b l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 370 0 0 {name=l17 sig_type=std_logic lab=x1}
C {lab_pin.sym} 240 400 0 0 {name=l18 sig_type=std_logic lab=ckb_i}
C {lab_pin.sym} 280 430 0 0 {name=l19 sig_type=std_logic lab=na1}
C {lab_pin.sym} 280 400 0 0 {name=l20 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 600 0 0 {name=MN1a l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 570 0 0 {name=l21 sig_type=std_logic lab=na1}
C {lab_pin.sym} 240 600 0 0 {name=l22 sig_type=std_logic lab=rst}
C {lab_pin.sym} 280 630 0 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 600 0 0 {name=l24 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 0 0 0 {name=MN1o l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -30 0 0 {name=l25 sig_type=std_logic lab=m1}
C {lab_pin.sym} 500 0 0 0 {name=l26 sig_type=std_logic lab=x1}
C {lab_pin.sym} 540 30 0 0 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 0 0 0 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 200 0 0 {name=MP1o l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 170 0 0 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 500 200 0 0 {name=l30 sig_type=std_logic lab=x1}
C {lab_pin.sym} 540 230 0 0 {name=l31 sig_type=std_logic lab=m1}
C {lab_pin.sym} 540 200 0 0 {name=l32 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 400 0 0 {name=MP1c l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 370 0 0 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 500 400 0 0 {name=l34 sig_type=std_logic lab=m1}
C {lab_pin.sym} 540 430 0 0 {name=l35 sig_type=std_logic lab=pc1}
C {lab_pin.sym} 540 400 0 0 {name=l36 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 600 0 0 {name=MP1d l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 570 0 0 {name=l37 sig_type=std_logic lab=pc1}
C {lab_pin.sym} 500 600 0 0 {name=l38 sig_type=std_logic lab=ckb_i}
C {lab_pin.sym} 540 630 0 0 {name=l39 sig_type=std_logic lab=x1}
C {lab_pin.sym} 540 600 0 0 {name=l40 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 800 0 0 {name=MN1d l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 770 0 0 {name=l41 sig_type=std_logic lab=x1}
C {lab_pin.sym} 500 800 0 0 {name=l42 sig_type=std_logic lab=ck}
C {lab_pin.sym} 540 830 0 0 {name=l43 sig_type=std_logic lab=nc1}
C {lab_pin.sym} 540 800 0 0 {name=l44 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1000 0 0 {name=MN1c l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 970 0 0 {name=l45 sig_type=std_logic lab=nc1}
C {lab_pin.sym} 500 1000 0 0 {name=l46 sig_type=std_logic lab=m1}
C {lab_pin.sym} 540 1030 0 0 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 1000 0 0 {name=l48 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 0 0 0 {name=MP2a l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 760 0 0 0 {name=l50 sig_type=std_logic lab=m1}
C {lab_pin.sym} 800 30 0 0 {name=l51 sig_type=std_logic lab=pa2}
C {lab_pin.sym} 800 0 0 0 {name=l52 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 200 0 0 {name=MP2b l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 170 0 0 {name=l53 sig_type=std_logic lab=pa2}
C {lab_pin.sym} 760 200 0 0 {name=l54 sig_type=std_logic lab=ckb_i}
C {lab_pin.sym} 800 230 0 0 {name=l55 sig_type=std_logic lab=x2}
C {lab_pin.sym} 800 200 0 0 {name=l56 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 400 0 0 {name=MN2b l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 370 0 0 {name=l57 sig_type=std_logic lab=x2}
C {lab_pin.sym} 760 400 0 0 {name=l58 sig_type=std_logic lab=ck}
C {lab_pin.sym} 800 430 0 0 {name=l59 sig_type=std_logic lab=na2}
C {lab_pin.sym} 800 400 0 0 {name=l60 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 600 0 0 {name=MN2a l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 570 0 0 {name=l61 sig_type=std_logic lab=na2}
C {lab_pin.sym} 760 600 0 0 {name=l62 sig_type=std_logic lab=m1}
C {lab_pin.sym} 800 630 0 0 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 600 0 0 {name=l64 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 0 0 0 {name=MN2o l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 0 {name=l65 sig_type=std_logic lab=q1}
C {lab_pin.sym} 1020 0 0 0 {name=l66 sig_type=std_logic lab=x2}
C {lab_pin.sym} 1060 30 0 0 {name=l67 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 0 0 0 {name=l68 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 200 0 0 {name=MP2o l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 170 0 0 {name=l69 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 200 0 0 {name=l70 sig_type=std_logic lab=x2}
C {lab_pin.sym} 1060 230 0 0 {name=l71 sig_type=std_logic lab=q1}
C {lab_pin.sym} 1060 200 0 0 {name=l72 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 400 0 0 {name=MP2c l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 370 0 0 {name=l73 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 400 0 0 {name=l74 sig_type=std_logic lab=q1}
C {lab_pin.sym} 1060 430 0 0 {name=l75 sig_type=std_logic lab=pc2}
C {lab_pin.sym} 1060 400 0 0 {name=l76 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 600 0 0 {name=MP2d l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 570 0 0 {name=l77 sig_type=std_logic lab=pc2}
C {lab_pin.sym} 1020 600 0 0 {name=l78 sig_type=std_logic lab=ck}
C {lab_pin.sym} 1060 630 0 0 {name=l79 sig_type=std_logic lab=x2}
C {lab_pin.sym} 1060 600 0 0 {name=l80 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 800 0 0 {name=MN2d l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 770 0 0 {name=l81 sig_type=std_logic lab=x2}
C {lab_pin.sym} 1020 800 0 0 {name=l82 sig_type=std_logic lab=ckb_i}
C {lab_pin.sym} 1060 830 0 0 {name=l83 sig_type=std_logic lab=nc2}
C {lab_pin.sym} 1060 800 0 0 {name=l84 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1000 0 0 {name=MN2c l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 970 0 0 {name=l85 sig_type=std_logic lab=nc2}
C {lab_pin.sym} 1020 1000 0 0 {name=l86 sig_type=std_logic lab=q1}
C {lab_pin.sym} 1060 1030 0 0 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 1000 0 0 {name=l88 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 0 0 0 {name=MP3a l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 0 {name=l89 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 0 0 0 {name=l90 sig_type=std_logic lab=q1}
C {lab_pin.sym} 1320 30 0 0 {name=l91 sig_type=std_logic lab=pa3}
C {lab_pin.sym} 1320 0 0 0 {name=l92 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 200 0 0 {name=MP3b l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 170 0 0 {name=l93 sig_type=std_logic lab=pa3}
C {lab_pin.sym} 1280 200 0 0 {name=l94 sig_type=std_logic lab=ck}
C {lab_pin.sym} 1320 230 0 0 {name=l95 sig_type=std_logic lab=x3}
C {lab_pin.sym} 1320 200 0 0 {name=l96 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 400 0 0 {name=MN3b l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 370 0 0 {name=l97 sig_type=std_logic lab=x3}
C {lab_pin.sym} 1280 400 0 0 {name=l98 sig_type=std_logic lab=ckb_i}
C {lab_pin.sym} 1320 430 0 0 {name=l99 sig_type=std_logic lab=na3}
C {lab_pin.sym} 1320 400 0 0 {name=l100 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 600 0 0 {name=MN3a l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 570 0 0 {name=l101 sig_type=std_logic lab=na3}
C {lab_pin.sym} 1280 600 0 0 {name=l102 sig_type=std_logic lab=q1}
C {lab_pin.sym} 1320 630 0 0 {name=l103 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 600 0 0 {name=l104 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 0 0 0 {name=MN3o l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 -30 0 0 {name=l105 sig_type=std_logic lab=m2}
C {lab_pin.sym} 1540 0 0 0 {name=l106 sig_type=std_logic lab=x3}
C {lab_pin.sym} 1580 30 0 0 {name=l107 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 0 0 0 {name=l108 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 200 0 0 {name=MP3o l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 170 0 0 {name=l109 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1540 200 0 0 {name=l110 sig_type=std_logic lab=x3}
C {lab_pin.sym} 1580 230 0 0 {name=l111 sig_type=std_logic lab=m2}
C {lab_pin.sym} 1580 200 0 0 {name=l112 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 400 0 0 {name=MP3c l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 370 0 0 {name=l113 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1540 400 0 0 {name=l114 sig_type=std_logic lab=m2}
C {lab_pin.sym} 1580 430 0 0 {name=l115 sig_type=std_logic lab=pc3}
C {lab_pin.sym} 1580 400 0 0 {name=l116 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 600 0 0 {name=MP3d l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 570 0 0 {name=l117 sig_type=std_logic lab=pc3}
C {lab_pin.sym} 1540 600 0 0 {name=l118 sig_type=std_logic lab=ckb_i}
C {lab_pin.sym} 1580 630 0 0 {name=l119 sig_type=std_logic lab=x3}
C {lab_pin.sym} 1580 600 0 0 {name=l120 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 800 0 0 {name=MN3d l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 770 0 0 {name=l121 sig_type=std_logic lab=x3}
C {lab_pin.sym} 1540 800 0 0 {name=l122 sig_type=std_logic lab=ck}
C {lab_pin.sym} 1580 830 0 0 {name=l123 sig_type=std_logic lab=nc3}
C {lab_pin.sym} 1580 800 0 0 {name=l124 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1000 0 0 {name=MN3c l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 970 0 0 {name=l125 sig_type=std_logic lab=nc3}
C {lab_pin.sym} 1540 1000 0 0 {name=l126 sig_type=std_logic lab=m2}
C {lab_pin.sym} 1580 1030 0 0 {name=l127 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 1000 0 0 {name=l128 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 0 0 0 {name=MP4a l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 -30 0 0 {name=l129 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1800 0 0 0 {name=l130 sig_type=std_logic lab=m2}
C {lab_pin.sym} 1840 30 0 0 {name=l131 sig_type=std_logic lab=pa4}
C {lab_pin.sym} 1840 0 0 0 {name=l132 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 200 0 0 {name=MP4b l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 170 0 0 {name=l133 sig_type=std_logic lab=pa4}
C {lab_pin.sym} 1800 200 0 0 {name=l134 sig_type=std_logic lab=ckb_i}
C {lab_pin.sym} 1840 230 0 0 {name=l135 sig_type=std_logic lab=x4}
C {lab_pin.sym} 1840 200 0 0 {name=l136 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 400 0 0 {name=MN4b l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 370 0 0 {name=l137 sig_type=std_logic lab=x4}
C {lab_pin.sym} 1800 400 0 0 {name=l138 sig_type=std_logic lab=ck}
C {lab_pin.sym} 1840 430 0 0 {name=l139 sig_type=std_logic lab=na4}
C {lab_pin.sym} 1840 400 0 0 {name=l140 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 600 0 0 {name=MN4a l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 570 0 0 {name=l141 sig_type=std_logic lab=na4}
C {lab_pin.sym} 1800 600 0 0 {name=l142 sig_type=std_logic lab=m2}
C {lab_pin.sym} 1840 630 0 0 {name=l143 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1840 600 0 0 {name=l144 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 0 0 0 {name=MN4o l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 -30 0 0 {name=l145 sig_type=std_logic lab=rst_out}
C {lab_pin.sym} 2060 0 0 0 {name=l146 sig_type=std_logic lab=x4}
C {lab_pin.sym} 2100 30 0 0 {name=l147 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2100 0 0 0 {name=l148 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 200 0 0 {name=MP4o l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 170 0 0 {name=l149 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2060 200 0 0 {name=l150 sig_type=std_logic lab=x4}
C {lab_pin.sym} 2100 230 0 0 {name=l151 sig_type=std_logic lab=rst_out}
C {lab_pin.sym} 2100 200 0 0 {name=l152 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 400 0 0 {name=MP4c l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 370 0 0 {name=l153 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2060 400 0 0 {name=l154 sig_type=std_logic lab=rst_out}
C {lab_pin.sym} 2100 430 0 0 {name=l155 sig_type=std_logic lab=pc4}
C {lab_pin.sym} 2100 400 0 0 {name=l156 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 600 0 0 {name=MP4d l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 570 0 0 {name=l157 sig_type=std_logic lab=pc4}
C {lab_pin.sym} 2060 600 0 0 {name=l158 sig_type=std_logic lab=ck}
C {lab_pin.sym} 2100 630 0 0 {name=l159 sig_type=std_logic lab=x4}
C {lab_pin.sym} 2100 600 0 0 {name=l160 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 800 0 0 {name=MN4d l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 770 0 0 {name=l161 sig_type=std_logic lab=x4}
C {lab_pin.sym} 2060 800 0 0 {name=l162 sig_type=std_logic lab=ckb_i}
C {lab_pin.sym} 2100 830 0 0 {name=l163 sig_type=std_logic lab=nc4}
C {lab_pin.sym} 2100 800 0 0 {name=l164 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 1000 0 0 {name=MN4c l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 970 0 0 {name=l165 sig_type=std_logic lab=nc4}
C {lab_pin.sym} 2060 1000 0 0 {name=l166 sig_type=std_logic lab=rst_out}
C {lab_pin.sym} 2100 1030 0 0 {name=l167 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2100 1000 0 0 {name=l168 sig_type=std_logic lab=vss}
T {slaves open on ck itself to save a gate delay} 50 40 0 0 0.2 0.2 {}
T {two static flops, no dynamic node to glitch} 310 40 0 0 0.2 0.2 {}
T {stacked pair, twice the width of one inverter} 310 240 0 0 0.2 0.2 {}
T {drives the next latch and its wire} 570 40 0 0 0.2 0.2 {}
T {keeper, near minimum} 570 440 0 0 0.2 0.2 {}
T {stacked pair, twice the width of one inverter} 830 240 0 0 0.2 0.2 {}
T {drives the next latch and its wire} 1090 40 0 0 0.2 0.2 {}
T {keeper, near minimum} 1090 440 0 0 0.2 0.2 {}
T {stacked pair, twice the width of one inverter} 1350 240 0 0 0.2 0.2 {}
T {drives the next latch and its wire} 1610 40 0 0 0.2 0.2 {}
T {keeper, near minimum} 1610 440 0 0 0.2 0.2 {}
T {drives three divider resets, released 1 UI before ck180 rises} 1870 40 0 0 0.2 0.2 {}
T {stacked pair, twice the width of one inverter} 1870 240 0 0 0.2 0.2 {}
T {drives the next latch and its wire} 2130 40 0 0 0.2 0.2 {}
T {keeper, near minimum} 2130 440 0 0 0.2 0.2 {}
