v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=rst}
C {ipin.sym} -400 40 0 0 {name=p2 lab=div_rst}
C {ipin.sym} -400 80 0 0 {name=p3 lab=ck}
C {opin.sym} -400 120 0 0 {name=p4 lab=rst_out}
C {iopin.sym} -400 160 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 200 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP1a l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l6 sig_type=std_logic lab=rst}
C {lab_pin.sym} 20 30 0 0 {name=l7 sig_type=std_logic lab=pa1}
C {lab_pin.sym} 20 0 0 0 {name=l8 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MP1b l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l9 sig_type=std_logic lab=pa1}
C {lab_pin.sym} -20 200 0 0 {name=l10 sig_type=std_logic lab=ck}
C {lab_pin.sym} 20 230 0 0 {name=l11 sig_type=std_logic lab=a1}
C {lab_pin.sym} 20 200 0 0 {name=l12 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MN1a l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l13 sig_type=std_logic lab=a1}
C {lab_pin.sym} -20 400 0 0 {name=l14 sig_type=std_logic lab=rst}
C {lab_pin.sym} 20 430 0 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 400 0 0 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 0 0 0 {name=MP1p l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -30 0 0 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 240 0 0 0 {name=l18 sig_type=std_logic lab=ck}
C {lab_pin.sym} 280 30 0 0 {name=l19 sig_type=std_logic lab=b1}
C {lab_pin.sym} 280 0 0 0 {name=l20 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 200 0 0 {name=MN1e l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 170 0 0 {name=l21 sig_type=std_logic lab=b1}
C {lab_pin.sym} 240 200 0 0 {name=l22 sig_type=std_logic lab=a1}
C {lab_pin.sym} 280 230 0 0 {name=l23 sig_type=std_logic lab=nb1}
C {lab_pin.sym} 280 200 0 0 {name=l24 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 400 0 0 {name=MN1c l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 370 0 0 {name=l25 sig_type=std_logic lab=nb1}
C {lab_pin.sym} 240 400 0 0 {name=l26 sig_type=std_logic lab=ck}
C {lab_pin.sym} 280 430 0 0 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 400 0 0 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 0 0 0 {name=MP1o l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 -30 0 0 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 500 0 0 0 {name=l30 sig_type=std_logic lab=b1}
C {lab_pin.sym} 540 30 0 0 {name=l31 sig_type=std_logic lab=m}
C {lab_pin.sym} 540 0 0 0 {name=l32 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 200 0 0 {name=MN1k l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 170 0 0 {name=l33 sig_type=std_logic lab=m}
C {lab_pin.sym} 500 200 0 0 {name=l34 sig_type=std_logic lab=ck}
C {lab_pin.sym} 540 230 0 0 {name=l35 sig_type=std_logic lab=nc1}
C {lab_pin.sym} 540 200 0 0 {name=l36 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 400 0 0 {name=MN1o l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 370 0 0 {name=l37 sig_type=std_logic lab=nc1}
C {lab_pin.sym} 500 400 0 0 {name=l38 sig_type=std_logic lab=b1}
C {lab_pin.sym} 540 430 0 0 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 400 0 0 {name=l40 sig_type=std_logic lab=vss}
T {rst: two TSPC flops on ck0, each inverting} 50 -80 0 0 0.2 0.2 {}
T {near minimum, rst is slow} 50 40 0 0 0.2 0.2 {}
T {precharge, it has the whole low phase} 310 40 0 0 0.2 0.2 {}
T {m is dynamic while ck is low} 570 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 0 0 0 {name=MP2a l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 760 0 0 0 {name=l46 sig_type=std_logic lab=merged_b}
C {lab_pin.sym} 800 30 0 0 {name=l47 sig_type=std_logic lab=pa2}
C {lab_pin.sym} 800 0 0 0 {name=l48 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 200 0 0 {name=MP2b l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 170 0 0 {name=l49 sig_type=std_logic lab=pa2}
C {lab_pin.sym} 760 200 0 0 {name=l50 sig_type=std_logic lab=ck}
C {lab_pin.sym} 800 230 0 0 {name=l51 sig_type=std_logic lab=a2}
C {lab_pin.sym} 800 200 0 0 {name=l52 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 400 0 0 {name=MN2a l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 370 0 0 {name=l53 sig_type=std_logic lab=a2}
C {lab_pin.sym} 760 400 0 0 {name=l54 sig_type=std_logic lab=merged_b}
C {lab_pin.sym} 800 430 0 0 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 400 0 0 {name=l56 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 0 0 0 {name=MP2p l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 0 {name=l57 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 0 0 0 {name=l58 sig_type=std_logic lab=ck}
C {lab_pin.sym} 1060 30 0 0 {name=l59 sig_type=std_logic lab=b2}
C {lab_pin.sym} 1060 0 0 0 {name=l60 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 200 0 0 {name=MN2e l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 170 0 0 {name=l61 sig_type=std_logic lab=b2}
C {lab_pin.sym} 1020 200 0 0 {name=l62 sig_type=std_logic lab=a2}
C {lab_pin.sym} 1060 230 0 0 {name=l63 sig_type=std_logic lab=nb2}
C {lab_pin.sym} 1060 200 0 0 {name=l64 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 400 0 0 {name=MN2c l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 370 0 0 {name=l65 sig_type=std_logic lab=nb2}
C {lab_pin.sym} 1020 400 0 0 {name=l66 sig_type=std_logic lab=ck}
C {lab_pin.sym} 1060 430 0 0 {name=l67 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 400 0 0 {name=l68 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 0 0 0 {name=MP2o l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 0 {name=l69 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 0 0 0 {name=l70 sig_type=std_logic lab=b2}
C {lab_pin.sym} 1320 30 0 0 {name=l71 sig_type=std_logic lab=c2}
C {lab_pin.sym} 1320 0 0 0 {name=l72 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 200 0 0 {name=MN2k l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 170 0 0 {name=l73 sig_type=std_logic lab=c2}
C {lab_pin.sym} 1280 200 0 0 {name=l74 sig_type=std_logic lab=ck}
C {lab_pin.sym} 1320 230 0 0 {name=l75 sig_type=std_logic lab=nc2}
C {lab_pin.sym} 1320 200 0 0 {name=l76 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 400 0 0 {name=MN2o l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 370 0 0 {name=l77 sig_type=std_logic lab=nc2}
C {lab_pin.sym} 1280 400 0 0 {name=l78 sig_type=std_logic lab=b2}
C {lab_pin.sym} 1320 430 0 0 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 400 0 0 {name=l80 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 0 0 0 {name=MPB1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 -30 0 0 {name=l81 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1540 0 0 0 {name=l82 sig_type=std_logic lab=c2}
C {lab_pin.sym} 1580 30 0 0 {name=l83 sig_type=std_logic lab=rst_b}
C {lab_pin.sym} 1580 0 0 0 {name=l84 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 200 0 0 {name=MNB1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 170 0 0 {name=l85 sig_type=std_logic lab=rst_b}
C {lab_pin.sym} 1540 200 0 0 {name=l86 sig_type=std_logic lab=c2}
C {lab_pin.sym} 1580 230 0 0 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 200 0 0 {name=l88 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 400 0 0 {name=MPB2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 370 0 0 {name=l89 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1540 400 0 0 {name=l90 sig_type=std_logic lab=rst_b}
C {lab_pin.sym} 1580 430 0 0 {name=l91 sig_type=std_logic lab=rst_out}
C {lab_pin.sym} 1580 400 0 0 {name=l92 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 600 0 0 {name=MNB2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 570 0 0 {name=l93 sig_type=std_logic lab=rst_out}
C {lab_pin.sym} 1540 600 0 0 {name=l94 sig_type=std_logic lab=rst_b}
C {lab_pin.sym} 1580 630 0 0 {name=l95 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 600 0 0 {name=l96 sig_type=std_logic lab=vss}
T {rst_out falls 150 to 230 ps after the ck0 edge} 1350 40 0 0 0.2 0.2 {}
T {small, c2 only drives this} 1610 40 0 0 0.2 0.2 {}
T {three divider resets and 10 fF of wire} 1610 440 0 0 0.2 0.2 {}
T {div_rst: two flops to synchronise, three to delay} 50 920 0 0 0.2 0.2 {}
T {sizes as the rst flops, div_rst is as slow} 50 1040 0 0 0.2 0.2 {}
T {ck160 stops while the dividers are held, so div_rst stays high until they run again.} 50 950 0 0 0.2 0.2 {}
T {Its rising edge therefore makes a one-shot of three ck0 periods (dr2 and dr5), ORed with rst.} 50 975 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=MP3a l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 0 {name=l101 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 1000 0 0 {name=l102 sig_type=std_logic lab=div_rst}
C {lab_pin.sym} 20 1030 0 0 {name=l103 sig_type=std_logic lab=pa3}
C {lab_pin.sym} 20 1000 0 0 {name=l104 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=MP3b l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l105 sig_type=std_logic lab=pa3}
C {lab_pin.sym} -20 1200 0 0 {name=l106 sig_type=std_logic lab=ck}
C {lab_pin.sym} 20 1230 0 0 {name=l107 sig_type=std_logic lab=a3}
C {lab_pin.sym} 20 1200 0 0 {name=l108 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1400 0 0 {name=MN3a l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1370 0 0 {name=l109 sig_type=std_logic lab=a3}
C {lab_pin.sym} -20 1400 0 0 {name=l110 sig_type=std_logic lab=div_rst}
C {lab_pin.sym} 20 1430 0 0 {name=l111 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1400 0 0 {name=l112 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 1000 0 0 {name=MP3p l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 970 0 0 {name=l113 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 240 1000 0 0 {name=l114 sig_type=std_logic lab=ck}
C {lab_pin.sym} 280 1030 0 0 {name=l115 sig_type=std_logic lab=b3}
C {lab_pin.sym} 280 1000 0 0 {name=l116 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1200 0 0 {name=MN3e l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1170 0 0 {name=l117 sig_type=std_logic lab=b3}
C {lab_pin.sym} 240 1200 0 0 {name=l118 sig_type=std_logic lab=a3}
C {lab_pin.sym} 280 1230 0 0 {name=l119 sig_type=std_logic lab=nb3}
C {lab_pin.sym} 280 1200 0 0 {name=l120 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1400 0 0 {name=MN3c l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1370 0 0 {name=l121 sig_type=std_logic lab=nb3}
C {lab_pin.sym} 240 1400 0 0 {name=l122 sig_type=std_logic lab=ck}
C {lab_pin.sym} 280 1430 0 0 {name=l123 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 1400 0 0 {name=l124 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1000 0 0 {name=MP3o l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 970 0 0 {name=l125 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 500 1000 0 0 {name=l126 sig_type=std_logic lab=b3}
C {lab_pin.sym} 540 1030 0 0 {name=l127 sig_type=std_logic lab=dr1}
C {lab_pin.sym} 540 1000 0 0 {name=l128 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1200 0 0 {name=MN3k l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1170 0 0 {name=l129 sig_type=std_logic lab=dr1}
C {lab_pin.sym} 500 1200 0 0 {name=l130 sig_type=std_logic lab=ck}
C {lab_pin.sym} 540 1230 0 0 {name=l131 sig_type=std_logic lab=nc3}
C {lab_pin.sym} 540 1200 0 0 {name=l132 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1400 0 0 {name=MN3o l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1370 0 0 {name=l133 sig_type=std_logic lab=nc3}
C {lab_pin.sym} 500 1400 0 0 {name=l134 sig_type=std_logic lab=b3}
C {lab_pin.sym} 540 1430 0 0 {name=l135 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 1400 0 0 {name=l136 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 1000 0 0 {name=MP4a l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 970 0 0 {name=l141 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 760 1000 0 0 {name=l142 sig_type=std_logic lab=dr1}
C {lab_pin.sym} 800 1030 0 0 {name=l143 sig_type=std_logic lab=pa4}
C {lab_pin.sym} 800 1000 0 0 {name=l144 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 1200 0 0 {name=MP4b l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 1170 0 0 {name=l145 sig_type=std_logic lab=pa4}
C {lab_pin.sym} 760 1200 0 0 {name=l146 sig_type=std_logic lab=ck}
C {lab_pin.sym} 800 1230 0 0 {name=l147 sig_type=std_logic lab=a4}
C {lab_pin.sym} 800 1200 0 0 {name=l148 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 1400 0 0 {name=MN4a l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 1370 0 0 {name=l149 sig_type=std_logic lab=a4}
C {lab_pin.sym} 760 1400 0 0 {name=l150 sig_type=std_logic lab=dr1}
C {lab_pin.sym} 800 1430 0 0 {name=l151 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 1400 0 0 {name=l152 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1000 0 0 {name=MP4p l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 970 0 0 {name=l153 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 1000 0 0 {name=l154 sig_type=std_logic lab=ck}
C {lab_pin.sym} 1060 1030 0 0 {name=l155 sig_type=std_logic lab=b4}
C {lab_pin.sym} 1060 1000 0 0 {name=l156 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1200 0 0 {name=MN4e l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1170 0 0 {name=l157 sig_type=std_logic lab=b4}
C {lab_pin.sym} 1020 1200 0 0 {name=l158 sig_type=std_logic lab=a4}
C {lab_pin.sym} 1060 1230 0 0 {name=l159 sig_type=std_logic lab=nb4}
C {lab_pin.sym} 1060 1200 0 0 {name=l160 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1400 0 0 {name=MN4c l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1370 0 0 {name=l161 sig_type=std_logic lab=nb4}
C {lab_pin.sym} 1020 1400 0 0 {name=l162 sig_type=std_logic lab=ck}
C {lab_pin.sym} 1060 1430 0 0 {name=l163 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 1400 0 0 {name=l164 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 1000 0 0 {name=MP4o l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 970 0 0 {name=l165 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 1000 0 0 {name=l166 sig_type=std_logic lab=b4}
C {lab_pin.sym} 1320 1030 0 0 {name=l167 sig_type=std_logic lab=dr2}
C {lab_pin.sym} 1320 1000 0 0 {name=l168 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1200 0 0 {name=MN4k l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 1170 0 0 {name=l169 sig_type=std_logic lab=dr2}
C {lab_pin.sym} 1280 1200 0 0 {name=l170 sig_type=std_logic lab=ck}
C {lab_pin.sym} 1320 1230 0 0 {name=l171 sig_type=std_logic lab=nc4}
C {lab_pin.sym} 1320 1200 0 0 {name=l172 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1400 0 0 {name=MN4o l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 1370 0 0 {name=l173 sig_type=std_logic lab=nc4}
C {lab_pin.sym} 1280 1400 0 0 {name=l174 sig_type=std_logic lab=b4}
C {lab_pin.sym} 1320 1430 0 0 {name=l175 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 1400 0 0 {name=l176 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 1000 0 0 {name=MP5a l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 970 0 0 {name=l181 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1540 1000 0 0 {name=l182 sig_type=std_logic lab=dr2}
C {lab_pin.sym} 1580 1030 0 0 {name=l183 sig_type=std_logic lab=pa5}
C {lab_pin.sym} 1580 1000 0 0 {name=l184 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 1200 0 0 {name=MP5b l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 1170 0 0 {name=l185 sig_type=std_logic lab=pa5}
C {lab_pin.sym} 1540 1200 0 0 {name=l186 sig_type=std_logic lab=ck}
C {lab_pin.sym} 1580 1230 0 0 {name=l187 sig_type=std_logic lab=a5}
C {lab_pin.sym} 1580 1200 0 0 {name=l188 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1400 0 0 {name=MN5a l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1370 0 0 {name=l189 sig_type=std_logic lab=a5}
C {lab_pin.sym} 1540 1400 0 0 {name=l190 sig_type=std_logic lab=dr2}
C {lab_pin.sym} 1580 1430 0 0 {name=l191 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 1400 0 0 {name=l192 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 1000 0 0 {name=MP5p l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 970 0 0 {name=l193 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1800 1000 0 0 {name=l194 sig_type=std_logic lab=ck}
C {lab_pin.sym} 1840 1030 0 0 {name=l195 sig_type=std_logic lab=b5}
C {lab_pin.sym} 1840 1000 0 0 {name=l196 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 1200 0 0 {name=MN5e l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 1170 0 0 {name=l197 sig_type=std_logic lab=b5}
C {lab_pin.sym} 1800 1200 0 0 {name=l198 sig_type=std_logic lab=a5}
C {lab_pin.sym} 1840 1230 0 0 {name=l199 sig_type=std_logic lab=nb5}
C {lab_pin.sym} 1840 1200 0 0 {name=l200 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 1400 0 0 {name=MN5c l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 1370 0 0 {name=l201 sig_type=std_logic lab=nb5}
C {lab_pin.sym} 1800 1400 0 0 {name=l202 sig_type=std_logic lab=ck}
C {lab_pin.sym} 1840 1430 0 0 {name=l203 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1840 1400 0 0 {name=l204 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 1000 0 0 {name=MP5o l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 970 0 0 {name=l205 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2060 1000 0 0 {name=l206 sig_type=std_logic lab=b5}
C {lab_pin.sym} 2100 1030 0 0 {name=l207 sig_type=std_logic lab=dr3}
C {lab_pin.sym} 2100 1000 0 0 {name=l208 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 1200 0 0 {name=MN5k l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 1170 0 0 {name=l209 sig_type=std_logic lab=dr3}
C {lab_pin.sym} 2060 1200 0 0 {name=l210 sig_type=std_logic lab=ck}
C {lab_pin.sym} 2100 1230 0 0 {name=l211 sig_type=std_logic lab=nc5}
C {lab_pin.sym} 2100 1200 0 0 {name=l212 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 1400 0 0 {name=MN5o l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 1370 0 0 {name=l213 sig_type=std_logic lab=nc5}
C {lab_pin.sym} 2060 1400 0 0 {name=l214 sig_type=std_logic lab=b5}
C {lab_pin.sym} 2100 1430 0 0 {name=l215 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2100 1400 0 0 {name=l216 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2340 1000 0 0 {name=MP6a l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2360 970 0 0 {name=l221 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2320 1000 0 0 {name=l222 sig_type=std_logic lab=dr3}
C {lab_pin.sym} 2360 1030 0 0 {name=l223 sig_type=std_logic lab=pa6}
C {lab_pin.sym} 2360 1000 0 0 {name=l224 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2340 1200 0 0 {name=MP6b l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2360 1170 0 0 {name=l225 sig_type=std_logic lab=pa6}
C {lab_pin.sym} 2320 1200 0 0 {name=l226 sig_type=std_logic lab=ck}
C {lab_pin.sym} 2360 1230 0 0 {name=l227 sig_type=std_logic lab=a6}
C {lab_pin.sym} 2360 1200 0 0 {name=l228 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2340 1400 0 0 {name=MN6a l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2360 1370 0 0 {name=l229 sig_type=std_logic lab=a6}
C {lab_pin.sym} 2320 1400 0 0 {name=l230 sig_type=std_logic lab=dr3}
C {lab_pin.sym} 2360 1430 0 0 {name=l231 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2360 1400 0 0 {name=l232 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 1000 0 0 {name=MP6p l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 970 0 0 {name=l233 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2580 1000 0 0 {name=l234 sig_type=std_logic lab=ck}
C {lab_pin.sym} 2620 1030 0 0 {name=l235 sig_type=std_logic lab=b6}
C {lab_pin.sym} 2620 1000 0 0 {name=l236 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 1200 0 0 {name=MN6e l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 1170 0 0 {name=l237 sig_type=std_logic lab=b6}
C {lab_pin.sym} 2580 1200 0 0 {name=l238 sig_type=std_logic lab=a6}
C {lab_pin.sym} 2620 1230 0 0 {name=l239 sig_type=std_logic lab=nb6}
C {lab_pin.sym} 2620 1200 0 0 {name=l240 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 1400 0 0 {name=MN6c l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 1370 0 0 {name=l241 sig_type=std_logic lab=nb6}
C {lab_pin.sym} 2580 1400 0 0 {name=l242 sig_type=std_logic lab=ck}
C {lab_pin.sym} 2620 1430 0 0 {name=l243 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2620 1400 0 0 {name=l244 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2860 1000 0 0 {name=MP6o l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2880 970 0 0 {name=l245 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2840 1000 0 0 {name=l246 sig_type=std_logic lab=b6}
C {lab_pin.sym} 2880 1030 0 0 {name=l247 sig_type=std_logic lab=dr4}
C {lab_pin.sym} 2880 1000 0 0 {name=l248 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2860 1200 0 0 {name=MN6k l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2880 1170 0 0 {name=l249 sig_type=std_logic lab=dr4}
C {lab_pin.sym} 2840 1200 0 0 {name=l250 sig_type=std_logic lab=ck}
C {lab_pin.sym} 2880 1230 0 0 {name=l251 sig_type=std_logic lab=nc6}
C {lab_pin.sym} 2880 1200 0 0 {name=l252 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2860 1400 0 0 {name=MN6o l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2880 1370 0 0 {name=l253 sig_type=std_logic lab=nc6}
C {lab_pin.sym} 2840 1400 0 0 {name=l254 sig_type=std_logic lab=b6}
C {lab_pin.sym} 2880 1430 0 0 {name=l255 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2880 1400 0 0 {name=l256 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3120 1000 0 0 {name=MP7a l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3140 970 0 0 {name=l261 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3100 1000 0 0 {name=l262 sig_type=std_logic lab=dr4}
C {lab_pin.sym} 3140 1030 0 0 {name=l263 sig_type=std_logic lab=pa7}
C {lab_pin.sym} 3140 1000 0 0 {name=l264 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3120 1200 0 0 {name=MP7b l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3140 1170 0 0 {name=l265 sig_type=std_logic lab=pa7}
C {lab_pin.sym} 3100 1200 0 0 {name=l266 sig_type=std_logic lab=ck}
C {lab_pin.sym} 3140 1230 0 0 {name=l267 sig_type=std_logic lab=a7}
C {lab_pin.sym} 3140 1200 0 0 {name=l268 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3120 1400 0 0 {name=MN7a l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3140 1370 0 0 {name=l269 sig_type=std_logic lab=a7}
C {lab_pin.sym} 3100 1400 0 0 {name=l270 sig_type=std_logic lab=dr4}
C {lab_pin.sym} 3140 1430 0 0 {name=l271 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3140 1400 0 0 {name=l272 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3380 1000 0 0 {name=MP7p l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3400 970 0 0 {name=l273 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3360 1000 0 0 {name=l274 sig_type=std_logic lab=ck}
C {lab_pin.sym} 3400 1030 0 0 {name=l275 sig_type=std_logic lab=b7}
C {lab_pin.sym} 3400 1000 0 0 {name=l276 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3380 1200 0 0 {name=MN7e l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3400 1170 0 0 {name=l277 sig_type=std_logic lab=b7}
C {lab_pin.sym} 3360 1200 0 0 {name=l278 sig_type=std_logic lab=a7}
C {lab_pin.sym} 3400 1230 0 0 {name=l279 sig_type=std_logic lab=nb7}
C {lab_pin.sym} 3400 1200 0 0 {name=l280 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3380 1400 0 0 {name=MN7c l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3400 1370 0 0 {name=l281 sig_type=std_logic lab=nb7}
C {lab_pin.sym} 3360 1400 0 0 {name=l282 sig_type=std_logic lab=ck}
C {lab_pin.sym} 3400 1430 0 0 {name=l283 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3400 1400 0 0 {name=l284 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3640 1000 0 0 {name=MP7o l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3660 970 0 0 {name=l285 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3620 1000 0 0 {name=l286 sig_type=std_logic lab=b7}
C {lab_pin.sym} 3660 1030 0 0 {name=l287 sig_type=std_logic lab=dr5}
C {lab_pin.sym} 3660 1000 0 0 {name=l288 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3640 1200 0 0 {name=MN7k l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3660 1170 0 0 {name=l289 sig_type=std_logic lab=dr5}
C {lab_pin.sym} 3620 1200 0 0 {name=l290 sig_type=std_logic lab=ck}
C {lab_pin.sym} 3660 1230 0 0 {name=l291 sig_type=std_logic lab=nc7}
C {lab_pin.sym} 3660 1200 0 0 {name=l292 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3640 1400 0 0 {name=MN7o l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3660 1370 0 0 {name=l293 sig_type=std_logic lab=nc7}
C {lab_pin.sym} 3620 1400 0 0 {name=l294 sig_type=std_logic lab=b7}
C {lab_pin.sym} 3660 1430 0 0 {name=l295 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3660 1400 0 0 {name=l296 sig_type=std_logic lab=vss}
T {merge, an AOI21 and an inverter} 50 1920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2000 0 0 {name=MPI l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1970 0 0 {name=l297 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 2000 0 0 {name=l298 sig_type=std_logic lab=m}
C {lab_pin.sym} 20 2030 0 0 {name=l299 sig_type=std_logic lab=rst1}
C {lab_pin.sym} 20 2000 0 0 {name=l300 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2200 0 0 {name=MNI l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2170 0 0 {name=l301 sig_type=std_logic lab=rst1}
C {lab_pin.sym} -20 2200 0 0 {name=l302 sig_type=std_logic lab=m}
C {lab_pin.sym} 20 2230 0 0 {name=l303 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 2200 0 0 {name=l304 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 2000 0 0 {name=MPA1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 1970 0 0 {name=l305 sig_type=std_logic lab=pm}
C {lab_pin.sym} 240 2000 0 0 {name=l306 sig_type=std_logic lab=rst1}
C {lab_pin.sym} 280 2030 0 0 {name=l307 sig_type=std_logic lab=merged_b}
C {lab_pin.sym} 280 2000 0 0 {name=l308 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 2200 0 0 {name=MPA2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 2170 0 0 {name=l309 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 240 2200 0 0 {name=l310 sig_type=std_logic lab=dr2}
C {lab_pin.sym} 280 2230 0 0 {name=l311 sig_type=std_logic lab=pm}
C {lab_pin.sym} 280 2200 0 0 {name=l312 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 2400 0 0 {name=MPA3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 2370 0 0 {name=l313 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 240 2400 0 0 {name=l314 sig_type=std_logic lab=dr5}
C {lab_pin.sym} 280 2430 0 0 {name=l315 sig_type=std_logic lab=pm}
C {lab_pin.sym} 280 2400 0 0 {name=l316 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 2000 0 0 {name=MNA1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1970 0 0 {name=l317 sig_type=std_logic lab=merged_b}
C {lab_pin.sym} 500 2000 0 0 {name=l318 sig_type=std_logic lab=rst1}
C {lab_pin.sym} 540 2030 0 0 {name=l319 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 2000 0 0 {name=l320 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 2200 0 0 {name=MNA2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 2170 0 0 {name=l321 sig_type=std_logic lab=merged_b}
C {lab_pin.sym} 500 2200 0 0 {name=l322 sig_type=std_logic lab=dr2}
C {lab_pin.sym} 540 2230 0 0 {name=l323 sig_type=std_logic lab=nm}
C {lab_pin.sym} 540 2200 0 0 {name=l324 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 2400 0 0 {name=MNA3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 2370 0 0 {name=l325 sig_type=std_logic lab=nm}
C {lab_pin.sym} 500 2400 0 0 {name=l326 sig_type=std_logic lab=dr5}
C {lab_pin.sym} 540 2430 0 0 {name=l327 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 2400 0 0 {name=l328 sig_type=std_logic lab=vss}
T {small, it only drives flop 2} 570 2040 0 0 0.2 0.2 {}
