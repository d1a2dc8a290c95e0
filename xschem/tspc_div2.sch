v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=ck}
C {ipin.sym} -400 40 0 0 {name=p2 lab=rst}
C {opin.sym} -400 80 0 0 {name=p3 lab=ckdiv}
C {opin.sym} -400 120 0 0 {name=p4 lab=ckdivb}
C {iopin.sym} -400 160 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 200 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=rst}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=pa}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l5 sig_type=std_logic lab=pa}
C {lab_pin.sym} -20 200 0 0 {name=l6 sig_type=std_logic lab=q}
C {lab_pin.sym} 20 230 0 0 {name=l7 sig_type=std_logic lab=pb}
C {lab_pin.sym} 20 200 0 0 {name=l8 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=MP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l9 sig_type=std_logic lab=pb}
C {lab_pin.sym} -20 400 0 0 {name=l10 sig_type=std_logic lab=ck}
C {lab_pin.sym} 20 430 0 0 {name=l11 sig_type=std_logic lab=n1}
C {lab_pin.sym} 20 400 0 0 {name=l12 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l13 sig_type=std_logic lab=n1}
C {lab_pin.sym} -20 600 0 0 {name=l14 sig_type=std_logic lab=q}
C {lab_pin.sym} 20 630 0 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 600 0 0 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=MNR l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l17 sig_type=std_logic lab=n1}
C {lab_pin.sym} -20 800 0 0 {name=l18 sig_type=std_logic lab=rst}
C {lab_pin.sym} 20 830 0 0 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 800 0 0 {name=l20 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 0 0 0 {name=MP3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -30 0 0 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 240 0 0 0 {name=l22 sig_type=std_logic lab=ck}
C {lab_pin.sym} 280 30 0 0 {name=l23 sig_type=std_logic lab=n2}
C {lab_pin.sym} 280 0 0 0 {name=l24 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 200 0 0 {name=MN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 170 0 0 {name=l25 sig_type=std_logic lab=n2}
C {lab_pin.sym} 240 200 0 0 {name=l26 sig_type=std_logic lab=n1}
C {lab_pin.sym} 280 230 0 0 {name=l27 sig_type=std_logic lab=xn}
C {lab_pin.sym} 280 200 0 0 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 400 0 0 {name=MN3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 370 0 0 {name=l29 sig_type=std_logic lab=xn}
C {lab_pin.sym} 240 400 0 0 {name=l30 sig_type=std_logic lab=ck}
C {lab_pin.sym} 280 430 0 0 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 400 0 0 {name=l32 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 0 0 0 {name=MP4 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 -30 0 0 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 500 0 0 0 {name=l34 sig_type=std_logic lab=n2}
C {lab_pin.sym} 540 30 0 0 {name=l35 sig_type=std_logic lab=q}
C {lab_pin.sym} 540 0 0 0 {name=l36 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 200 0 0 {name=MN4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 170 0 0 {name=l37 sig_type=std_logic lab=q}
C {lab_pin.sym} 500 200 0 0 {name=l38 sig_type=std_logic lab=ck}
C {lab_pin.sym} 540 230 0 0 {name=l39 sig_type=std_logic lab=yn}
C {lab_pin.sym} 540 200 0 0 {name=l40 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 400 0 0 {name=MN5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 370 0 0 {name=l41 sig_type=std_logic lab=yn}
C {lab_pin.sym} 500 400 0 0 {name=l42 sig_type=std_logic lab=n2}
C {lab_pin.sym} 540 430 0 0 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 400 0 0 {name=l44 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 0 0 0 {name=MNB1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l45 sig_type=std_logic lab=ckdivb}
C {lab_pin.sym} 760 0 0 0 {name=l46 sig_type=std_logic lab=q}
C {lab_pin.sym} 800 30 0 0 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 0 0 0 {name=l48 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 200 0 0 {name=MPB1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 170 0 0 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 760 200 0 0 {name=l50 sig_type=std_logic lab=q}
C {lab_pin.sym} 800 230 0 0 {name=l51 sig_type=std_logic lab=ckdivb}
C {lab_pin.sym} 800 200 0 0 {name=l52 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 400 0 0 {name=MNB2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 370 0 0 {name=l53 sig_type=std_logic lab=qb}
C {lab_pin.sym} 760 400 0 0 {name=l54 sig_type=std_logic lab=q}
C {lab_pin.sym} 800 430 0 0 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 400 0 0 {name=l56 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 600 0 0 {name=MPB2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 570 0 0 {name=l57 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 760 600 0 0 {name=l58 sig_type=std_logic lab=q}
C {lab_pin.sym} 800 630 0 0 {name=l59 sig_type=std_logic lab=qb}
C {lab_pin.sym} 800 600 0 0 {name=l60 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 800 0 0 {name=MNB3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 770 0 0 {name=l61 sig_type=std_logic lab=ckdiv}
C {lab_pin.sym} 760 800 0 0 {name=l62 sig_type=std_logic lab=qb}
C {lab_pin.sym} 800 830 0 0 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 800 0 0 {name=l64 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 1000 0 0 {name=MPB3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 970 0 0 {name=l65 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 760 1000 0 0 {name=l66 sig_type=std_logic lab=qb}
C {lab_pin.sym} 800 1030 0 0 {name=l67 sig_type=std_logic lab=ckdiv}
C {lab_pin.sym} 800 1000 0 0 {name=l68 sig_type=std_logic lab=vdd}
T {rst opens the pull-up, so n1 is held low} 50 40 0 0 0.2 0.2 {}
T {three in series, n1 charges in well under half a cycle} 50 240 0 0 0.2 0.2 {}
T {n1 low keeps n2 high and q low} 50 840 0 0 0.2 0.2 {}
T {precharge, n2 only loads MP4 and MN5} 310 40 0 0 0.2 0.2 {}
T {discharges n2 early in the high phase} 310 240 0 0 0.2 0.2 {}
T {q drives feedback and both buffers} 570 40 0 0 0.2 0.2 {}
T {pulls q low within the high phase} 570 240 0 0 0.2 0.2 {}
T {buffers for 60 fF of clock load} 830 40 0 0 0.2 0.2 {}
T {small, to keep the load on q down} 830 440 0 0 0.2 0.2 {}
T {same drive as ckdivb} 830 840 0 0 0.2 0.2 {}
