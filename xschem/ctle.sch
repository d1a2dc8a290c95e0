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
l=19.3e-6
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
l=19.3e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 200 -730 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 200 -670 0 1 {name=l14 sig_type=std_logic lab=outp}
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
m=3
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -780 -330 0 1 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -820 -300 0 0 {name=l40 sig_type=std_logic lab=pref}
C {lab_pin.sym} -780 -270 0 1 {name=l41 sig_type=std_logic lab=top}
C {lab_pin.sym} -780 -300 0 1 {name=l42 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 -150 0 0 {name=MND
l=1u
w=20u
ng=2
m=2
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -780 -180 0 1 {name=l301 sig_type=std_logic lab=xd}
C {lab_pin.sym} -820 -150 0 0 {name=l302 sig_type=std_logic lab=ntail}
C {lab_pin.sym} -780 -120 0 1 {name=l303 sig_type=std_logic lab=vss}
C {lab_pin.sym} -780 -150 0 1 {name=l304 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} -600 -150 0 0 {name=CNT
model=cap_cmim
w=25.82e-6
l=25.82e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} -600 -180 0 1 {name=l47 sig_type=std_logic lab=ntail}
C {lab_pin.sym} -600 -120 0 1 {name=l48 sig_type=std_logic lab=vss}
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
T {RL 254 ohm, 20/19.3 um: 1.27 mA at tt puts outp/outn at 0.876 V; the area holds load mismatch to 0.1%} 300 -740 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 -700 0 0 {name=RSH
w=2e-6
l=7.5e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 400 -730 0 1 {name=l305 sig_type=std_logic lab=outp}
C {lab_pin.sym} 400 -670 0 1 {name=l306 sig_type=std_logic lab=outn}
T {RSH about 1 kohm across the outputs cuts the gain by 1.49 at DC and 1.40 to 1.47 at 640 MHz (tt) without moving the common mode} 450 -660 0 0 0.2 0.2 {}
T {pair 80/0.2 um, 8 fingers: 1.9 mV of the offset sigma} 280 -540 0 0 0.2 0.2 {}
T {tails 27 x 20/1 um a side, 13.5 times the diode; 0.19 V Vdsat at ss_hot} 280 -340 0 0 0.2 0.2 {}
T {Rs 514 ohm fixed: DC gain 0.50 at every code (tt)} 1360 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 -300 0 0 {name=MNC
l=0.2u
w=12u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -580 -330 0 1 {name=l307 sig_type=std_logic lab=top}
C {lab_pin.sym} -620 -300 0 0 {name=l308 sig_type=std_logic lab=vrep}
C {lab_pin.sym} -580 -270 0 1 {name=l309 sig_type=std_logic lab=xd}
C {lab_pin.sym} -580 -300 0 1 {name=l310 sig_type=std_logic lab=vss}
T {MNC replicates the pair at the diode's current, so MND's drain sits 15 to 26 mV above the tails' drain (sp) at every corner} -700 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -400 -300 0 0 {name=RAP
w=0.5e-6
l=60e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} -400 -330 0 1 {name=l311 sig_type=std_logic lab=inp}
C {lab_pin.sym} -400 -270 0 1 {name=l312 sig_type=std_logic lab=vrep}
C {sg13g2_pr/rppd.sym} -300 -300 0 0 {name=RAN
w=0.5e-6
l=60e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} -300 -330 0 1 {name=l313 sig_type=std_logic lab=inn}
C {lab_pin.sym} -300 -270 0 1 {name=l314 sig_type=std_logic lab=vrep}
C {sg13g2_pr/rppd.sym} -600 -50 0 0 {name=RG
w=0.5e-6
l=23e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} -600 -80 0 1 {name=l315 sig_type=std_logic lab=top}
C {lab_pin.sym} -600 -20 0 1 {name=l316 sig_type=std_logic lab=ntail}
C {sg13g2_pr/sg13_lv_nmos.sym} -500 0 0 0 {name=MNB
l=0.5u
w=2.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -480 -30 0 1 {name=l317 sig_type=std_logic lab=ntail}
C {lab_pin.sym} -520 0 0 0 {name=l318 sig_type=std_logic lab=nbias}
C {lab_pin.sym} -480 30 0 1 {name=l319 sig_type=std_logic lab=vss}
C {lab_pin.sym} -480 0 0 1 {name=l320 sig_type=std_logic lab=vss}
T {RG and a half unit (MNB, 19 to 23 uA with its drain at ntail) hold ntail 0.23 to 0.26 V below top. MNC is still up to 65 mV in triode at ff, 105 C (0.80 V input), but xd stays 15 to 26 mV above sp at every corner, so the tails hold their ratio within 1.6%} -700 60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -1200 -300 0 0 {name=RV
w=1e-6
l=60e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} -1200 -330 0 1 {name=l321 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -1200 -270 0 1 {name=l322 sig_type=std_logic lab=top}
T {RV adds a share that follows vdd, 40 uA at tt (30 to 53 uA over the corners), so the output common mode moves by about 0.76 of a supply step} -1300 -420 0 0 0.2 0.2 {}
T {Cs legs: leg j is on from code j up; each leg is two halves from sp and sn, switched to the other side} 1800 -780 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 -600 0 0 {name=C1A
model=cap_cmim
w=7.77e-6
l=7.77e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 1800 -630 0 1 {name=l323 sig_type=std_logic lab=sp}
C {lab_pin.sym} 1800 -570 0 1 {name=l324 sig_type=std_logic lab=leg1a}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 -500 0 0 {name=MS1A
l=0.13u
w=12u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1800 -530 0 1 {name=l325 sig_type=std_logic lab=leg1a}
C {lab_pin.sym} 1760 -500 0 0 {name=l326 sig_type=std_logic lab=on1}
C {lab_pin.sym} 1800 -470 0 1 {name=l327 sig_type=std_logic lab=sn}
C {lab_pin.sym} 1800 -500 0 1 {name=l328 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2000 -600 0 0 {name=C1B
model=cap_cmim
w=7.77e-6
l=7.77e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 2000 -630 0 1 {name=l329 sig_type=std_logic lab=sn}
C {lab_pin.sym} 2000 -570 0 1 {name=l330 sig_type=std_logic lab=leg1b}
C {sg13g2_pr/sg13_lv_nmos.sym} 1980 -500 0 0 {name=MS1B
l=0.13u
w=12u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2000 -530 0 1 {name=l331 sig_type=std_logic lab=leg1b}
C {lab_pin.sym} 1960 -500 0 0 {name=l332 sig_type=std_logic lab=on1}
C {lab_pin.sym} 2000 -470 0 1 {name=l333 sig_type=std_logic lab=sp}
C {lab_pin.sym} 2000 -500 0 1 {name=l334 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2200 -600 0 0 {name=C2A
model=cap_cmim
w=7.66e-6
l=7.66e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 2200 -630 0 1 {name=l335 sig_type=std_logic lab=sp}
C {lab_pin.sym} 2200 -570 0 1 {name=l336 sig_type=std_logic lab=leg2a}
C {sg13g2_pr/sg13_lv_nmos.sym} 2180 -500 0 0 {name=MS2A
l=0.13u
w=12u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2200 -530 0 1 {name=l337 sig_type=std_logic lab=leg2a}
C {lab_pin.sym} 2160 -500 0 0 {name=l338 sig_type=std_logic lab=on2}
C {lab_pin.sym} 2200 -470 0 1 {name=l339 sig_type=std_logic lab=sn}
C {lab_pin.sym} 2200 -500 0 1 {name=l340 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2400 -600 0 0 {name=C2B
model=cap_cmim
w=7.66e-6
l=7.66e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 2400 -630 0 1 {name=l341 sig_type=std_logic lab=sn}
C {lab_pin.sym} 2400 -570 0 1 {name=l342 sig_type=std_logic lab=leg2b}
C {sg13g2_pr/sg13_lv_nmos.sym} 2380 -500 0 0 {name=MS2B
l=0.13u
w=12u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2400 -530 0 1 {name=l343 sig_type=std_logic lab=leg2b}
C {lab_pin.sym} 2360 -500 0 0 {name=l344 sig_type=std_logic lab=on2}
C {lab_pin.sym} 2400 -470 0 1 {name=l345 sig_type=std_logic lab=sp}
C {lab_pin.sym} 2400 -500 0 1 {name=l346 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2600 -600 0 0 {name=C3A
model=cap_cmim
w=8.04e-6
l=8.04e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 2600 -630 0 1 {name=l347 sig_type=std_logic lab=sp}
C {lab_pin.sym} 2600 -570 0 1 {name=l348 sig_type=std_logic lab=leg3a}
C {sg13g2_pr/sg13_lv_nmos.sym} 2580 -500 0 0 {name=MS3A
l=0.13u
w=12u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2600 -530 0 1 {name=l349 sig_type=std_logic lab=leg3a}
C {lab_pin.sym} 2560 -500 0 0 {name=l350 sig_type=std_logic lab=on3}
C {lab_pin.sym} 2600 -470 0 1 {name=l351 sig_type=std_logic lab=sn}
C {lab_pin.sym} 2600 -500 0 1 {name=l352 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2800 -600 0 0 {name=C3B
model=cap_cmim
w=8.04e-6
l=8.04e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 2800 -630 0 1 {name=l353 sig_type=std_logic lab=sn}
C {lab_pin.sym} 2800 -570 0 1 {name=l354 sig_type=std_logic lab=leg3b}
C {sg13g2_pr/sg13_lv_nmos.sym} 2780 -500 0 0 {name=MS3B
l=0.13u
w=12u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2800 -530 0 1 {name=l355 sig_type=std_logic lab=leg3b}
C {lab_pin.sym} 2760 -500 0 0 {name=l356 sig_type=std_logic lab=on3}
C {lab_pin.sym} 2800 -470 0 1 {name=l357 sig_type=std_logic lab=sp}
C {lab_pin.sym} 2800 -500 0 1 {name=l358 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 3000 -600 0 0 {name=C4A
model=cap_cmim
w=8.79e-6
l=8.79e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 3000 -630 0 1 {name=l359 sig_type=std_logic lab=sp}
C {lab_pin.sym} 3000 -570 0 1 {name=l360 sig_type=std_logic lab=leg4a}
C {sg13g2_pr/sg13_lv_nmos.sym} 2980 -500 0 0 {name=MS4A
l=0.13u
w=14u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3000 -530 0 1 {name=l361 sig_type=std_logic lab=leg4a}
C {lab_pin.sym} 2960 -500 0 0 {name=l362 sig_type=std_logic lab=on4}
C {lab_pin.sym} 3000 -470 0 1 {name=l363 sig_type=std_logic lab=sn}
C {lab_pin.sym} 3000 -500 0 1 {name=l364 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 3200 -600 0 0 {name=C4B
model=cap_cmim
w=8.79e-6
l=8.79e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 3200 -630 0 1 {name=l365 sig_type=std_logic lab=sn}
C {lab_pin.sym} 3200 -570 0 1 {name=l366 sig_type=std_logic lab=leg4b}
C {sg13g2_pr/sg13_lv_nmos.sym} 3180 -500 0 0 {name=MS4B
l=0.13u
w=14u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3200 -530 0 1 {name=l367 sig_type=std_logic lab=leg4b}
C {lab_pin.sym} 3160 -500 0 0 {name=l368 sig_type=std_logic lab=on4}
C {lab_pin.sym} 3200 -470 0 1 {name=l369 sig_type=std_logic lab=sp}
C {lab_pin.sym} 3200 -500 0 1 {name=l370 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 3400 -600 0 0 {name=C5A
model=cap_cmim
w=10.07e-6
l=10.07e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 3400 -630 0 1 {name=l371 sig_type=std_logic lab=sp}
C {lab_pin.sym} 3400 -570 0 1 {name=l372 sig_type=std_logic lab=leg5a}
C {sg13g2_pr/sg13_lv_nmos.sym} 3380 -500 0 0 {name=MS5A
l=0.13u
w=18u
ng=6
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3400 -530 0 1 {name=l373 sig_type=std_logic lab=leg5a}
C {lab_pin.sym} 3360 -500 0 0 {name=l374 sig_type=std_logic lab=on5}
C {lab_pin.sym} 3400 -470 0 1 {name=l375 sig_type=std_logic lab=sn}
C {lab_pin.sym} 3400 -500 0 1 {name=l376 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 3600 -600 0 0 {name=C5B
model=cap_cmim
w=10.07e-6
l=10.07e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 3600 -630 0 1 {name=l377 sig_type=std_logic lab=sn}
C {lab_pin.sym} 3600 -570 0 1 {name=l378 sig_type=std_logic lab=leg5b}
C {sg13g2_pr/sg13_lv_nmos.sym} 3580 -500 0 0 {name=MS5B
l=0.13u
w=18u
ng=6
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3600 -530 0 1 {name=l379 sig_type=std_logic lab=leg5b}
C {lab_pin.sym} 3560 -500 0 0 {name=l380 sig_type=std_logic lab=on5}
C {lab_pin.sym} 3600 -470 0 1 {name=l381 sig_type=std_logic lab=sp}
C {lab_pin.sym} 3600 -500 0 1 {name=l382 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 3800 -600 0 0 {name=C6A
model=cap_cmim
w=12.25e-6
l=12.25e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 3800 -630 0 1 {name=l383 sig_type=std_logic lab=sp}
C {lab_pin.sym} 3800 -570 0 1 {name=l384 sig_type=std_logic lab=leg6a}
C {sg13g2_pr/sg13_lv_nmos.sym} 3780 -500 0 0 {name=MS6A
l=0.13u
w=28u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3800 -530 0 1 {name=l385 sig_type=std_logic lab=leg6a}
C {lab_pin.sym} 3760 -500 0 0 {name=l386 sig_type=std_logic lab=on6}
C {lab_pin.sym} 3800 -470 0 1 {name=l387 sig_type=std_logic lab=sn}
C {lab_pin.sym} 3800 -500 0 1 {name=l388 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 4000 -600 0 0 {name=C6B
model=cap_cmim
w=12.25e-6
l=12.25e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 4000 -630 0 1 {name=l389 sig_type=std_logic lab=sn}
C {lab_pin.sym} 4000 -570 0 1 {name=l390 sig_type=std_logic lab=leg6b}
C {sg13g2_pr/sg13_lv_nmos.sym} 3980 -500 0 0 {name=MS6B
l=0.13u
w=28u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 4000 -530 0 1 {name=l391 sig_type=std_logic lab=leg6b}
C {lab_pin.sym} 3960 -500 0 0 {name=l392 sig_type=std_logic lab=on6}
C {lab_pin.sym} 4000 -470 0 1 {name=l393 sig_type=std_logic lab=sp}
C {lab_pin.sym} 4000 -500 0 1 {name=l394 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 4200 -600 0 0 {name=C7A
model=cap_cmim
w=17.25e-6
l=17.25e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 4200 -630 0 1 {name=l395 sig_type=std_logic lab=sp}
C {lab_pin.sym} 4200 -570 0 1 {name=l396 sig_type=std_logic lab=leg7a}
C {sg13g2_pr/sg13_lv_nmos.sym} 4180 -500 0 0 {name=MS7A
l=0.13u
w=54u
ng=12
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 4200 -530 0 1 {name=l397 sig_type=std_logic lab=leg7a}
C {lab_pin.sym} 4160 -500 0 0 {name=l398 sig_type=std_logic lab=on7}
C {lab_pin.sym} 4200 -470 0 1 {name=l399 sig_type=std_logic lab=sn}
C {lab_pin.sym} 4200 -500 0 1 {name=l400 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 4400 -600 0 0 {name=C7B
model=cap_cmim
w=17.25e-6
l=17.25e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 4400 -630 0 1 {name=l401 sig_type=std_logic lab=sn}
C {lab_pin.sym} 4400 -570 0 1 {name=l402 sig_type=std_logic lab=leg7b}
C {sg13g2_pr/sg13_lv_nmos.sym} 4380 -500 0 0 {name=MS7B
l=0.13u
w=54u
ng=12
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 4400 -530 0 1 {name=l403 sig_type=std_logic lab=leg7b}
C {lab_pin.sym} 4360 -500 0 0 {name=l404 sig_type=std_logic lab=on7}
C {lab_pin.sym} 4400 -470 0 1 {name=l405 sig_type=std_logic lab=sp}
C {lab_pin.sym} 4400 -500 0 1 {name=l406 sig_type=std_logic lab=vss}
T {switch Ron at most 0.055 of the half leg's reactance at 640 MHz (ss_hot)} 1800 -400 0 0 0.2 0.2 {}
T {boost thermometer decoder, en_j = code below j, then on_j = code at or above j; static CMOS, minimum size} 0 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=MPI1
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1020 -30 0 1 {name=l407 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 0 0 0 {name=l408 sig_type=std_logic lab=en1}
C {lab_pin.sym} 1020 30 0 1 {name=l409 sig_type=std_logic lab=on1}
C {lab_pin.sym} 1020 0 0 1 {name=l410 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1150 0 0 0 {name=MNI1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1170 -30 0 1 {name=l411 sig_type=std_logic lab=on1}
C {lab_pin.sym} 1130 0 0 0 {name=l412 sig_type=std_logic lab=en1}
C {lab_pin.sym} 1170 30 0 1 {name=l413 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1170 0 0 1 {name=l414 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 150 0 0 {name=MPI2
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1020 120 0 1 {name=l415 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 150 0 0 {name=l416 sig_type=std_logic lab=en2}
C {lab_pin.sym} 1020 180 0 1 {name=l417 sig_type=std_logic lab=on2}
C {lab_pin.sym} 1020 150 0 1 {name=l418 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1150 150 0 0 {name=MNI2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1170 120 0 1 {name=l419 sig_type=std_logic lab=on2}
C {lab_pin.sym} 1130 150 0 0 {name=l420 sig_type=std_logic lab=en2}
C {lab_pin.sym} 1170 180 0 1 {name=l421 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1170 150 0 1 {name=l422 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 300 0 0 {name=MPI3
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1020 270 0 1 {name=l423 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 300 0 0 {name=l424 sig_type=std_logic lab=en3}
C {lab_pin.sym} 1020 330 0 1 {name=l425 sig_type=std_logic lab=on3}
C {lab_pin.sym} 1020 300 0 1 {name=l426 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1150 300 0 0 {name=MNI3
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1170 270 0 1 {name=l427 sig_type=std_logic lab=on3}
C {lab_pin.sym} 1130 300 0 0 {name=l428 sig_type=std_logic lab=en3}
C {lab_pin.sym} 1170 330 0 1 {name=l429 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1170 300 0 1 {name=l430 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 450 0 0 {name=MPI4
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1020 420 0 1 {name=l431 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 450 0 0 {name=l432 sig_type=std_logic lab=en4}
C {lab_pin.sym} 1020 480 0 1 {name=l433 sig_type=std_logic lab=on4}
C {lab_pin.sym} 1020 450 0 1 {name=l434 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1150 450 0 0 {name=MNI4
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1170 420 0 1 {name=l435 sig_type=std_logic lab=on4}
C {lab_pin.sym} 1130 450 0 0 {name=l436 sig_type=std_logic lab=en4}
C {lab_pin.sym} 1170 480 0 1 {name=l437 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1170 450 0 1 {name=l438 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 600 0 0 {name=MPI5
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1020 570 0 1 {name=l439 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 600 0 0 {name=l440 sig_type=std_logic lab=en5}
C {lab_pin.sym} 1020 630 0 1 {name=l441 sig_type=std_logic lab=on5}
C {lab_pin.sym} 1020 600 0 1 {name=l442 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1150 600 0 0 {name=MNI5
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1170 570 0 1 {name=l443 sig_type=std_logic lab=on5}
C {lab_pin.sym} 1130 600 0 0 {name=l444 sig_type=std_logic lab=en5}
C {lab_pin.sym} 1170 630 0 1 {name=l445 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1170 600 0 1 {name=l446 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 750 0 0 {name=MPI6
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1020 720 0 1 {name=l447 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 750 0 0 {name=l448 sig_type=std_logic lab=en6}
C {lab_pin.sym} 1020 780 0 1 {name=l449 sig_type=std_logic lab=on6}
C {lab_pin.sym} 1020 750 0 1 {name=l450 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1150 750 0 0 {name=MNI6
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1170 720 0 1 {name=l451 sig_type=std_logic lab=on6}
C {lab_pin.sym} 1130 750 0 0 {name=l452 sig_type=std_logic lab=en6}
C {lab_pin.sym} 1170 780 0 1 {name=l453 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1170 750 0 1 {name=l454 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 900 0 0 {name=MPI7
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1020 870 0 1 {name=l455 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 900 0 0 {name=l456 sig_type=std_logic lab=en7}
C {lab_pin.sym} 1020 930 0 1 {name=l457 sig_type=std_logic lab=on7}
C {lab_pin.sym} 1020 900 0 1 {name=l458 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1150 900 0 0 {name=MNI7
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1170 870 0 1 {name=l459 sig_type=std_logic lab=on7}
C {lab_pin.sym} 1130 900 0 0 {name=l460 sig_type=std_logic lab=en7}
C {lab_pin.sym} 1170 930 0 1 {name=l461 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1170 900 0 1 {name=l462 sig_type=std_logic lab=vss}
T {two bias units into a 4:3 PMOS mirror (76 uA) and RV (40 uA) feed top at tt, and MND takes that less MNB's 21 uA (95 uA at tt, 81 to 112 uA over the corners)} -1000 -400 0 0 0.2 0.2 {}
