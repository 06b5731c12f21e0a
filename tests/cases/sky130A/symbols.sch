v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {nmos_abba.sym} 0 0 0 0 {name=x1}
C {lab_pin.sym} 60 -20 0 1 {name=p1 sig_type=std_logic lab=DA}
C {lab_pin.sym} 60 20 0 1 {name=p2 sig_type=std_logic lab=DB}
C {lab_pin.sym} -60 -20 0 0 {name=p3 sig_type=std_logic lab=GA}
C {lab_pin.sym} -60 20 0 0 {name=p4 sig_type=std_logic lab=GB}
C {lab_pin.sym} 0 -60 0 0 {name=p5 sig_type=std_logic lab=S}
C {lab_pin.sym} 0 60 0 0 {name=p6 sig_type=std_logic lab=B}
C {pmos_abba.sym} 400 0 0 0 {name=x2}
C {lab_pin.sym} 460 -20 0 1 {name=p7 sig_type=std_logic lab=DA}
C {lab_pin.sym} 460 20 0 1 {name=p8 sig_type=std_logic lab=DB}
C {lab_pin.sym} 340 -20 0 0 {name=p9 sig_type=std_logic lab=GA}
C {lab_pin.sym} 340 20 0 0 {name=p10 sig_type=std_logic lab=GB}
C {lab_pin.sym} 400 -60 0 0 {name=p11 sig_type=std_logic lab=S}
C {lab_pin.sym} 400 60 0 0 {name=p12 sig_type=std_logic lab=B}
C {nmos_ab_min.sym} 800 0 0 0 {name=x3}
C {lab_pin.sym} 860 -20 0 1 {name=p13 sig_type=std_logic lab=DA}
C {lab_pin.sym} 860 20 0 1 {name=p14 sig_type=std_logic lab=DB}
C {lab_pin.sym} 740 -20 0 0 {name=p15 sig_type=std_logic lab=GA}
C {lab_pin.sym} 740 20 0 0 {name=p16 sig_type=std_logic lab=GB}
C {lab_pin.sym} 800 -60 0 0 {name=p17 sig_type=std_logic lab=S}
C {lab_pin.sym} 800 60 0 0 {name=p18 sig_type=std_logic lab=B}
