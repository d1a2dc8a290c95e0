v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=ck_p}
C {ipin.sym} -400 40 0 0 {name=p2 lab=ck_n}
C {opin.sym} -400 80 0 0 {name=p3 lab=ck0}
C {opin.sym} -400 120 0 0 {name=p4 lab=ck180}
C {iopin.sym} -400 160 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 200 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN1p l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=a1p}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=ck_p}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MP1p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 200 0 0 {name=l6 sig_type=std_logic lab=ck_p}
C {lab_pin.sym} 20 230 0 0 {name=l7 sig_type=std_logic lab=a1p}
C {lab_pin.sym} 20 200 0 0 {name=l8 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MN2p l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l9 sig_type=std_logic lab=a2p}
C {lab_pin.sym} -20 400 0 0 {name=l10 sig_type=std_logic lab=a1p}
C {lab_pin.sym} 20 430 0 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 400 0 0 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MP2p l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 600 0 0 {name=l14 sig_type=std_logic lab=a1p}
C {lab_pin.sym} 20 630 0 0 {name=l15 sig_type=std_logic lab=a2p}
C {lab_pin.sym} 20 600 0 0 {name=l16 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=MN3p l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l17 sig_type=std_logic lab=a3p}
C {lab_pin.sym} -20 800 0 0 {name=l18 sig_type=std_logic lab=a2p}
C {lab_pin.sym} 20 830 0 0 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 800 0 0 {name=l20 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=MP3p l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 0 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 1000 0 0 {name=l22 sig_type=std_logic lab=a2p}
C {lab_pin.sym} 20 1030 0 0 {name=l23 sig_type=std_logic lab=a3p}
C {lab_pin.sym} 20 1000 0 0 {name=l24 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=MN4p l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l25 sig_type=std_logic lab=ck0}
C {lab_pin.sym} -20 1200 0 0 {name=l26 sig_type=std_logic lab=a3p}
C {lab_pin.sym} 20 1230 0 0 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1200 0 0 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1400 0 0 {name=MP4p l=0.13u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1370 0 0 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 1400 0 0 {name=l30 sig_type=std_logic lab=a3p}
C {lab_pin.sym} 20 1430 0 0 {name=l31 sig_type=std_logic lab=ck0}
C {lab_pin.sym} 20 1400 0 0 {name=l32 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 0 0 0 {name=MN1n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -30 0 0 {name=l33 sig_type=std_logic lab=a1n}
C {lab_pin.sym} 240 0 0 0 {name=l34 sig_type=std_logic lab=ck_n}
C {lab_pin.sym} 280 30 0 0 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 0 0 0 {name=l36 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 200 0 0 {name=MP1n l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 170 0 0 {name=l37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 240 200 0 0 {name=l38 sig_type=std_logic lab=ck_n}
C {lab_pin.sym} 280 230 0 0 {name=l39 sig_type=std_logic lab=a1n}
C {lab_pin.sym} 280 200 0 0 {name=l40 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 400 0 0 {name=MN2n l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 370 0 0 {name=l41 sig_type=std_logic lab=a2n}
C {lab_pin.sym} 240 400 0 0 {name=l42 sig_type=std_logic lab=a1n}
C {lab_pin.sym} 280 430 0 0 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 400 0 0 {name=l44 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 600 0 0 {name=MP2n l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 570 0 0 {name=l45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 240 600 0 0 {name=l46 sig_type=std_logic lab=a1n}
C {lab_pin.sym} 280 630 0 0 {name=l47 sig_type=std_logic lab=a2n}
C {lab_pin.sym} 280 600 0 0 {name=l48 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 800 0 0 {name=MN3n l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 770 0 0 {name=l49 sig_type=std_logic lab=a3n}
C {lab_pin.sym} 240 800 0 0 {name=l50 sig_type=std_logic lab=a2n}
C {lab_pin.sym} 280 830 0 0 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 800 0 0 {name=l52 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 1000 0 0 {name=MP3n l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 970 0 0 {name=l53 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 240 1000 0 0 {name=l54 sig_type=std_logic lab=a2n}
C {lab_pin.sym} 280 1030 0 0 {name=l55 sig_type=std_logic lab=a3n}
C {lab_pin.sym} 280 1000 0 0 {name=l56 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1200 0 0 {name=MN4n l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1170 0 0 {name=l57 sig_type=std_logic lab=ck180}
C {lab_pin.sym} 240 1200 0 0 {name=l58 sig_type=std_logic lab=a3n}
C {lab_pin.sym} 280 1230 0 0 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 1200 0 0 {name=l60 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 1400 0 0 {name=MP4n l=0.13u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 1370 0 0 {name=l61 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 240 1400 0 0 {name=l62 sig_type=std_logic lab=a3n}
C {lab_pin.sym} 280 1430 0 0 {name=l63 sig_type=std_logic lab=ck180}
C {lab_pin.sym} 280 1400 0 0 {name=l64 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 0 0 0 {name=MNX2p l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -30 0 0 {name=l65 sig_type=std_logic lab=a2n}
C {lab_pin.sym} 500 0 0 0 {name=l66 sig_type=std_logic lab=a2p}
C {lab_pin.sym} 540 30 0 0 {name=l67 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 0 0 0 {name=l68 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 200 0 0 {name=MPX2p l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 170 0 0 {name=l69 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 500 200 0 0 {name=l70 sig_type=std_logic lab=a2p}
C {lab_pin.sym} 540 230 0 0 {name=l71 sig_type=std_logic lab=a2n}
C {lab_pin.sym} 540 200 0 0 {name=l72 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 400 0 0 {name=MNX2n l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 370 0 0 {name=l73 sig_type=std_logic lab=a2p}
C {lab_pin.sym} 500 400 0 0 {name=l74 sig_type=std_logic lab=a2n}
C {lab_pin.sym} 540 430 0 0 {name=l75 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 400 0 0 {name=l76 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 600 0 0 {name=MPX2n l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 570 0 0 {name=l77 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 500 600 0 0 {name=l78 sig_type=std_logic lab=a2n}
C {lab_pin.sym} 540 630 0 0 {name=l79 sig_type=std_logic lab=a2p}
C {lab_pin.sym} 540 600 0 0 {name=l80 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 0 0 0 {name=MNX3p l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l81 sig_type=std_logic lab=a3n}
C {lab_pin.sym} 760 0 0 0 {name=l82 sig_type=std_logic lab=a3p}
C {lab_pin.sym} 800 30 0 0 {name=l83 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 0 0 0 {name=l84 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 200 0 0 {name=MPX3p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 170 0 0 {name=l85 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 760 200 0 0 {name=l86 sig_type=std_logic lab=a3p}
C {lab_pin.sym} 800 230 0 0 {name=l87 sig_type=std_logic lab=a3n}
C {lab_pin.sym} 800 200 0 0 {name=l88 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 400 0 0 {name=MNX3n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 370 0 0 {name=l89 sig_type=std_logic lab=a3p}
C {lab_pin.sym} 760 400 0 0 {name=l90 sig_type=std_logic lab=a3n}
C {lab_pin.sym} 800 430 0 0 {name=l91 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 400 0 0 {name=l92 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 600 0 0 {name=MPX3n l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 570 0 0 {name=l93 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 760 600 0 0 {name=l94 sig_type=std_logic lab=a3n}
C {lab_pin.sym} 800 630 0 0 {name=l95 sig_type=std_logic lab=a3p}
C {lab_pin.sym} 800 600 0 0 {name=l96 sig_type=std_logic lab=vdd}
T {small, the 50 ohm source sees 3 fF} 50 40 0 0 0.2 0.2 {}
T {fanout of about 2.5} 50 440 0 0 0.2 0.2 {}
T {fanout of about 3 a stage} 50 840 0 0 0.2 0.2 {}
T {two slicers (about 45 fF each), divider and wire} 50 1240 0 0 0.2 0.2 {}
T {same as the ck0 side} 310 40 0 0 0.2 0.2 {}
T {same as the ck0 side} 310 440 0 0 0.2 0.2 {}
T {same as the ck0 side} 310 840 0 0 0.2 0.2 {}
T {same as the ck0 side} 310 1240 0 0 0.2 0.2 {}
T {cross pair, a third of the stage it loads} 570 40 0 0 0.2 0.2 {}
T {a third of stage 3, holds the phases complementary} 830 40 0 0 0.2 0.2 {}
