v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -700 -400 0 0 {name=p1 lab=inp}
C {ipin.sym} -700 -360 0 0 {name=p2 lab=inn}
C {ipin.sym} -700 -320 0 0 {name=p3 lab=refp}
C {ipin.sym} -700 -280 0 0 {name=p4 lab=refn}
C {ipin.sym} -700 -240 0 0 {name=p5 lab=clk}
C {opin.sym} -700 -200 0 0 {name=p6 lab=q}
C {opin.sym} -700 -160 0 0 {name=p7 lab=qb}
C {iopin.sym} -700 -120 0 0 {name=p8 lab=vdd}
C {iopin.sym} -700 -80 0 0 {name=p9 lab=vss}
T {StrongARM latch, reference pair beside the input pair} -700 -560 0 0 0.3 0.3 {}
T {Driven SR latch with a weak keeper} 1300 -560 0 0 0.3 0.3 {}
T {Input and reference pairs} -300 300 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 400 0 0 {name=M1 l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 370 0 0 {name=l1 sig_type=std_logic lab=xa}
C {lab_pin.sym} -180 430 0 0 {name=l2 sig_type=std_logic lab=tail}
C {lab_pin.sym} -220 400 0 1 {name=l3 sig_type=std_logic lab=inp}
C {lab_pin.sym} -180 400 0 0 {name=l4 sig_type=std_logic lab=vss}
T {W: 16u in four fingers, for regeneration at ss_hot; 1.6 times the input load of the earlier 10u} -140 350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 400 0 0 {name=M2 l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 370 0 0 {name=l5 sig_type=std_logic lab=xb}
C {lab_pin.sym} 420 430 0 0 {name=l6 sig_type=std_logic lab=tail}
C {lab_pin.sym} 380 400 0 1 {name=l7 sig_type=std_logic lab=inn}
C {lab_pin.sym} 420 400 0 0 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=M3 l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l9 sig_type=std_logic lab=xa}
C {lab_pin.sym} 20 430 0 0 {name=l10 sig_type=std_logic lab=tail}
C {lab_pin.sym} -20 400 0 1 {name=l11 sig_type=std_logic lab=gn}
C {lab_pin.sym} 20 400 0 0 {name=l12 sig_type=std_logic lab=vss}
T {equal to the input pair, threshold gain 1} 60 350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 400 0 0 {name=M4 l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 370 0 0 {name=l13 sig_type=std_logic lab=xb}
C {lab_pin.sym} 620 430 0 0 {name=l14 sig_type=std_logic lab=tail}
C {lab_pin.sym} 580 400 0 1 {name=l15 sig_type=std_logic lab=gp}
C {lab_pin.sym} 620 400 0 0 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 600 0 0 {name=M0 l=0.13u w=44u ng=22 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 570 0 0 {name=l17 sig_type=std_logic lab=tail}
C {lab_pin.sym} 220 630 0 0 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 600 0 1 {name=l19 sig_type=std_logic lab=clk}
C {lab_pin.sym} 220 600 0 0 {name=l20 sig_type=std_logic lab=vss}
T {W: 44u, tail for four 16u pair devices; its gate and wiring slow clk to 166 ps (20 to 80%) at ss_hot, extracted} 260 550 0 0 0.15 0.15 {}
T {Summer output replica on the reference gates} -300 760 0 0 0.25 0.25 {}
T {The signal gates are kicked down through the summer's 1 kohm load at every} -300 790 0 0 0.15 0.15 {}
T {evaluation, so the reference gates get the same source, else the threshold gain rises} -300 810 0 0 0.15 0.15 {}
T {by a quarter or more. It also keeps the kickback off the shared reference lines.} -300 830 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 900 0 0 {name=R1 w=1u l=3.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 870 0 0 {name=l21 sig_type=std_logic lab=refn}
C {lab_pin.sym} 0 930 0 0 {name=l22 sig_type=std_logic lab=gn}
T {same rppd as the summer load} 30 850 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 600 900 0 0 {name=R2 w=1u l=3.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 870 0 0 {name=l23 sig_type=std_logic lab=refp}
C {lab_pin.sym} 600 930 0 0 {name=l24 sig_type=std_logic lab=gp}
C {sg13g2_pr/cap_cmim.sym} 0 1060 0 0 {name=C1 model=cap_cmim w=4.5u l=4.5u m=1 spiceprefix=X}
C {lab_pin.sym} 0 1030 0 0 {name=l25 sig_type=std_logic lab=gn}
C {lab_pin.sym} 0 1090 0 0 {name=l26 sig_type=std_logic lab=vss}
T {30 fF, the summer output node share} 30 1010 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 600 1060 0 0 {name=C2 model=cap_cmim w=4.5u l=4.5u m=1 spiceprefix=X}
C {lab_pin.sym} 600 1030 0 0 {name=l27 sig_type=std_logic lab=gp}
C {lab_pin.sym} 600 1090 0 0 {name=l28 sig_type=std_logic lab=vss}
T {Regenerative latch and reset} -300 -260 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M5 l=0.15u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l29 sig_type=std_logic lab=om}
C {lab_pin.sym} 20 230 0 0 {name=l30 sig_type=std_logic lab=xa}
C {lab_pin.sym} -20 200 0 1 {name=l31 sig_type=std_logic lab=op}
C {lab_pin.sym} 20 200 0 0 {name=l32 sig_type=std_logic lab=vss}
T {L 0.15u: less gate load than 0.2u, 2 to 4 ps faster at ss_hot} 60 150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=M6 l=0.15u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 170 0 0 {name=l33 sig_type=std_logic lab=op}
C {lab_pin.sym} 420 230 0 0 {name=l34 sig_type=std_logic lab=xb}
C {lab_pin.sym} 380 200 0 1 {name=l35 sig_type=std_logic lab=om}
C {lab_pin.sym} 420 200 0 0 {name=l36 sig_type=std_logic lab=vss}
T {two fingers, one shared drain on the output} 60 -150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=M7 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 0 {name=l37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -70 0 0 {name=l38 sig_type=std_logic lab=om}
C {lab_pin.sym} -20 -100 0 1 {name=l39 sig_type=std_logic lab=op}
C {lab_pin.sym} 20 -100 0 0 {name=l40 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -100 0 0 {name=M8 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -130 0 0 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 -70 0 0 {name=l42 sig_type=std_logic lab=op}
C {lab_pin.sym} 380 -100 0 1 {name=l43 sig_type=std_logic lab=om}
C {lab_pin.sym} 420 -100 0 0 {name=l44 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -250 -100 0 0 {name=M9 l=0.13u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -230 -130 0 0 {name=l45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -230 -70 0 0 {name=l46 sig_type=std_logic lab=om}
C {lab_pin.sym} -270 -100 0 1 {name=l47 sig_type=std_logic lab=clk}
C {lab_pin.sym} -230 -100 0 0 {name=l48 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 650 -100 0 0 {name=M10 l=0.13u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 670 -130 0 0 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 670 -70 0 0 {name=l50 sig_type=std_logic lab=op}
C {lab_pin.sym} 630 -100 0 1 {name=l51 sig_type=std_logic lab=clk}
C {lab_pin.sym} 670 -100 0 0 {name=l52 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -250 200 0 0 {name=M11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -230 170 0 0 {name=l53 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -230 230 0 0 {name=l54 sig_type=std_logic lab=xa}
C {lab_pin.sym} -270 200 0 1 {name=l55 sig_type=std_logic lab=clk}
C {lab_pin.sym} -230 200 0 0 {name=l56 sig_type=std_logic lab=vdd}
T {X nodes reset too, else the reset current leaves an offset. Kept at 0.5u: a weaker X reset is faster at ss_hot but leaves the X nodes unequal, and the decision history passed 16 mV} -190 150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 650 200 0 0 {name=M12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 670 170 0 0 {name=l57 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 670 230 0 0 {name=l58 sig_type=std_logic lab=xb}
C {lab_pin.sym} 630 200 0 1 {name=l59 sig_type=std_logic lab=clk}
C {lab_pin.sym} 670 200 0 0 {name=l60 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -300 0 0 {name=M13 l=0.13u w=3.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -330 0 0 {name=l61 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1320 -270 0 0 {name=l62 sig_type=std_logic lab=dp}
C {lab_pin.sym} 1280 -300 0 1 {name=l63 sig_type=std_logic lab=om}
C {lab_pin.sym} 1320 -300 0 0 {name=l64 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -180 0 0 {name=M14 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -210 0 0 {name=l65 sig_type=std_logic lab=dp}
C {lab_pin.sym} 1320 -150 0 0 {name=l66 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 -180 0 1 {name=l67 sig_type=std_logic lab=om}
C {lab_pin.sym} 1320 -180 0 0 {name=l68 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -300 0 0 {name=M15 l=0.13u w=3.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -330 0 0 {name=l69 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 -270 0 0 {name=l70 sig_type=std_logic lab=dn}
C {lab_pin.sym} 1580 -300 0 1 {name=l71 sig_type=std_logic lab=op}
C {lab_pin.sym} 1620 -300 0 0 {name=l72 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -180 0 0 {name=M16 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -210 0 0 {name=l73 sig_type=std_logic lab=dn}
C {lab_pin.sym} 1620 -150 0 0 {name=l74 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 -180 0 1 {name=l75 sig_type=std_logic lab=op}
C {lab_pin.sym} 1620 -180 0 0 {name=l76 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 0 0 0 {name=M17 l=0.13u w=7u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 0 {name=l77 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1320 30 0 0 {name=l78 sig_type=std_logic lab=q}
C {lab_pin.sym} 1280 0 0 1 {name=l79 sig_type=std_logic lab=om}
C {lab_pin.sym} 1320 0 0 0 {name=l80 sig_type=std_logic lab=vdd}
T {q pulled up straight from om, the fast edge} 1360 -50 0 0 0.15 0.15 {}
T {PMOS 3.5u over NMOS 0.3u: dp rises as soon as om leaves the outputs' shared dip near vdd/2} 1360 -350 0 0 0.15 0.15 {}
T {6u, into the lane's load: two tap pairs, 35 fF of wire and a demux} 1360 70 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 120 0 0 {name=M18 l=0.13u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 90 0 0 {name=l81 sig_type=std_logic lab=q}
C {lab_pin.sym} 1320 150 0 0 {name=l82 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 120 0 1 {name=l83 sig_type=std_logic lab=dn}
C {lab_pin.sym} 1320 120 0 0 {name=l84 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=M19 l=0.13u w=7u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l85 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 30 0 0 {name=l86 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1580 0 0 1 {name=l87 sig_type=std_logic lab=op}
C {lab_pin.sym} 1620 0 0 0 {name=l88 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 120 0 0 {name=M20 l=0.13u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 90 0 0 {name=l89 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1620 150 0 0 {name=l90 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 120 0 1 {name=l91 sig_type=std_logic lab=dp}
C {lab_pin.sym} 1620 120 0 0 {name=l92 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 350 0 0 {name=M21 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 320 0 0 {name=l93 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1320 380 0 0 {name=l94 sig_type=std_logic lab=q}
C {lab_pin.sym} 1280 350 0 1 {name=l95 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1320 350 0 0 {name=l96 sig_type=std_logic lab=vdd}
T {weak keeper, holds through reset and yields fast} 1360 300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 470 0 0 {name=M22 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 440 0 0 {name=l97 sig_type=std_logic lab=q}
C {lab_pin.sym} 1320 500 0 0 {name=l98 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 470 0 1 {name=l99 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1320 470 0 0 {name=l100 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 350 0 0 {name=M23 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 320 0 0 {name=l101 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 380 0 0 {name=l102 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1580 350 0 1 {name=l103 sig_type=std_logic lab=q}
C {lab_pin.sym} 1620 350 0 0 {name=l104 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 470 0 0 {name=M24 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 440 0 0 {name=l105 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1620 500 0 0 {name=l106 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 470 0 1 {name=l107 sig_type=std_logic lab=q}
C {lab_pin.sym} 1620 470 0 0 {name=l108 sig_type=std_logic lab=vss}
T {Decision history} 1300 620 0 0 0.25 0.25 {}
T {The decision point moves towards a change of decision, by 14.1 mV at tt and 2.3 mV at ss_hot on the} 1300 650 0 0 0.15 0.15 {}
T {extracted slicer into the lane's load, about centres of -5.3 and -13.9 mV. Tap 2 cannot take} 1300 670 0 0 0.15 0.15 {}
T {it out: it moves the summer output that the data and error slicers share, while each slicer's shift} 1300 690 0 0 0.15 0.15 {}
T {follows that slicer's own previous decision, and the error slicer's previous decision is not the data.} 1300 710 0 0 0.15 0.15 {}
