v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {nmos_pair.sym} 200 0 0 0 {name=xn}
C {lab_pin.sym} 160 -60 0 0 {name=p1 sig_type=std_logic lab=xn_d1}
C {lab_pin.sym} 240 -60 0 0 {name=p2 sig_type=std_logic lab=xn_d2}
C {lab_pin.sym} 120 0 0 0 {name=p3 sig_type=std_logic lab=xn_g}
C {lab_pin.sym} 200 60 0 0 {name=p4 sig_type=std_logic lab=xn_s}
C {lab_pin.sym} 280 0 0 0 {name=p5 sig_type=std_logic lab=xn_b}
C {pmos_ratio4.sym} 200 200 0 0 {name=xp}
C {lab_pin.sym} 160 260 0 0 {name=p6 sig_type=std_logic lab=xp_din}
C {lab_pin.sym} 240 260 0 0 {name=p7 sig_type=std_logic lab=xp_dout}
C {lab_pin.sym} 120 200 0 0 {name=p8 sig_type=std_logic lab=xp_g}
C {lab_pin.sym} 200 140 0 0 {name=p9 sig_type=std_logic lab=xp_s}
C {lab_pin.sym} 280 200 0 0 {name=p10 sig_type=std_logic lab=xp_b}
