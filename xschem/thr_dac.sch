v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -600 0 0 {name=p1 lab=thr0}
C {ipin.sym} -600 -560 0 0 {name=p2 lab=thr1}
C {ipin.sym} -600 -520 0 0 {name=p3 lab=thr2}
C {ipin.sym} -600 -480 0 0 {name=p4 lab=thr3}
C {ipin.sym} -600 -440 0 0 {name=p5 lab=thr4}
C {ipin.sym} -600 -400 0 0 {name=p6 lab=thr5}
C {ipin.sym} -600 -360 0 0 {name=p7 lab=thr6}
C {ipin.sym} -600 -320 0 0 {name=p8 lab=thr_neg}
C {opin.sym} -600 -280 0 0 {name=p9 lab=refp}
C {opin.sym} -600 -240 0 0 {name=p10 lab=refn}
C {iopin.sym} -600 -200 0 0 {name=p11 lab=vdd}
C {iopin.sym} -600 -160 0 0 {name=p12 lab=vss}
T {R-2R ladder per side, attenuated towards the common mode, sign by output swap} -600 -700 0 0 0.3 0.3 {}
T {2R unit 100k (w=0.5u l=196.65u), R is two units in parallel} -600 -660 0 0 0.2 0.2 {}
T {A string would need 128 taps and switches a side, so the ladder is R-2R with inverter legs.} -600 -630 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=MA0P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -270 0 0 {name=l2 sig_type=std_logic lab=thrb0}
C {lab_pin.sym} -20 -300 0 1 {name=l3 sig_type=std_logic lab=thr0}
C {lab_pin.sym} 20 -300 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {code buffer} 60 -350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -180 0 0 {name=MA0N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -210 0 0 {name=l5 sig_type=std_logic lab=thrb0}
C {lab_pin.sym} 20 -150 0 0 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 -180 0 1 {name=l7 sig_type=std_logic lab=thr0}
C {lab_pin.sym} 20 -180 0 0 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP0P l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 30 0 0 {name=l10 sig_type=std_logic lab=legp0}
C {lab_pin.sym} -20 0 0 1 {name=l11 sig_type=std_logic lab=thrb0}
C {lab_pin.sym} 20 0 0 0 {name=l12 sig_type=std_logic lab=vdd}
T {leg switch, Ron under 1% of 2R, N and P matched} 60 -50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 120 0 0 {name=MP0N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 90 0 0 {name=l13 sig_type=std_logic lab=legp0}
C {lab_pin.sym} 20 150 0 0 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 120 0 1 {name=l15 sig_type=std_logic lab=thrb0}
C {lab_pin.sym} 20 120 0 0 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=MN0P l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 330 0 0 {name=l18 sig_type=std_logic lab=legn0}
C {lab_pin.sym} -20 300 0 1 {name=l19 sig_type=std_logic lab=thr0}
C {lab_pin.sym} 20 300 0 0 {name=l20 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 420 0 0 {name=MN0N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 390 0 0 {name=l21 sig_type=std_logic lab=legn0}
C {lab_pin.sym} 20 450 0 0 {name=l22 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 420 0 1 {name=l23 sig_type=std_logic lab=thr0}
C {lab_pin.sym} 20 420 0 0 {name=l24 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -300 0 0 {name=MA1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -330 0 0 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 -270 0 0 {name=l26 sig_type=std_logic lab=thrb1}
C {lab_pin.sym} 380 -300 0 1 {name=l27 sig_type=std_logic lab=thr1}
C {lab_pin.sym} 420 -300 0 0 {name=l28 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -180 0 0 {name=MA1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -210 0 0 {name=l29 sig_type=std_logic lab=thrb1}
C {lab_pin.sym} 420 -150 0 0 {name=l30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 -180 0 1 {name=l31 sig_type=std_logic lab=thr1}
C {lab_pin.sym} 420 -180 0 0 {name=l32 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MP1P l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 30 0 0 {name=l34 sig_type=std_logic lab=legp1}
C {lab_pin.sym} 380 0 0 1 {name=l35 sig_type=std_logic lab=thrb1}
C {lab_pin.sym} 420 0 0 0 {name=l36 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 120 0 0 {name=MP1N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 90 0 0 {name=l37 sig_type=std_logic lab=legp1}
C {lab_pin.sym} 420 150 0 0 {name=l38 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 120 0 1 {name=l39 sig_type=std_logic lab=thrb1}
C {lab_pin.sym} 420 120 0 0 {name=l40 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 300 0 0 {name=MN1P l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 270 0 0 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 330 0 0 {name=l42 sig_type=std_logic lab=legn1}
C {lab_pin.sym} 380 300 0 1 {name=l43 sig_type=std_logic lab=thr1}
C {lab_pin.sym} 420 300 0 0 {name=l44 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 420 0 0 {name=MN1N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 390 0 0 {name=l45 sig_type=std_logic lab=legn1}
C {lab_pin.sym} 420 450 0 0 {name=l46 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 420 0 1 {name=l47 sig_type=std_logic lab=thr1}
C {lab_pin.sym} 420 420 0 0 {name=l48 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -300 0 0 {name=MA2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -330 0 0 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 -270 0 0 {name=l50 sig_type=std_logic lab=thrb2}
C {lab_pin.sym} 780 -300 0 1 {name=l51 sig_type=std_logic lab=thr2}
C {lab_pin.sym} 820 -300 0 0 {name=l52 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -180 0 0 {name=MA2N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -210 0 0 {name=l53 sig_type=std_logic lab=thrb2}
C {lab_pin.sym} 820 -150 0 0 {name=l54 sig_type=std_logic lab=vss}
C {lab_pin.sym} 780 -180 0 1 {name=l55 sig_type=std_logic lab=thr2}
C {lab_pin.sym} 820 -180 0 0 {name=l56 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MP2P l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l57 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 30 0 0 {name=l58 sig_type=std_logic lab=legp2}
C {lab_pin.sym} 780 0 0 1 {name=l59 sig_type=std_logic lab=thrb2}
C {lab_pin.sym} 820 0 0 0 {name=l60 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 120 0 0 {name=MP2N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 90 0 0 {name=l61 sig_type=std_logic lab=legp2}
C {lab_pin.sym} 820 150 0 0 {name=l62 sig_type=std_logic lab=vss}
C {lab_pin.sym} 780 120 0 1 {name=l63 sig_type=std_logic lab=thrb2}
C {lab_pin.sym} 820 120 0 0 {name=l64 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 300 0 0 {name=MN2P l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 270 0 0 {name=l65 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 330 0 0 {name=l66 sig_type=std_logic lab=legn2}
C {lab_pin.sym} 780 300 0 1 {name=l67 sig_type=std_logic lab=thr2}
C {lab_pin.sym} 820 300 0 0 {name=l68 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 420 0 0 {name=MN2N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 390 0 0 {name=l69 sig_type=std_logic lab=legn2}
C {lab_pin.sym} 820 450 0 0 {name=l70 sig_type=std_logic lab=vss}
C {lab_pin.sym} 780 420 0 1 {name=l71 sig_type=std_logic lab=thr2}
C {lab_pin.sym} 820 420 0 0 {name=l72 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -300 0 0 {name=MA3P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -330 0 0 {name=l73 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 -270 0 0 {name=l74 sig_type=std_logic lab=thrb3}
C {lab_pin.sym} 1180 -300 0 1 {name=l75 sig_type=std_logic lab=thr3}
C {lab_pin.sym} 1220 -300 0 0 {name=l76 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -180 0 0 {name=MA3N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -210 0 0 {name=l77 sig_type=std_logic lab=thrb3}
C {lab_pin.sym} 1220 -150 0 0 {name=l78 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1180 -180 0 1 {name=l79 sig_type=std_logic lab=thr3}
C {lab_pin.sym} 1220 -180 0 0 {name=l80 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MP3P l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l81 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 30 0 0 {name=l82 sig_type=std_logic lab=legp3}
C {lab_pin.sym} 1180 0 0 1 {name=l83 sig_type=std_logic lab=thrb3}
C {lab_pin.sym} 1220 0 0 0 {name=l84 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 120 0 0 {name=MP3N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 90 0 0 {name=l85 sig_type=std_logic lab=legp3}
C {lab_pin.sym} 1220 150 0 0 {name=l86 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1180 120 0 1 {name=l87 sig_type=std_logic lab=thrb3}
C {lab_pin.sym} 1220 120 0 0 {name=l88 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 300 0 0 {name=MN3P l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 270 0 0 {name=l89 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 330 0 0 {name=l90 sig_type=std_logic lab=legn3}
C {lab_pin.sym} 1180 300 0 1 {name=l91 sig_type=std_logic lab=thr3}
C {lab_pin.sym} 1220 300 0 0 {name=l92 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 420 0 0 {name=MN3N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 390 0 0 {name=l93 sig_type=std_logic lab=legn3}
C {lab_pin.sym} 1220 450 0 0 {name=l94 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1180 420 0 1 {name=l95 sig_type=std_logic lab=thr3}
C {lab_pin.sym} 1220 420 0 0 {name=l96 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -300 0 0 {name=MA4P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -330 0 0 {name=l97 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 -270 0 0 {name=l98 sig_type=std_logic lab=thrb4}
C {lab_pin.sym} 1580 -300 0 1 {name=l99 sig_type=std_logic lab=thr4}
C {lab_pin.sym} 1620 -300 0 0 {name=l100 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -180 0 0 {name=MA4N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -210 0 0 {name=l101 sig_type=std_logic lab=thrb4}
C {lab_pin.sym} 1620 -150 0 0 {name=l102 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 -180 0 1 {name=l103 sig_type=std_logic lab=thr4}
C {lab_pin.sym} 1620 -180 0 0 {name=l104 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=MP4P l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l105 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 30 0 0 {name=l106 sig_type=std_logic lab=legp4}
C {lab_pin.sym} 1580 0 0 1 {name=l107 sig_type=std_logic lab=thrb4}
C {lab_pin.sym} 1620 0 0 0 {name=l108 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 120 0 0 {name=MP4N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 90 0 0 {name=l109 sig_type=std_logic lab=legp4}
C {lab_pin.sym} 1620 150 0 0 {name=l110 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 120 0 1 {name=l111 sig_type=std_logic lab=thrb4}
C {lab_pin.sym} 1620 120 0 0 {name=l112 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 300 0 0 {name=MN4P l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 270 0 0 {name=l113 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 330 0 0 {name=l114 sig_type=std_logic lab=legn4}
C {lab_pin.sym} 1580 300 0 1 {name=l115 sig_type=std_logic lab=thr4}
C {lab_pin.sym} 1620 300 0 0 {name=l116 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 420 0 0 {name=MN4N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 390 0 0 {name=l117 sig_type=std_logic lab=legn4}
C {lab_pin.sym} 1620 450 0 0 {name=l118 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 420 0 1 {name=l119 sig_type=std_logic lab=thr4}
C {lab_pin.sym} 1620 420 0 0 {name=l120 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -300 0 0 {name=MA5P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -330 0 0 {name=l121 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2020 -270 0 0 {name=l122 sig_type=std_logic lab=thrb5}
C {lab_pin.sym} 1980 -300 0 1 {name=l123 sig_type=std_logic lab=thr5}
C {lab_pin.sym} 2020 -300 0 0 {name=l124 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -180 0 0 {name=MA5N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -210 0 0 {name=l125 sig_type=std_logic lab=thrb5}
C {lab_pin.sym} 2020 -150 0 0 {name=l126 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1980 -180 0 1 {name=l127 sig_type=std_logic lab=thr5}
C {lab_pin.sym} 2020 -180 0 0 {name=l128 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 0 0 0 {name=MP5P l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 0 {name=l129 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2020 30 0 0 {name=l130 sig_type=std_logic lab=legp5}
C {lab_pin.sym} 1980 0 0 1 {name=l131 sig_type=std_logic lab=thrb5}
C {lab_pin.sym} 2020 0 0 0 {name=l132 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 120 0 0 {name=MP5N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 90 0 0 {name=l133 sig_type=std_logic lab=legp5}
C {lab_pin.sym} 2020 150 0 0 {name=l134 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1980 120 0 1 {name=l135 sig_type=std_logic lab=thrb5}
C {lab_pin.sym} 2020 120 0 0 {name=l136 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 300 0 0 {name=MN5P l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 270 0 0 {name=l137 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2020 330 0 0 {name=l138 sig_type=std_logic lab=legn5}
C {lab_pin.sym} 1980 300 0 1 {name=l139 sig_type=std_logic lab=thr5}
C {lab_pin.sym} 2020 300 0 0 {name=l140 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 420 0 0 {name=MN5N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 390 0 0 {name=l141 sig_type=std_logic lab=legn5}
C {lab_pin.sym} 2020 450 0 0 {name=l142 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1980 420 0 1 {name=l143 sig_type=std_logic lab=thr5}
C {lab_pin.sym} 2020 420 0 0 {name=l144 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -300 0 0 {name=MA6P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -330 0 0 {name=l145 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2420 -270 0 0 {name=l146 sig_type=std_logic lab=thrb6}
C {lab_pin.sym} 2380 -300 0 1 {name=l147 sig_type=std_logic lab=thr6}
C {lab_pin.sym} 2420 -300 0 0 {name=l148 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -180 0 0 {name=MA6N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -210 0 0 {name=l149 sig_type=std_logic lab=thrb6}
C {lab_pin.sym} 2420 -150 0 0 {name=l150 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2380 -180 0 1 {name=l151 sig_type=std_logic lab=thr6}
C {lab_pin.sym} 2420 -180 0 0 {name=l152 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 0 0 0 {name=MP6P l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 0 {name=l153 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2420 30 0 0 {name=l154 sig_type=std_logic lab=legp6}
C {lab_pin.sym} 2380 0 0 1 {name=l155 sig_type=std_logic lab=thrb6}
C {lab_pin.sym} 2420 0 0 0 {name=l156 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 120 0 0 {name=MP6N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 90 0 0 {name=l157 sig_type=std_logic lab=legp6}
C {lab_pin.sym} 2420 150 0 0 {name=l158 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2380 120 0 1 {name=l159 sig_type=std_logic lab=thrb6}
C {lab_pin.sym} 2420 120 0 0 {name=l160 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 300 0 0 {name=MN6P l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 270 0 0 {name=l161 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2420 330 0 0 {name=l162 sig_type=std_logic lab=legn6}
C {lab_pin.sym} 2380 300 0 1 {name=l163 sig_type=std_logic lab=thr6}
C {lab_pin.sym} 2420 300 0 0 {name=l164 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 420 0 0 {name=MN6N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 390 0 0 {name=l165 sig_type=std_logic lab=legn6}
C {lab_pin.sym} 2420 450 0 0 {name=l166 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2380 420 0 1 {name=l167 sig_type=std_logic lab=thr6}
C {lab_pin.sym} 2420 420 0 0 {name=l168 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 0 700 0 0 {name=RpL0 w=0.5u l=196.65u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 670 0 0 {name=l169 sig_type=std_logic lab=legp0}
C {lab_pin.sym} 0 730 0 0 {name=l170 sig_type=std_logic lab=ap0}
C {sg13g2_pr/rppd.sym} 400 700 0 0 {name=RpL1 w=0.5u l=196.65u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 670 0 0 {name=l171 sig_type=std_logic lab=legp1}
C {lab_pin.sym} 400 730 0 0 {name=l172 sig_type=std_logic lab=ap1}
C {sg13g2_pr/rppd.sym} 800 700 0 0 {name=RpL2 w=0.5u l=196.65u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 670 0 0 {name=l173 sig_type=std_logic lab=legp2}
C {lab_pin.sym} 800 730 0 0 {name=l174 sig_type=std_logic lab=ap2}
C {sg13g2_pr/rppd.sym} 1200 700 0 0 {name=RpL3 w=0.5u l=196.65u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 670 0 0 {name=l175 sig_type=std_logic lab=legp3}
C {lab_pin.sym} 1200 730 0 0 {name=l176 sig_type=std_logic lab=ap3}
C {sg13g2_pr/rppd.sym} 1600 700 0 0 {name=RpL4 w=0.5u l=196.65u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 670 0 0 {name=l177 sig_type=std_logic lab=legp4}
C {lab_pin.sym} 1600 730 0 0 {name=l178 sig_type=std_logic lab=ap4}
C {sg13g2_pr/rppd.sym} 2000 700 0 0 {name=RpL5 w=0.5u l=196.65u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 670 0 0 {name=l179 sig_type=std_logic lab=legp5}
C {lab_pin.sym} 2000 730 0 0 {name=l180 sig_type=std_logic lab=ap5}
C {sg13g2_pr/rppd.sym} 2400 700 0 0 {name=RpL6 w=0.5u l=196.65u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 670 0 0 {name=l181 sig_type=std_logic lab=legp6}
C {lab_pin.sym} 2400 730 0 0 {name=l182 sig_type=std_logic lab=ap6}
C {sg13g2_pr/rppd.sym} 200 850 0 0 {name=RpS0 w=0.5u l=196.65u model=rppd body=vss spiceprefix=X b=0 m=2}
C {lab_pin.sym} 200 820 0 0 {name=l183 sig_type=std_logic lab=ap0}
C {lab_pin.sym} 200 880 0 0 {name=l184 sig_type=std_logic lab=ap1}
C {sg13g2_pr/rppd.sym} 600 850 0 0 {name=RpS1 w=0.5u l=196.65u model=rppd body=vss spiceprefix=X b=0 m=2}
C {lab_pin.sym} 600 820 0 0 {name=l185 sig_type=std_logic lab=ap1}
C {lab_pin.sym} 600 880 0 0 {name=l186 sig_type=std_logic lab=ap2}
C {sg13g2_pr/rppd.sym} 1000 850 0 0 {name=RpS2 w=0.5u l=196.65u model=rppd body=vss spiceprefix=X b=0 m=2}
C {lab_pin.sym} 1000 820 0 0 {name=l187 sig_type=std_logic lab=ap2}
C {lab_pin.sym} 1000 880 0 0 {name=l188 sig_type=std_logic lab=ap3}
C {sg13g2_pr/rppd.sym} 1400 850 0 0 {name=RpS3 w=0.5u l=196.65u model=rppd body=vss spiceprefix=X b=0 m=2}
C {lab_pin.sym} 1400 820 0 0 {name=l189 sig_type=std_logic lab=ap3}
C {lab_pin.sym} 1400 880 0 0 {name=l190 sig_type=std_logic lab=ap4}
C {sg13g2_pr/rppd.sym} 1800 850 0 0 {name=RpS4 w=0.5u l=196.65u model=rppd body=vss spiceprefix=X b=0 m=2}
C {lab_pin.sym} 1800 820 0 0 {name=l191 sig_type=std_logic lab=ap4}
C {lab_pin.sym} 1800 880 0 0 {name=l192 sig_type=std_logic lab=ap5}
C {sg13g2_pr/rppd.sym} 2200 850 0 0 {name=RpS5 w=0.5u l=196.65u model=rppd body=vss spiceprefix=X b=0 m=2}
C {lab_pin.sym} 2200 820 0 0 {name=l193 sig_type=std_logic lab=ap5}
C {lab_pin.sym} 2200 880 0 0 {name=l194 sig_type=std_logic lab=ap6}
C {sg13g2_pr/rppd.sym} -200 700 0 0 {name=RpT w=0.5u l=196.65u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -200 670 0 0 {name=l195 sig_type=std_logic lab=ap0}
C {lab_pin.sym} -200 730 0 0 {name=l196 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 2800 700 0 0 {name=RpU w=0.5u l=19.48u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2800 670 0 0 {name=l197 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2800 730 0 0 {name=l198 sig_type=std_logic lab=ap6}
T {10.0k sets the common mode} 2830 650 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 3000 700 0 0 {name=RpD w=0.5u l=93.32u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3000 670 0 0 {name=l199 sig_type=std_logic lab=ap6}
C {lab_pin.sym} 3000 730 0 0 {name=l200 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 0 1100 0 0 {name=RnL0 w=0.5u l=196.65u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1070 0 0 {name=l201 sig_type=std_logic lab=legn0}
C {lab_pin.sym} 0 1130 0 0 {name=l202 sig_type=std_logic lab=an0}
C {sg13g2_pr/rppd.sym} 400 1100 0 0 {name=RnL1 w=0.5u l=196.65u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 1070 0 0 {name=l203 sig_type=std_logic lab=legn1}
C {lab_pin.sym} 400 1130 0 0 {name=l204 sig_type=std_logic lab=an1}
C {sg13g2_pr/rppd.sym} 800 1100 0 0 {name=RnL2 w=0.5u l=196.65u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 1070 0 0 {name=l205 sig_type=std_logic lab=legn2}
C {lab_pin.sym} 800 1130 0 0 {name=l206 sig_type=std_logic lab=an2}
C {sg13g2_pr/rppd.sym} 1200 1100 0 0 {name=RnL3 w=0.5u l=196.65u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 1070 0 0 {name=l207 sig_type=std_logic lab=legn3}
C {lab_pin.sym} 1200 1130 0 0 {name=l208 sig_type=std_logic lab=an3}
C {sg13g2_pr/rppd.sym} 1600 1100 0 0 {name=RnL4 w=0.5u l=196.65u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 1070 0 0 {name=l209 sig_type=std_logic lab=legn4}
C {lab_pin.sym} 1600 1130 0 0 {name=l210 sig_type=std_logic lab=an4}
C {sg13g2_pr/rppd.sym} 2000 1100 0 0 {name=RnL5 w=0.5u l=196.65u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 1070 0 0 {name=l211 sig_type=std_logic lab=legn5}
C {lab_pin.sym} 2000 1130 0 0 {name=l212 sig_type=std_logic lab=an5}
C {sg13g2_pr/rppd.sym} 2400 1100 0 0 {name=RnL6 w=0.5u l=196.65u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 1070 0 0 {name=l213 sig_type=std_logic lab=legn6}
C {lab_pin.sym} 2400 1130 0 0 {name=l214 sig_type=std_logic lab=an6}
C {sg13g2_pr/rppd.sym} 200 1250 0 0 {name=RnS0 w=0.5u l=196.65u model=rppd body=vss spiceprefix=X b=0 m=2}
C {lab_pin.sym} 200 1220 0 0 {name=l215 sig_type=std_logic lab=an0}
C {lab_pin.sym} 200 1280 0 0 {name=l216 sig_type=std_logic lab=an1}
C {sg13g2_pr/rppd.sym} 600 1250 0 0 {name=RnS1 w=0.5u l=196.65u model=rppd body=vss spiceprefix=X b=0 m=2}
C {lab_pin.sym} 600 1220 0 0 {name=l217 sig_type=std_logic lab=an1}
C {lab_pin.sym} 600 1280 0 0 {name=l218 sig_type=std_logic lab=an2}
C {sg13g2_pr/rppd.sym} 1000 1250 0 0 {name=RnS2 w=0.5u l=196.65u model=rppd body=vss spiceprefix=X b=0 m=2}
C {lab_pin.sym} 1000 1220 0 0 {name=l219 sig_type=std_logic lab=an2}
C {lab_pin.sym} 1000 1280 0 0 {name=l220 sig_type=std_logic lab=an3}
C {sg13g2_pr/rppd.sym} 1400 1250 0 0 {name=RnS3 w=0.5u l=196.65u model=rppd body=vss spiceprefix=X b=0 m=2}
C {lab_pin.sym} 1400 1220 0 0 {name=l221 sig_type=std_logic lab=an3}
C {lab_pin.sym} 1400 1280 0 0 {name=l222 sig_type=std_logic lab=an4}
C {sg13g2_pr/rppd.sym} 1800 1250 0 0 {name=RnS4 w=0.5u l=196.65u model=rppd body=vss spiceprefix=X b=0 m=2}
C {lab_pin.sym} 1800 1220 0 0 {name=l223 sig_type=std_logic lab=an4}
C {lab_pin.sym} 1800 1280 0 0 {name=l224 sig_type=std_logic lab=an5}
C {sg13g2_pr/rppd.sym} 2200 1250 0 0 {name=RnS5 w=0.5u l=196.65u model=rppd body=vss spiceprefix=X b=0 m=2}
C {lab_pin.sym} 2200 1220 0 0 {name=l225 sig_type=std_logic lab=an5}
C {lab_pin.sym} 2200 1280 0 0 {name=l226 sig_type=std_logic lab=an6}
C {sg13g2_pr/rppd.sym} -200 1100 0 0 {name=RnT w=0.5u l=196.65u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -200 1070 0 0 {name=l227 sig_type=std_logic lab=an0}
C {lab_pin.sym} -200 1130 0 0 {name=l228 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 2800 1100 0 0 {name=RnU w=0.5u l=24.38u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2800 1070 0 0 {name=l229 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2800 1130 0 0 {name=l230 sig_type=std_logic lab=an6}
C {sg13g2_pr/rppd.sym} 3000 1100 0 0 {name=RnD w=0.5u l=48.05u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3000 1070 0 0 {name=l231 sig_type=std_logic lab=an6}
C {lab_pin.sym} 3000 1130 0 0 {name=l232 sig_type=std_logic lab=vss}
T {refp ladder: thr code, zero code at the common mode} -600 650 0 0 0.2 0.2 {}
T {refn ladder: inverted code, zero code 127 LSB below} -600 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3400 -300 0 0 {name=MSP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3420 -330 0 0 {name=l233 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3420 -270 0 0 {name=l234 sig_type=std_logic lab=negb}
C {lab_pin.sym} 3380 -300 0 1 {name=l235 sig_type=std_logic lab=thr_neg}
C {lab_pin.sym} 3420 -300 0 0 {name=l236 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 -180 0 0 {name=MSN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3420 -210 0 0 {name=l237 sig_type=std_logic lab=negb}
C {lab_pin.sym} 3420 -150 0 0 {name=l238 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3380 -180 0 1 {name=l239 sig_type=std_logic lab=thr_neg}
C {lab_pin.sym} 3420 -180 0 0 {name=l240 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 100 0 0 {name=MT1N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3420 70 0 0 {name=l241 sig_type=std_logic lab=ap6}
C {lab_pin.sym} 3420 130 0 0 {name=l242 sig_type=std_logic lab=refp}
C {lab_pin.sym} 3380 100 0 1 {name=l243 sig_type=std_logic lab=negb}
C {lab_pin.sym} 3420 100 0 0 {name=l244 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 100 0 0 {name=MT1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 70 0 0 {name=l245 sig_type=std_logic lab=refp}
C {lab_pin.sym} 3620 130 0 0 {name=l246 sig_type=std_logic lab=ap6}
C {lab_pin.sym} 3580 100 0 1 {name=l247 sig_type=std_logic lab=thr_neg}
C {lab_pin.sym} 3620 100 0 0 {name=l248 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 300 0 0 {name=MT2N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3420 270 0 0 {name=l249 sig_type=std_logic lab=an6}
C {lab_pin.sym} 3420 330 0 0 {name=l250 sig_type=std_logic lab=refn}
C {lab_pin.sym} 3380 300 0 1 {name=l251 sig_type=std_logic lab=negb}
C {lab_pin.sym} 3420 300 0 0 {name=l252 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 300 0 0 {name=MT2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 270 0 0 {name=l253 sig_type=std_logic lab=refn}
C {lab_pin.sym} 3620 330 0 0 {name=l254 sig_type=std_logic lab=an6}
C {lab_pin.sym} 3580 300 0 1 {name=l255 sig_type=std_logic lab=thr_neg}
C {lab_pin.sym} 3620 300 0 0 {name=l256 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 500 0 0 {name=MT3N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3420 470 0 0 {name=l257 sig_type=std_logic lab=ap6}
C {lab_pin.sym} 3420 530 0 0 {name=l258 sig_type=std_logic lab=refn}
C {lab_pin.sym} 3380 500 0 1 {name=l259 sig_type=std_logic lab=thr_neg}
C {lab_pin.sym} 3420 500 0 0 {name=l260 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 500 0 0 {name=MT3P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 470 0 0 {name=l261 sig_type=std_logic lab=refn}
C {lab_pin.sym} 3620 530 0 0 {name=l262 sig_type=std_logic lab=ap6}
C {lab_pin.sym} 3580 500 0 1 {name=l263 sig_type=std_logic lab=negb}
C {lab_pin.sym} 3620 500 0 0 {name=l264 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 700 0 0 {name=MT4N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3420 670 0 0 {name=l265 sig_type=std_logic lab=an6}
C {lab_pin.sym} 3420 730 0 0 {name=l266 sig_type=std_logic lab=refp}
C {lab_pin.sym} 3380 700 0 1 {name=l267 sig_type=std_logic lab=thr_neg}
C {lab_pin.sym} 3420 700 0 0 {name=l268 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 700 0 0 {name=MT4P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 670 0 0 {name=l269 sig_type=std_logic lab=refp}
C {lab_pin.sym} 3620 730 0 0 {name=l270 sig_type=std_logic lab=an6}
C {lab_pin.sym} 3580 700 0 1 {name=l271 sig_type=std_logic lab=negb}
C {lab_pin.sym} 3620 700 0 0 {name=l272 sig_type=std_logic lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 4000 100 0 0 {name=C1 model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} 4000 70 0 0 {name=l273 sig_type=std_logic lab=refp}
C {lab_pin.sym} 4000 130 0 0 {name=l274 sig_type=std_logic lab=vss}
T {about 1 pF against slicer kickback} 4030 50 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 4000 300 0 0 {name=C2 model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} 4000 270 0 0 {name=l275 sig_type=std_logic lab=refn}
C {lab_pin.sym} 4000 330 0 0 {name=l276 sig_type=std_logic lab=vss}
