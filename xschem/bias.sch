v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=iref}
C {opin.sym} -400 40 0 0 {name=p2 lab=nbias}
C {opin.sym} -400 80 0 0 {name=p3 lab=pbias}
C {iopin.sym} -400 120 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 160 0 0 {name=p5 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN1 l=0.5u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=n1}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=n1}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MN2 l=0.5u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l5 sig_type=std_logic lab=d2}
C {lab_pin.sym} -20 200 0 0 {name=l6 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 20 230 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 200 0 0 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 0 0 0 {name=MP1 l=0.5u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -30 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 240 0 0 0 {name=l10 sig_type=std_logic lab=pdiode}
C {lab_pin.sym} 280 30 0 0 {name=l11 sig_type=std_logic lab=pdiode}
C {lab_pin.sym} 280 0 0 0 {name=l12 sig_type=std_logic lab=vdd}
C {sg13g2_pr/rppd.sym} 520 0 0 0 {name=R1 w=0.5e-6 l=10e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 -30 0 0 {name=l13 sig_type=std_logic lab=n1}
C {lab_pin.sym} 520 30 0 0 {name=l14 sig_type=std_logic lab=nbias}
C {sg13g2_pr/rppd.sym} 520 200 0 0 {name=R2 w=0.5e-6 l=10e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 170 0 0 {name=l15 sig_type=std_logic lab=pdiode}
C {lab_pin.sym} 520 230 0 0 {name=l16 sig_type=std_logic lab=pbias}
C {sg13g2_pr/cap_cmim.sym} 780 0 0 0 {name=C1 model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 780 -30 0 0 {name=l17 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 780 30 0 0 {name=l18 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 780 200 0 0 {name=C2 model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 780 170 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 230 0 0 {name=l20 sig_type=std_logic lab=pbias}
T {nbias unit as a diode, 50 uA} 50 40 0 0 0.2 0.2 {}
T {unit copy feeds the pbias diode through MNX} 50 240 0 0 0.2 0.2 {}
T {pbias unit as a diode, 50 uA} 310 40 0 0 0.2 0.2 {}
T {about 5 kohm, keeps tail kicks off the diode} 550 40 0 0 0.2 0.2 {}
T {2 pF, 10 ns with R1} 810 40 0 0 0.2 0.2 {}
T {2 pF to vdd, so pbias rides the supply} 810 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -200 0 0 {name=MNY l=0.5u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 0 {name=l21 sig_type=std_logic lab=iref}
C {lab_pin.sym} -20 -200 0 0 {name=l22 sig_type=std_logic lab=iref}
C {lab_pin.sym} 20 -170 0 0 {name=l23 sig_type=std_logic lab=n1}
C {lab_pin.sym} 20 -200 0 0 {name=l24 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MNX l=0.5u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l25 sig_type=std_logic lab=pdiode}
C {lab_pin.sym} -20 400 0 0 {name=l26 sig_type=std_logic lab=iref}
C {lab_pin.sym} 20 430 0 0 {name=l27 sig_type=std_logic lab=d2}
C {lab_pin.sym} 20 400 0 0 {name=l28 sig_type=std_logic lab=vss}
T {cascode pair: iref climbs MNY onto the MN1 diode, and MNX cascodes MN2 from the same gate. At tt and ff MN2's drain sits within 12 mV of MN1's. At ss the PMOS diode (0.49 to 0.51 V) leaves MNX 0.1 V in triode, MN2's drain sits 33 to 49 mV low and pbias runs 1.3 to 2.3% under iref. iref sits at 0.66 to 0.95 V (0.95 V at ss, -40 C)} 50 -280 0 0 0.2 0.2 {}
