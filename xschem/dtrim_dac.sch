v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -600 0 0 {name=p1 lab=dtrim0}
C {ipin.sym} -600 -560 0 0 {name=p2 lab=dtrim1}
C {ipin.sym} -600 -520 0 0 {name=p3 lab=dtrim2}
C {ipin.sym} -600 -480 0 0 {name=p4 lab=dtrim3}
C {ipin.sym} -600 -440 0 0 {name=p5 lab=dtrim4}
C {opin.sym} -600 -400 0 0 {name=p6 lab=refp}
C {opin.sym} -600 -360 0 0 {name=p7 lab=refn}
C {iopin.sym} -600 -320 0 0 {name=p8 lab=vdd}
C {iopin.sym} -600 -280 0 0 {name=p9 lab=vss}
T {small-swing R-2R ladders between divider taps 39 mV apart, sign by output swap} -600 -700 0 0 0.3 0.3 {}
T {2R unit 50k (w=0.5u l=98.19u), R is two units in parallel} -600 -660 0 0 0.2 0.2 {}
T {Full-swing legs would need a 1:31 attenuator for 2.4 mV a side, so the legs swing 39 mV.} -600 -630 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} -400 0 0 0 {name=RD1 w=0.5u l=15.05u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -400 -30 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -400 30 0 0 {name=l2 sig_type=std_logic lab=vtop}
T {tap divider, about 40 uA} -370 -50 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} -400 150 0 0 {name=RD2 w=2u l=7.21u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -400 120 0 0 {name=l3 sig_type=std_logic lab=vtop}
C {lab_pin.sym} -400 180 0 0 {name=l4 sig_type=std_logic lab=vmid}
C {sg13g2_pr/rppd.sym} -400 300 0 0 {name=RD3 w=2u l=7.21u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -400 270 0 0 {name=l5 sig_type=std_logic lab=vmid}
C {lab_pin.sym} -400 330 0 0 {name=l6 sig_type=std_logic lab=vbot}
C {sg13g2_pr/rppd.sym} -400 450 0 0 {name=RD4 w=0.5u l=39.67u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -400 420 0 0 {name=l7 sig_type=std_logic lab=vbot}
C {lab_pin.sym} -400 480 0 0 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=MA0P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -270 0 0 {name=l10 sig_type=std_logic lab=db0}
C {lab_pin.sym} -20 -300 0 1 {name=l11 sig_type=std_logic lab=dtrim0}
C {lab_pin.sym} 20 -300 0 0 {name=l12 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -180 0 0 {name=MA0N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -210 0 0 {name=l13 sig_type=std_logic lab=db0}
C {lab_pin.sym} 20 -150 0 0 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 -180 0 1 {name=l15 sig_type=std_logic lab=dtrim0}
C {lab_pin.sym} 20 -180 0 0 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -300 0 0 {name=MB0P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -330 0 0 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 -270 0 0 {name=l18 sig_type=std_logic lab=dt0}
C {lab_pin.sym} 180 -300 0 1 {name=l19 sig_type=std_logic lab=db0}
C {lab_pin.sym} 220 -300 0 0 {name=l20 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -180 0 0 {name=MB0N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -210 0 0 {name=l21 sig_type=std_logic lab=dt0}
C {lab_pin.sym} 220 -150 0 0 {name=l22 sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 -180 0 1 {name=l23 sig_type=std_logic lab=db0}
C {lab_pin.sym} 220 -180 0 0 {name=l24 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -300 0 0 {name=MA1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -330 0 0 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 -270 0 0 {name=l26 sig_type=std_logic lab=db1}
C {lab_pin.sym} 380 -300 0 1 {name=l27 sig_type=std_logic lab=dtrim1}
C {lab_pin.sym} 420 -300 0 0 {name=l28 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -180 0 0 {name=MA1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -210 0 0 {name=l29 sig_type=std_logic lab=db1}
C {lab_pin.sym} 420 -150 0 0 {name=l30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 -180 0 1 {name=l31 sig_type=std_logic lab=dtrim1}
C {lab_pin.sym} 420 -180 0 0 {name=l32 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -300 0 0 {name=MB1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -330 0 0 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 -270 0 0 {name=l34 sig_type=std_logic lab=dt1}
C {lab_pin.sym} 580 -300 0 1 {name=l35 sig_type=std_logic lab=db1}
C {lab_pin.sym} 620 -300 0 0 {name=l36 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -180 0 0 {name=MB1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -210 0 0 {name=l37 sig_type=std_logic lab=dt1}
C {lab_pin.sym} 620 -150 0 0 {name=l38 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 -180 0 1 {name=l39 sig_type=std_logic lab=db1}
C {lab_pin.sym} 620 -180 0 0 {name=l40 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -300 0 0 {name=MA2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -330 0 0 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 -270 0 0 {name=l42 sig_type=std_logic lab=db2}
C {lab_pin.sym} 780 -300 0 1 {name=l43 sig_type=std_logic lab=dtrim2}
C {lab_pin.sym} 820 -300 0 0 {name=l44 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -180 0 0 {name=MA2N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -210 0 0 {name=l45 sig_type=std_logic lab=db2}
C {lab_pin.sym} 820 -150 0 0 {name=l46 sig_type=std_logic lab=vss}
C {lab_pin.sym} 780 -180 0 1 {name=l47 sig_type=std_logic lab=dtrim2}
C {lab_pin.sym} 820 -180 0 0 {name=l48 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -300 0 0 {name=MB2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -330 0 0 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 -270 0 0 {name=l50 sig_type=std_logic lab=dt2}
C {lab_pin.sym} 980 -300 0 1 {name=l51 sig_type=std_logic lab=db2}
C {lab_pin.sym} 1020 -300 0 0 {name=l52 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -180 0 0 {name=MB2N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -210 0 0 {name=l53 sig_type=std_logic lab=dt2}
C {lab_pin.sym} 1020 -150 0 0 {name=l54 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 -180 0 1 {name=l55 sig_type=std_logic lab=db2}
C {lab_pin.sym} 1020 -180 0 0 {name=l56 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -300 0 0 {name=MA3P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -330 0 0 {name=l57 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 -270 0 0 {name=l58 sig_type=std_logic lab=db3}
C {lab_pin.sym} 1180 -300 0 1 {name=l59 sig_type=std_logic lab=dtrim3}
C {lab_pin.sym} 1220 -300 0 0 {name=l60 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -180 0 0 {name=MA3N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -210 0 0 {name=l61 sig_type=std_logic lab=db3}
C {lab_pin.sym} 1220 -150 0 0 {name=l62 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1180 -180 0 1 {name=l63 sig_type=std_logic lab=dtrim3}
C {lab_pin.sym} 1220 -180 0 0 {name=l64 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -300 0 0 {name=MB3P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -330 0 0 {name=l65 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 -270 0 0 {name=l66 sig_type=std_logic lab=dt3}
C {lab_pin.sym} 1380 -300 0 1 {name=l67 sig_type=std_logic lab=db3}
C {lab_pin.sym} 1420 -300 0 0 {name=l68 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -180 0 0 {name=MB3N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -210 0 0 {name=l69 sig_type=std_logic lab=dt3}
C {lab_pin.sym} 1420 -150 0 0 {name=l70 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1380 -180 0 1 {name=l71 sig_type=std_logic lab=db3}
C {lab_pin.sym} 1420 -180 0 0 {name=l72 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 100 0 0 {name=MpH0 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 0 {name=l73 sig_type=std_logic lab=vtop}
C {lab_pin.sym} 20 130 0 0 {name=l74 sig_type=std_logic lab=gp0}
C {lab_pin.sym} -20 100 0 1 {name=l75 sig_type=std_logic lab=db0}
C {lab_pin.sym} 20 100 0 0 {name=l76 sig_type=std_logic lab=vdd}
T {switches see 0.85 V, so PMOS only} 60 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 100 0 0 {name=MpL0 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 70 0 0 {name=l77 sig_type=std_logic lab=vmid}
C {lab_pin.sym} 220 130 0 0 {name=l78 sig_type=std_logic lab=gp0}
C {lab_pin.sym} 180 100 0 1 {name=l79 sig_type=std_logic lab=dt0}
C {lab_pin.sym} 220 100 0 0 {name=l80 sig_type=std_logic lab=vdd}
C {sg13g2_pr/rppd.sym} 0 300 0 0 {name=RpL0 w=0.5u l=98.19u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 270 0 0 {name=l81 sig_type=std_logic lab=gp0}
C {lab_pin.sym} 0 330 0 0 {name=l82 sig_type=std_logic lab=ap0}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 100 0 0 {name=MpH1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 70 0 0 {name=l83 sig_type=std_logic lab=vtop}
C {lab_pin.sym} 420 130 0 0 {name=l84 sig_type=std_logic lab=gp1}
C {lab_pin.sym} 380 100 0 1 {name=l85 sig_type=std_logic lab=db1}
C {lab_pin.sym} 420 100 0 0 {name=l86 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 100 0 0 {name=MpL1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 70 0 0 {name=l87 sig_type=std_logic lab=vmid}
C {lab_pin.sym} 620 130 0 0 {name=l88 sig_type=std_logic lab=gp1}
C {lab_pin.sym} 580 100 0 1 {name=l89 sig_type=std_logic lab=dt1}
C {lab_pin.sym} 620 100 0 0 {name=l90 sig_type=std_logic lab=vdd}
C {sg13g2_pr/rppd.sym} 400 300 0 0 {name=RpL1 w=0.5u l=98.19u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 270 0 0 {name=l91 sig_type=std_logic lab=gp1}
C {lab_pin.sym} 400 330 0 0 {name=l92 sig_type=std_logic lab=ap1}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 100 0 0 {name=MpH2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 70 0 0 {name=l93 sig_type=std_logic lab=vtop}
C {lab_pin.sym} 820 130 0 0 {name=l94 sig_type=std_logic lab=gp2}
C {lab_pin.sym} 780 100 0 1 {name=l95 sig_type=std_logic lab=db2}
C {lab_pin.sym} 820 100 0 0 {name=l96 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 100 0 0 {name=MpL2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 70 0 0 {name=l97 sig_type=std_logic lab=vmid}
C {lab_pin.sym} 1020 130 0 0 {name=l98 sig_type=std_logic lab=gp2}
C {lab_pin.sym} 980 100 0 1 {name=l99 sig_type=std_logic lab=dt2}
C {lab_pin.sym} 1020 100 0 0 {name=l100 sig_type=std_logic lab=vdd}
C {sg13g2_pr/rppd.sym} 800 300 0 0 {name=RpL2 w=0.5u l=98.19u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 270 0 0 {name=l101 sig_type=std_logic lab=gp2}
C {lab_pin.sym} 800 330 0 0 {name=l102 sig_type=std_logic lab=ap2}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 100 0 0 {name=MpH3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 70 0 0 {name=l103 sig_type=std_logic lab=vtop}
C {lab_pin.sym} 1220 130 0 0 {name=l104 sig_type=std_logic lab=gp3}
C {lab_pin.sym} 1180 100 0 1 {name=l105 sig_type=std_logic lab=db3}
C {lab_pin.sym} 1220 100 0 0 {name=l106 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 100 0 0 {name=MpL3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 70 0 0 {name=l107 sig_type=std_logic lab=vmid}
C {lab_pin.sym} 1420 130 0 0 {name=l108 sig_type=std_logic lab=gp3}
C {lab_pin.sym} 1380 100 0 1 {name=l109 sig_type=std_logic lab=dt3}
C {lab_pin.sym} 1420 100 0 0 {name=l110 sig_type=std_logic lab=vdd}
C {sg13g2_pr/rppd.sym} 1200 300 0 0 {name=RpL3 w=0.5u l=98.19u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 270 0 0 {name=l111 sig_type=std_logic lab=gp3}
C {lab_pin.sym} 1200 330 0 0 {name=l112 sig_type=std_logic lab=ap3}
C {sg13g2_pr/rppd.sym} 200 450 0 0 {name=RpS0 w=0.5u l=98.19u model=rppd body=vss spiceprefix=X b=0 m=2}
C {lab_pin.sym} 200 420 0 0 {name=l113 sig_type=std_logic lab=ap0}
C {lab_pin.sym} 200 480 0 0 {name=l114 sig_type=std_logic lab=ap1}
C {sg13g2_pr/rppd.sym} 600 450 0 0 {name=RpS1 w=0.5u l=98.19u model=rppd body=vss spiceprefix=X b=0 m=2}
C {lab_pin.sym} 600 420 0 0 {name=l115 sig_type=std_logic lab=ap1}
C {lab_pin.sym} 600 480 0 0 {name=l116 sig_type=std_logic lab=ap2}
C {sg13g2_pr/rppd.sym} 1000 450 0 0 {name=RpS2 w=0.5u l=98.19u model=rppd body=vss spiceprefix=X b=0 m=2}
C {lab_pin.sym} 1000 420 0 0 {name=l117 sig_type=std_logic lab=ap2}
C {lab_pin.sym} 1000 480 0 0 {name=l118 sig_type=std_logic lab=ap3}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 100 0 0 {name=MpT l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 70 0 0 {name=l119 sig_type=std_logic lab=vmid}
C {lab_pin.sym} -180 130 0 0 {name=l120 sig_type=std_logic lab=gpt}
C {lab_pin.sym} -220 100 0 1 {name=l121 sig_type=std_logic lab=vss}
C {lab_pin.sym} -180 100 0 0 {name=l122 sig_type=std_logic lab=vdd}
T {dummy switch matches the termination leg} -140 50 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} -200 300 0 0 {name=RpT w=0.5u l=98.19u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -200 270 0 0 {name=l123 sig_type=std_logic lab=gpt}
C {lab_pin.sym} -200 330 0 0 {name=l124 sig_type=std_logic lab=ap0}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 700 0 0 {name=MnH0 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 670 0 0 {name=l125 sig_type=std_logic lab=vbot}
C {lab_pin.sym} 20 730 0 0 {name=l126 sig_type=std_logic lab=gn0}
C {lab_pin.sym} -20 700 0 1 {name=l127 sig_type=std_logic lab=db0}
C {lab_pin.sym} 20 700 0 0 {name=l128 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 700 0 0 {name=MnL0 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 670 0 0 {name=l129 sig_type=std_logic lab=vmid}
C {lab_pin.sym} 220 730 0 0 {name=l130 sig_type=std_logic lab=gn0}
C {lab_pin.sym} 180 700 0 1 {name=l131 sig_type=std_logic lab=dt0}
C {lab_pin.sym} 220 700 0 0 {name=l132 sig_type=std_logic lab=vdd}
C {sg13g2_pr/rppd.sym} 0 900 0 0 {name=RnL0 w=0.5u l=98.19u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 870 0 0 {name=l133 sig_type=std_logic lab=gn0}
C {lab_pin.sym} 0 930 0 0 {name=l134 sig_type=std_logic lab=an0}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 700 0 0 {name=MnH1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 670 0 0 {name=l135 sig_type=std_logic lab=vbot}
C {lab_pin.sym} 420 730 0 0 {name=l136 sig_type=std_logic lab=gn1}
C {lab_pin.sym} 380 700 0 1 {name=l137 sig_type=std_logic lab=db1}
C {lab_pin.sym} 420 700 0 0 {name=l138 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 700 0 0 {name=MnL1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 670 0 0 {name=l139 sig_type=std_logic lab=vmid}
C {lab_pin.sym} 620 730 0 0 {name=l140 sig_type=std_logic lab=gn1}
C {lab_pin.sym} 580 700 0 1 {name=l141 sig_type=std_logic lab=dt1}
C {lab_pin.sym} 620 700 0 0 {name=l142 sig_type=std_logic lab=vdd}
C {sg13g2_pr/rppd.sym} 400 900 0 0 {name=RnL1 w=0.5u l=98.19u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 870 0 0 {name=l143 sig_type=std_logic lab=gn1}
C {lab_pin.sym} 400 930 0 0 {name=l144 sig_type=std_logic lab=an1}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 700 0 0 {name=MnH2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 670 0 0 {name=l145 sig_type=std_logic lab=vbot}
C {lab_pin.sym} 820 730 0 0 {name=l146 sig_type=std_logic lab=gn2}
C {lab_pin.sym} 780 700 0 1 {name=l147 sig_type=std_logic lab=db2}
C {lab_pin.sym} 820 700 0 0 {name=l148 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 700 0 0 {name=MnL2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 670 0 0 {name=l149 sig_type=std_logic lab=vmid}
C {lab_pin.sym} 1020 730 0 0 {name=l150 sig_type=std_logic lab=gn2}
C {lab_pin.sym} 980 700 0 1 {name=l151 sig_type=std_logic lab=dt2}
C {lab_pin.sym} 1020 700 0 0 {name=l152 sig_type=std_logic lab=vdd}
C {sg13g2_pr/rppd.sym} 800 900 0 0 {name=RnL2 w=0.5u l=98.19u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 870 0 0 {name=l153 sig_type=std_logic lab=gn2}
C {lab_pin.sym} 800 930 0 0 {name=l154 sig_type=std_logic lab=an2}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 700 0 0 {name=MnH3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 670 0 0 {name=l155 sig_type=std_logic lab=vbot}
C {lab_pin.sym} 1220 730 0 0 {name=l156 sig_type=std_logic lab=gn3}
C {lab_pin.sym} 1180 700 0 1 {name=l157 sig_type=std_logic lab=db3}
C {lab_pin.sym} 1220 700 0 0 {name=l158 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 700 0 0 {name=MnL3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 670 0 0 {name=l159 sig_type=std_logic lab=vmid}
C {lab_pin.sym} 1420 730 0 0 {name=l160 sig_type=std_logic lab=gn3}
C {lab_pin.sym} 1380 700 0 1 {name=l161 sig_type=std_logic lab=dt3}
C {lab_pin.sym} 1420 700 0 0 {name=l162 sig_type=std_logic lab=vdd}
C {sg13g2_pr/rppd.sym} 1200 900 0 0 {name=RnL3 w=0.5u l=98.19u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 870 0 0 {name=l163 sig_type=std_logic lab=gn3}
C {lab_pin.sym} 1200 930 0 0 {name=l164 sig_type=std_logic lab=an3}
C {sg13g2_pr/rppd.sym} 200 1050 0 0 {name=RnS0 w=0.5u l=98.19u model=rppd body=vss spiceprefix=X b=0 m=2}
C {lab_pin.sym} 200 1020 0 0 {name=l165 sig_type=std_logic lab=an0}
C {lab_pin.sym} 200 1080 0 0 {name=l166 sig_type=std_logic lab=an1}
C {sg13g2_pr/rppd.sym} 600 1050 0 0 {name=RnS1 w=0.5u l=98.19u model=rppd body=vss spiceprefix=X b=0 m=2}
C {lab_pin.sym} 600 1020 0 0 {name=l167 sig_type=std_logic lab=an1}
C {lab_pin.sym} 600 1080 0 0 {name=l168 sig_type=std_logic lab=an2}
C {sg13g2_pr/rppd.sym} 1000 1050 0 0 {name=RnS2 w=0.5u l=98.19u model=rppd body=vss spiceprefix=X b=0 m=2}
C {lab_pin.sym} 1000 1020 0 0 {name=l169 sig_type=std_logic lab=an2}
C {lab_pin.sym} 1000 1080 0 0 {name=l170 sig_type=std_logic lab=an3}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 700 0 0 {name=MnT l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 670 0 0 {name=l171 sig_type=std_logic lab=vmid}
C {lab_pin.sym} -180 730 0 0 {name=l172 sig_type=std_logic lab=gnt}
C {lab_pin.sym} -220 700 0 1 {name=l173 sig_type=std_logic lab=vss}
C {lab_pin.sym} -180 700 0 0 {name=l174 sig_type=std_logic lab=vdd}
C {sg13g2_pr/rppd.sym} -200 900 0 0 {name=RnT w=0.5u l=98.19u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -200 870 0 0 {name=l175 sig_type=std_logic lab=gnt}
C {lab_pin.sym} -200 930 0 0 {name=l176 sig_type=std_logic lab=an0}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -300 0 0 {name=MSP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -330 0 0 {name=l177 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2020 -270 0 0 {name=l178 sig_type=std_logic lab=sb}
C {lab_pin.sym} 1980 -300 0 1 {name=l179 sig_type=std_logic lab=dtrim4}
C {lab_pin.sym} 2020 -300 0 0 {name=l180 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -180 0 0 {name=MSN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -210 0 0 {name=l181 sig_type=std_logic lab=sb}
C {lab_pin.sym} 2020 -150 0 0 {name=l182 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1980 -180 0 1 {name=l183 sig_type=std_logic lab=dtrim4}
C {lab_pin.sym} 2020 -180 0 0 {name=l184 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 100 0 0 {name=MT1N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 70 0 0 {name=l185 sig_type=std_logic lab=ap3}
C {lab_pin.sym} 2020 130 0 0 {name=l186 sig_type=std_logic lab=refp}
C {lab_pin.sym} 1980 100 0 1 {name=l187 sig_type=std_logic lab=sb}
C {lab_pin.sym} 2020 100 0 0 {name=l188 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 100 0 0 {name=MT1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 70 0 0 {name=l189 sig_type=std_logic lab=refp}
C {lab_pin.sym} 2220 130 0 0 {name=l190 sig_type=std_logic lab=ap3}
C {lab_pin.sym} 2180 100 0 1 {name=l191 sig_type=std_logic lab=dtrim4}
C {lab_pin.sym} 2220 100 0 0 {name=l192 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 300 0 0 {name=MT2N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 270 0 0 {name=l193 sig_type=std_logic lab=an3}
C {lab_pin.sym} 2020 330 0 0 {name=l194 sig_type=std_logic lab=refn}
C {lab_pin.sym} 1980 300 0 1 {name=l195 sig_type=std_logic lab=sb}
C {lab_pin.sym} 2020 300 0 0 {name=l196 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 300 0 0 {name=MT2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 270 0 0 {name=l197 sig_type=std_logic lab=refn}
C {lab_pin.sym} 2220 330 0 0 {name=l198 sig_type=std_logic lab=an3}
C {lab_pin.sym} 2180 300 0 1 {name=l199 sig_type=std_logic lab=dtrim4}
C {lab_pin.sym} 2220 300 0 0 {name=l200 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 500 0 0 {name=MT3N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 470 0 0 {name=l201 sig_type=std_logic lab=ap3}
C {lab_pin.sym} 2020 530 0 0 {name=l202 sig_type=std_logic lab=refn}
C {lab_pin.sym} 1980 500 0 1 {name=l203 sig_type=std_logic lab=dtrim4}
C {lab_pin.sym} 2020 500 0 0 {name=l204 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 500 0 0 {name=MT3P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 470 0 0 {name=l205 sig_type=std_logic lab=refn}
C {lab_pin.sym} 2220 530 0 0 {name=l206 sig_type=std_logic lab=ap3}
C {lab_pin.sym} 2180 500 0 1 {name=l207 sig_type=std_logic lab=sb}
C {lab_pin.sym} 2220 500 0 0 {name=l208 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 700 0 0 {name=MT4N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 670 0 0 {name=l209 sig_type=std_logic lab=an3}
C {lab_pin.sym} 2020 730 0 0 {name=l210 sig_type=std_logic lab=refp}
C {lab_pin.sym} 1980 700 0 1 {name=l211 sig_type=std_logic lab=dtrim4}
C {lab_pin.sym} 2020 700 0 0 {name=l212 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 700 0 0 {name=MT4P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 670 0 0 {name=l213 sig_type=std_logic lab=refp}
C {lab_pin.sym} 2220 730 0 0 {name=l214 sig_type=std_logic lab=an3}
C {lab_pin.sym} 2180 700 0 1 {name=l215 sig_type=std_logic lab=sb}
C {lab_pin.sym} 2220 700 0 0 {name=l216 sig_type=std_logic lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 2600 100 0 0 {name=C1 model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
C {lab_pin.sym} 2600 70 0 0 {name=l217 sig_type=std_logic lab=refp}
C {lab_pin.sym} 2600 130 0 0 {name=l218 sig_type=std_logic lab=vss}
T {decoupling against kickback} 2630 50 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2600 300 0 0 {name=C2 model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
C {lab_pin.sym} 2600 270 0 0 {name=l219 sig_type=std_logic lab=refn}
C {lab_pin.sym} 2600 330 0 0 {name=l220 sig_type=std_logic lab=vss}
