v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -700 -700 0 0 {name=p1 lab=inp}
C {ipin.sym} -700 -660 0 0 {name=p2 lab=inn}
C {ipin.sym} -700 -620 0 0 {name=p3 lab=boost0}
C {ipin.sym} -700 -580 0 0 {name=p4 lab=boost1}
C {ipin.sym} -700 -540 0 0 {name=p5 lab=boost2}
C {opin.sym} -700 -500 0 0 {name=p6 lab=outp}
C {opin.sym} -700 -460 0 0 {name=p7 lab=outn}
C {ipin.sym} -700 -420 0 0 {name=p8 lab=nbias}
C {iopin.sym} -700 -380 0 0 {name=p9 lab=vdd}
C {iopin.sym} -700 -340 0 0 {name=p10 lab=vss}
C {sg13g2_pr/rppd.sym} 0 -700 0 0 {name=RLP
w=20e-6
l=18.2e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 -730 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 -670 0 1 {name=l12 sig_type=std_logic lab=outn}
C {sg13g2_pr/rppd.sym} 200 -700 0 0 {name=RLN
w=20e-6
l=18.2e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 200 -730 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 200 -670 0 1 {name=l14 sig_type=std_logic lab=outp}
T {RL 240 ohm, 20/18.2 um: 1.35 mA puts outp/outn at 0.875 V, the centre of 0.80 to 0.95 V over the corners; the area holds load mismatch to 0.1%} 300 -740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 -500 0 0 {name=M1
l=0.2u
w=80u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 0 -530 0 1 {name=l15 sig_type=std_logic lab=outn}
C {lab_pin.sym} -40 -500 0 0 {name=l16 sig_type=std_logic lab=inp}
C {lab_pin.sym} 0 -470 0 1 {name=l17 sig_type=std_logic lab=sp}
C {lab_pin.sym} 0 -500 0 1 {name=l18 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 130 -500 0 0 {name=M2
l=0.2u
w=80u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 150 -530 0 1 {name=l19 sig_type=std_logic lab=outp}
C {lab_pin.sym} 110 -500 0 0 {name=l20 sig_type=std_logic lab=inn}
C {lab_pin.sym} 150 -470 0 1 {name=l21 sig_type=std_logic lab=sn}
C {lab_pin.sym} 150 -500 0 1 {name=l22 sig_type=std_logic lab=vss}
T {pair 80/0.2 um, 8 fingers: gm 15 mS at 1.4 mA, 1.9 mV of the offset sigma} 280 -540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 -300 0 0 {name=MTP
l=1u
w=20u
ng=2
m=27
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 0 -330 0 1 {name=l23 sig_type=std_logic lab=sp}
C {lab_pin.sym} -40 -300 0 0 {name=l24 sig_type=std_logic lab=ntail}
C {lab_pin.sym} 0 -270 0 1 {name=l25 sig_type=std_logic lab=vss}
C {lab_pin.sym} 0 -300 0 1 {name=l26 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 130 -300 0 0 {name=MTN
l=1u
w=20u
ng=2
m=27
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 150 -330 0 1 {name=l27 sig_type=std_logic lab=sn}
C {lab_pin.sym} 110 -300 0 0 {name=l28 sig_type=std_logic lab=ntail}
C {lab_pin.sym} 150 -270 0 1 {name=l29 sig_type=std_logic lab=vss}
C {lab_pin.sym} 150 -300 0 1 {name=l30 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -1000 -150 0 0 {name=MBR
l=0.5u
w=5u
ng=1
m=2
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -980 -180 0 1 {name=l31 sig_type=std_logic lab=cbd}
C {lab_pin.sym} -1020 -150 0 0 {name=l32 sig_type=std_logic lab=nbias}
C {lab_pin.sym} -980 -120 0 1 {name=l33 sig_type=std_logic lab=vss}
C {lab_pin.sym} -980 -150 0 1 {name=l34 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -1000 -300 0 0 {name=MPR
l=1u
w=40u
ng=4
m=4
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -980 -330 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -1020 -300 0 0 {name=l36 sig_type=std_logic lab=pref}
C {lab_pin.sym} -980 -270 0 1 {name=l37 sig_type=std_logic lab=pref}
C {lab_pin.sym} -980 -300 0 1 {name=l38 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -800 -300 0 0 {name=MPM
l=1u
w=40u
ng=4
m=4
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -780 -330 0 1 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -820 -300 0 0 {name=l40 sig_type=std_logic lab=pref}
C {lab_pin.sym} -780 -270 0 1 {name=l41 sig_type=std_logic lab=ntail}
C {lab_pin.sym} -780 -300 0 1 {name=l42 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 -150 0 0 {name=MND
l=1u
w=20u
ng=2
m=2
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -780 -180 0 1 {name=l43 sig_type=std_logic lab=ntail}
C {lab_pin.sym} -820 -150 0 0 {name=l44 sig_type=std_logic lab=ntail}
C {lab_pin.sym} -780 -120 0 1 {name=l45 sig_type=std_logic lab=vss}
C {lab_pin.sym} -780 -150 0 1 {name=l46 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} -600 -150 0 0 {name=CNT
model=cap_cmim
w=25.82e-6
l=25.82e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} -600 -180 0 1 {name=l47 sig_type=std_logic lab=ntail}
C {lab_pin.sym} -600 -120 0 1 {name=l48 sig_type=std_logic lab=vss}
T {two bias units and a 1:1 PMOS mirror feed the 20/1 um diode (100 uA); the PMOS pair is wide so that pref leaves room for MX} -1000 -400 0 0 0.2 0.2 {}
T {tails 27 x 20/1 um a side: 1.4 mA; twice the unit's W/L at eight times its area, for a 0.19 V Vdsat at ss_hot and a small tail share of the boost-7 offset} 280 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1300 -500 0 0 {name=RSF
w=2e-6
l=3.69e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1300 -530 0 1 {name=l49 sig_type=std_logic lab=sp}
C {lab_pin.sym} 1300 -470 0 1 {name=l50 sig_type=std_logic lab=sn}
T {Rs at boost 7: 514 ohm, 10 dB from DC to the 640 MHz peak} 1360 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1550 -500 0 0 {name=CSF
model=cap_cmim
w=44.72e-6
l=44.72e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 1550 -530 0 1 {name=l51 sig_type=std_logic lab=sp}
C {lab_pin.sym} 1550 -470 0 1 {name=l52 sig_type=std_logic lab=sn}
C {sg13g2_pr/cap_cmim.sym} 1800 -500 0 0 {name=CSL
model=cap_cmim
w=31.62e-6
l=31.62e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 1800 -530 0 1 {name=l53 sig_type=std_logic lab=sp}
C {lab_pin.sym} 1800 -470 0 1 {name=l54 sig_type=std_logic lab=ncs}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 -350 0 0 {name=MCS
l=0.13u
w=40u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1800 -380 0 1 {name=l55 sig_type=std_logic lab=ncs}
C {lab_pin.sym} 1760 -350 0 0 {name=l56 sig_type=std_logic lab=en4}
C {lab_pin.sym} 1800 -320 0 1 {name=l57 sig_type=std_logic lab=sn}
C {lab_pin.sym} 1800 -350 0 1 {name=l58 sig_type=std_logic lab=vss}
T {Cs 3 pF fixed; 1.5 pF more below code 4 keeps the zero under 640 MHz while Rs is small} 1550 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 -500 0 0 {name=MS1
l=0.13u
w=100u
ng=25
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2100 -530 0 1 {name=l59 sig_type=std_logic lab=sp}
C {lab_pin.sym} 2060 -500 0 0 {name=l60 sig_type=std_logic lab=en1}
C {lab_pin.sym} 2100 -470 0 1 {name=l61 sig_type=std_logic lab=sn}
C {lab_pin.sym} 2100 -500 0 1 {name=l62 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 2300 -600 0 0 {name=RD2A
w=4e-6
l=2.01e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 2300 -630 0 1 {name=l63 sig_type=std_logic lab=sp}
C {lab_pin.sym} 2300 -570 0 1 {name=l64 sig_type=std_logic lab=leg2a}
C {sg13g2_pr/sg13_lv_nmos.sym} 2280 -500 0 0 {name=MS2
l=0.13u
w=64u
ng=16
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2300 -530 0 1 {name=l65 sig_type=std_logic lab=leg2a}
C {lab_pin.sym} 2260 -500 0 0 {name=l66 sig_type=std_logic lab=en2}
C {lab_pin.sym} 2300 -470 0 1 {name=l67 sig_type=std_logic lab=leg2b}
C {lab_pin.sym} 2300 -500 0 1 {name=l68 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 2300 -400 0 0 {name=RD2B
w=4e-6
l=2.01e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 2300 -430 0 1 {name=l69 sig_type=std_logic lab=leg2b}
C {lab_pin.sym} 2300 -370 0 1 {name=l70 sig_type=std_logic lab=sn}
C {sg13g2_pr/rppd.sym} 2500 -600 0 0 {name=RD3A
w=2e-6
l=1.42e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 2500 -630 0 1 {name=l71 sig_type=std_logic lab=sp}
C {lab_pin.sym} 2500 -570 0 1 {name=l72 sig_type=std_logic lab=leg3a}
C {sg13g2_pr/sg13_lv_nmos.sym} 2480 -500 0 0 {name=MS3
l=0.13u
w=36u
ng=9
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2500 -530 0 1 {name=l73 sig_type=std_logic lab=leg3a}
C {lab_pin.sym} 2460 -500 0 0 {name=l74 sig_type=std_logic lab=en3}
C {lab_pin.sym} 2500 -470 0 1 {name=l75 sig_type=std_logic lab=leg3b}
C {lab_pin.sym} 2500 -500 0 1 {name=l76 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 2500 -400 0 0 {name=RD3B
w=2e-6
l=1.42e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 2500 -430 0 1 {name=l77 sig_type=std_logic lab=leg3b}
C {lab_pin.sym} 2500 -370 0 1 {name=l78 sig_type=std_logic lab=sn}
C {sg13g2_pr/rppd.sym} 2700 -600 0 0 {name=RD4A
w=2e-6
l=1.61e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 2700 -630 0 1 {name=l79 sig_type=std_logic lab=sp}
C {lab_pin.sym} 2700 -570 0 1 {name=l80 sig_type=std_logic lab=leg4a}
C {sg13g2_pr/sg13_lv_nmos.sym} 2680 -500 0 0 {name=MS4
l=0.13u
w=32u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2700 -530 0 1 {name=l81 sig_type=std_logic lab=leg4a}
C {lab_pin.sym} 2660 -500 0 0 {name=l82 sig_type=std_logic lab=en4}
C {lab_pin.sym} 2700 -470 0 1 {name=l83 sig_type=std_logic lab=leg4b}
C {lab_pin.sym} 2700 -500 0 1 {name=l84 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 2700 -400 0 0 {name=RD4B
w=2e-6
l=1.61e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 2700 -430 0 1 {name=l85 sig_type=std_logic lab=leg4b}
C {lab_pin.sym} 2700 -370 0 1 {name=l86 sig_type=std_logic lab=sn}
C {sg13g2_pr/rppd.sym} 2900 -600 0 0 {name=RD5A
w=1e-6
l=1.77e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 2900 -630 0 1 {name=l87 sig_type=std_logic lab=sp}
C {lab_pin.sym} 2900 -570 0 1 {name=l88 sig_type=std_logic lab=leg5a}
C {sg13g2_pr/sg13_lv_nmos.sym} 2880 -500 0 0 {name=MS5
l=0.13u
w=16u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2900 -530 0 1 {name=l89 sig_type=std_logic lab=leg5a}
C {lab_pin.sym} 2860 -500 0 0 {name=l90 sig_type=std_logic lab=en5}
C {lab_pin.sym} 2900 -470 0 1 {name=l91 sig_type=std_logic lab=leg5b}
C {lab_pin.sym} 2900 -500 0 1 {name=l92 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 2900 -400 0 0 {name=RD5B
w=1e-6
l=1.77e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 2900 -430 0 1 {name=l93 sig_type=std_logic lab=leg5b}
C {lab_pin.sym} 2900 -370 0 1 {name=l94 sig_type=std_logic lab=sn}
C {sg13g2_pr/rppd.sym} 3100 -600 0 0 {name=RD6A
w=1e-6
l=2.41e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 3100 -630 0 1 {name=l95 sig_type=std_logic lab=sp}
C {lab_pin.sym} 3100 -570 0 1 {name=l96 sig_type=std_logic lab=leg6a}
C {sg13g2_pr/sg13_lv_nmos.sym} 3080 -500 0 0 {name=MS6
l=0.13u
w=12u
ng=3
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3100 -530 0 1 {name=l97 sig_type=std_logic lab=leg6a}
C {lab_pin.sym} 3060 -500 0 0 {name=l98 sig_type=std_logic lab=en6}
C {lab_pin.sym} 3100 -470 0 1 {name=l99 sig_type=std_logic lab=leg6b}
C {lab_pin.sym} 3100 -500 0 1 {name=l100 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 3100 -400 0 0 {name=RD6B
w=1e-6
l=2.41e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 3100 -430 0 1 {name=l101 sig_type=std_logic lab=leg6b}
C {lab_pin.sym} 3100 -370 0 1 {name=l102 sig_type=std_logic lab=sn}
C {sg13g2_pr/rppd.sym} 3300 -600 0 0 {name=RD7A
w=1e-6
l=3.14e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 3300 -630 0 1 {name=l103 sig_type=std_logic lab=sp}
C {lab_pin.sym} 3300 -570 0 1 {name=l104 sig_type=std_logic lab=leg7a}
C {sg13g2_pr/sg13_lv_nmos.sym} 3280 -500 0 0 {name=MS7
l=0.13u
w=8u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3300 -530 0 1 {name=l105 sig_type=std_logic lab=leg7a}
C {lab_pin.sym} 3260 -500 0 0 {name=l106 sig_type=std_logic lab=en7}
C {lab_pin.sym} 3300 -470 0 1 {name=l107 sig_type=std_logic lab=leg7b}
C {lab_pin.sym} 3300 -500 0 1 {name=l108 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 3300 -400 0 0 {name=RD7B
w=1e-6
l=3.14e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 3300 -430 0 1 {name=l109 sig_type=std_logic lab=leg7b}
C {lab_pin.sym} 3300 -370 0 1 {name=l110 sig_type=std_logic lab=sn}
T {leg j is on below code j and sets Rs for steps of about 1.45 dB; each switch sits at its leg centre and is sized to about 10% of the leg} 2100 -700 0 0 0.2 0.2 {}
T {boost thermometer decoder, en_j = code below j; static CMOS, minimum size} 0 -100 0 0 0.2 0.2 {}
T {en1 nor3} -250 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP1A
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 1 {name=l111 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l112 sig_type=std_logic lab=boost0}
C {lab_pin.sym} 20 30 0 1 {name=l113 sig_type=std_logic lab=d1a}
C {lab_pin.sym} 20 0 0 1 {name=l114 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 150 0 0 0 {name=MP1B
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 170 -30 0 1 {name=l115 sig_type=std_logic lab=d1a}
C {lab_pin.sym} 130 0 0 0 {name=l116 sig_type=std_logic lab=boost1}
C {lab_pin.sym} 170 30 0 1 {name=l117 sig_type=std_logic lab=d1b}
C {lab_pin.sym} 170 0 0 1 {name=l118 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=MP1C
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 320 -30 0 1 {name=l119 sig_type=std_logic lab=d1b}
C {lab_pin.sym} 280 0 0 0 {name=l120 sig_type=std_logic lab=boost2}
C {lab_pin.sym} 320 30 0 1 {name=l121 sig_type=std_logic lab=en1}
C {lab_pin.sym} 320 0 0 1 {name=l122 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 0 0 0 {name=MN1A
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 470 -30 0 1 {name=l123 sig_type=std_logic lab=en1}
C {lab_pin.sym} 430 0 0 0 {name=l124 sig_type=std_logic lab=boost0}
C {lab_pin.sym} 470 30 0 1 {name=l125 sig_type=std_logic lab=vss}
C {lab_pin.sym} 470 0 0 1 {name=l126 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MN1B
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 -30 0 1 {name=l127 sig_type=std_logic lab=en1}
C {lab_pin.sym} 580 0 0 0 {name=l128 sig_type=std_logic lab=boost1}
C {lab_pin.sym} 620 30 0 1 {name=l129 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 0 0 1 {name=l130 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 0 0 0 {name=MN1C
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 770 -30 0 1 {name=l131 sig_type=std_logic lab=en1}
C {lab_pin.sym} 730 0 0 0 {name=l132 sig_type=std_logic lab=boost2}
C {lab_pin.sym} 770 30 0 1 {name=l133 sig_type=std_logic lab=vss}
C {lab_pin.sym} 770 0 0 1 {name=l134 sig_type=std_logic lab=vss}
T {en2 nor2} -250 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 150 0 0 {name=MP2A
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 120 0 1 {name=l135 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 150 0 0 {name=l136 sig_type=std_logic lab=boost1}
C {lab_pin.sym} 20 180 0 1 {name=l137 sig_type=std_logic lab=d2a}
C {lab_pin.sym} 20 150 0 1 {name=l138 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 150 150 0 0 {name=MP2B
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 170 120 0 1 {name=l139 sig_type=std_logic lab=d2a}
C {lab_pin.sym} 130 150 0 0 {name=l140 sig_type=std_logic lab=boost2}
C {lab_pin.sym} 170 180 0 1 {name=l141 sig_type=std_logic lab=en2}
C {lab_pin.sym} 170 150 0 1 {name=l142 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 150 0 0 {name=MN2A
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 320 120 0 1 {name=l143 sig_type=std_logic lab=en2}
C {lab_pin.sym} 280 150 0 0 {name=l144 sig_type=std_logic lab=boost1}
C {lab_pin.sym} 320 180 0 1 {name=l145 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 150 0 1 {name=l146 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 150 0 0 {name=MN2B
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 470 120 0 1 {name=l147 sig_type=std_logic lab=en2}
C {lab_pin.sym} 430 150 0 0 {name=l148 sig_type=std_logic lab=boost2}
C {lab_pin.sym} 470 180 0 1 {name=l149 sig_type=std_logic lab=vss}
C {lab_pin.sym} 470 150 0 1 {name=l150 sig_type=std_logic lab=vss}
T {en3 aoi21} -250 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=MP3A
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 270 0 1 {name=l151 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 300 0 0 {name=l152 sig_type=std_logic lab=boost0}
C {lab_pin.sym} 20 330 0 1 {name=l153 sig_type=std_logic lab=d3a}
C {lab_pin.sym} 20 300 0 1 {name=l154 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 150 300 0 0 {name=MP3B
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 170 270 0 1 {name=l155 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 130 300 0 0 {name=l156 sig_type=std_logic lab=boost1}
C {lab_pin.sym} 170 330 0 1 {name=l157 sig_type=std_logic lab=d3a}
C {lab_pin.sym} 170 300 0 1 {name=l158 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 300 0 0 {name=MP3C
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 320 270 0 1 {name=l159 sig_type=std_logic lab=d3a}
C {lab_pin.sym} 280 300 0 0 {name=l160 sig_type=std_logic lab=boost2}
C {lab_pin.sym} 320 330 0 1 {name=l161 sig_type=std_logic lab=en3}
C {lab_pin.sym} 320 300 0 1 {name=l162 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 300 0 0 {name=MN3A
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 470 270 0 1 {name=l163 sig_type=std_logic lab=en3}
C {lab_pin.sym} 430 300 0 0 {name=l164 sig_type=std_logic lab=boost0}
C {lab_pin.sym} 470 330 0 1 {name=l165 sig_type=std_logic lab=d3b}
C {lab_pin.sym} 470 300 0 1 {name=l166 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 300 0 0 {name=MN3B
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 270 0 1 {name=l167 sig_type=std_logic lab=d3b}
C {lab_pin.sym} 580 300 0 0 {name=l168 sig_type=std_logic lab=boost1}
C {lab_pin.sym} 620 330 0 1 {name=l169 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 300 0 1 {name=l170 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 300 0 0 {name=MN3C
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 770 270 0 1 {name=l171 sig_type=std_logic lab=en3}
C {lab_pin.sym} 730 300 0 0 {name=l172 sig_type=std_logic lab=boost2}
C {lab_pin.sym} 770 330 0 1 {name=l173 sig_type=std_logic lab=vss}
C {lab_pin.sym} 770 300 0 1 {name=l174 sig_type=std_logic lab=vss}
T {en4 inverter} -250 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 450 0 0 {name=MP4A
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 420 0 1 {name=l175 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 450 0 0 {name=l176 sig_type=std_logic lab=boost2}
C {lab_pin.sym} 20 480 0 1 {name=l177 sig_type=std_logic lab=en4}
C {lab_pin.sym} 20 450 0 1 {name=l178 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 450 0 0 {name=MN4A
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 170 420 0 1 {name=l179 sig_type=std_logic lab=en4}
C {lab_pin.sym} 130 450 0 0 {name=l180 sig_type=std_logic lab=boost2}
C {lab_pin.sym} 170 480 0 1 {name=l181 sig_type=std_logic lab=vss}
C {lab_pin.sym} 170 450 0 1 {name=l182 sig_type=std_logic lab=vss}
T {en5 oai21} -250 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MP5A
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 570 0 1 {name=l183 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 600 0 0 {name=l184 sig_type=std_logic lab=boost0}
C {lab_pin.sym} 20 630 0 1 {name=l185 sig_type=std_logic lab=d5a}
C {lab_pin.sym} 20 600 0 1 {name=l186 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 150 600 0 0 {name=MP5B
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 170 570 0 1 {name=l187 sig_type=std_logic lab=d5a}
C {lab_pin.sym} 130 600 0 0 {name=l188 sig_type=std_logic lab=boost1}
C {lab_pin.sym} 170 630 0 1 {name=l189 sig_type=std_logic lab=en5}
C {lab_pin.sym} 170 600 0 1 {name=l190 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 600 0 0 {name=MP5C
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 320 570 0 1 {name=l191 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 600 0 0 {name=l192 sig_type=std_logic lab=boost2}
C {lab_pin.sym} 320 630 0 1 {name=l193 sig_type=std_logic lab=en5}
C {lab_pin.sym} 320 600 0 1 {name=l194 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 600 0 0 {name=MN5A
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 470 570 0 1 {name=l195 sig_type=std_logic lab=d5b}
C {lab_pin.sym} 430 600 0 0 {name=l196 sig_type=std_logic lab=boost0}
C {lab_pin.sym} 470 630 0 1 {name=l197 sig_type=std_logic lab=vss}
C {lab_pin.sym} 470 600 0 1 {name=l198 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 600 0 0 {name=MN5B
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 570 0 1 {name=l199 sig_type=std_logic lab=d5b}
C {lab_pin.sym} 580 600 0 0 {name=l200 sig_type=std_logic lab=boost1}
C {lab_pin.sym} 620 630 0 1 {name=l201 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 600 0 1 {name=l202 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 600 0 0 {name=MN5C
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 770 570 0 1 {name=l203 sig_type=std_logic lab=en5}
C {lab_pin.sym} 730 600 0 0 {name=l204 sig_type=std_logic lab=boost2}
C {lab_pin.sym} 770 630 0 1 {name=l205 sig_type=std_logic lab=d5b}
C {lab_pin.sym} 770 600 0 1 {name=l206 sig_type=std_logic lab=vss}
T {en6 nand2} -250 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 750 0 0 {name=MP6A
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 720 0 1 {name=l207 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 750 0 0 {name=l208 sig_type=std_logic lab=boost1}
C {lab_pin.sym} 20 780 0 1 {name=l209 sig_type=std_logic lab=en6}
C {lab_pin.sym} 20 750 0 1 {name=l210 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 150 750 0 0 {name=MP6B
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 170 720 0 1 {name=l211 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 130 750 0 0 {name=l212 sig_type=std_logic lab=boost2}
C {lab_pin.sym} 170 780 0 1 {name=l213 sig_type=std_logic lab=en6}
C {lab_pin.sym} 170 750 0 1 {name=l214 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 750 0 0 {name=MN6A
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 320 720 0 1 {name=l215 sig_type=std_logic lab=en6}
C {lab_pin.sym} 280 750 0 0 {name=l216 sig_type=std_logic lab=boost1}
C {lab_pin.sym} 320 780 0 1 {name=l217 sig_type=std_logic lab=d6a}
C {lab_pin.sym} 320 750 0 1 {name=l218 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 750 0 0 {name=MN6B
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 470 720 0 1 {name=l219 sig_type=std_logic lab=d6a}
C {lab_pin.sym} 430 750 0 0 {name=l220 sig_type=std_logic lab=boost2}
C {lab_pin.sym} 470 780 0 1 {name=l221 sig_type=std_logic lab=vss}
C {lab_pin.sym} 470 750 0 1 {name=l222 sig_type=std_logic lab=vss}
T {en7 nand3} -250 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 900 0 0 {name=MP7A
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 870 0 1 {name=l223 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 900 0 0 {name=l224 sig_type=std_logic lab=boost0}
C {lab_pin.sym} 20 930 0 1 {name=l225 sig_type=std_logic lab=en7}
C {lab_pin.sym} 20 900 0 1 {name=l226 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 150 900 0 0 {name=MP7B
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 170 870 0 1 {name=l227 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 130 900 0 0 {name=l228 sig_type=std_logic lab=boost1}
C {lab_pin.sym} 170 930 0 1 {name=l229 sig_type=std_logic lab=en7}
C {lab_pin.sym} 170 900 0 1 {name=l230 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 900 0 0 {name=MP7C
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 320 870 0 1 {name=l231 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 900 0 0 {name=l232 sig_type=std_logic lab=boost2}
C {lab_pin.sym} 320 930 0 1 {name=l233 sig_type=std_logic lab=en7}
C {lab_pin.sym} 320 900 0 1 {name=l234 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 900 0 0 {name=MN7A
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 470 870 0 1 {name=l235 sig_type=std_logic lab=en7}
C {lab_pin.sym} 430 900 0 0 {name=l236 sig_type=std_logic lab=boost0}
C {lab_pin.sym} 470 930 0 1 {name=l237 sig_type=std_logic lab=d7a}
C {lab_pin.sym} 470 900 0 1 {name=l238 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 900 0 0 {name=MN7B
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 870 0 1 {name=l239 sig_type=std_logic lab=d7a}
C {lab_pin.sym} 580 900 0 0 {name=l240 sig_type=std_logic lab=boost1}
C {lab_pin.sym} 620 930 0 1 {name=l241 sig_type=std_logic lab=d7b}
C {lab_pin.sym} 620 900 0 1 {name=l242 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 900 0 0 {name=MN7C
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 770 870 0 1 {name=l243 sig_type=std_logic lab=d7b}
C {lab_pin.sym} 730 900 0 0 {name=l244 sig_type=std_logic lab=boost2}
C {lab_pin.sym} 770 930 0 1 {name=l245 sig_type=std_logic lab=vss}
C {lab_pin.sym} 770 900 0 1 {name=l246 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -1400 -150 0 0 {name=MX
l=0.5u
w=10u
ng=1
m=2
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -1380 -180 0 1 {name=l247 sig_type=std_logic lab=pref}
C {lab_pin.sym} -1420 -150 0 0 {name=l248 sig_type=std_logic lab=cby}
C {lab_pin.sym} -1380 -120 0 1 {name=l249 sig_type=std_logic lab=cbd}
C {lab_pin.sym} -1380 -150 0 1 {name=l250 sig_type=std_logic lab=vss}
T {cascode: MBR's drain sits at a unit's Vgs like the bias diode's; the 0.5 um unit's current rises by about 8% for each 0.1 V of drain voltage} -1700 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1400 0 0 0 {name=MY
l=0.5u
w=10u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -1380 -30 0 1 {name=l251 sig_type=std_logic lab=cby}
C {lab_pin.sym} -1420 0 0 0 {name=l252 sig_type=std_logic lab=cby}
C {lab_pin.sym} -1380 30 0 1 {name=l253 sig_type=std_logic lab=cbz}
C {lab_pin.sym} -1380 0 0 1 {name=l254 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -1600 0 0 0 {name=MZ
l=0.5u
w=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -1580 -30 0 1 {name=l255 sig_type=std_logic lab=cbz}
C {lab_pin.sym} -1620 0 0 0 {name=l256 sig_type=std_logic lab=cbz}
C {lab_pin.sym} -1580 30 0 1 {name=l257 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1580 0 0 1 {name=l258 sig_type=std_logic lab=vss}
T {MX at half the current, on a unit diode} -1700 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1400 -300 0 0 {name=MPY
l=1u
w=40u
ng=4
m=2
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -1380 -330 0 1 {name=l259 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -1420 -300 0 0 {name=l260 sig_type=std_logic lab=pref}
C {lab_pin.sym} -1380 -270 0 1 {name=l261 sig_type=std_logic lab=cby}
C {lab_pin.sym} -1380 -300 0 1 {name=l262 sig_type=std_logic lab=vdd}
