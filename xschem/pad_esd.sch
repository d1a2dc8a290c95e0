v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=pad}
C {iopin.sym} -300 30 0 0 {name=p2 lab=vdd}
C {iopin.sym} -300 60 0 0 {name=p3 lab=vss}
C {sg13g2_pr/diodevdd_2kv.sym} 0 0 0 0 {name=D1
model=diodevdd_2kv
m=1
spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=pad}
C {lab_pin.sym} -30 0 0 1 {name=l3 sig_type=std_logic lab=vss}
T {2 kV HBM pair, about 25 fF each} -40 50 0 0 0.2 0.2 {}
C {sg13g2_pr/diodevss_2kv.sym} 260 0 0 0 {name=D2
model=diodevss_2kv
m=1
spiceprefix=X}
C {lab_pin.sym} 230 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 260 -30 0 0 {name=l5 sig_type=std_logic lab=pad}
C {lab_pin.sym} 260 30 0 0 {name=l6 sig_type=std_logic lab=vss}
T {Pad metal is an estimated load in pad_esd_wires} -300 -120 0 0 0.3 0.3 {}
