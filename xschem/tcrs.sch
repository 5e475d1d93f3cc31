v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {upper mirror: M4 (din) and M3 (dout), R3 in M3's source} 100 -300 0 0 0.25 0.25 {}
T {lower mirror: follower M2, M1 and R1} 100 40 0 0 0.25 0.25 {}
T {start-up} -260 -200 0 0 0.25 0.25 {}
N -240 -440 -40 -440 {lab=vp}
N -40 -440 40 -440 {lab=vp}
N -40 -440 -40 -300 {lab=vp}
N 40 -320 40 -300 {lab=s3}
N -80 -240 -80 -180 {lab=c}
N -80 -180 -40 -180 {lab=c}
N -140 -180 -80 -180 {lab=c}
N -140 -180 -140 -140 {lab=c}
N -200 -100 -200 -140 {lab=c}
N -200 -140 -140 -140 {lab=c}
N -40 -180 -40 -100 {lab=c}
N -140 -60 -140 -20 {lab=k1}
N -200 20 -200 -20 {lab=k1}
N -200 -20 -140 -20 {lab=k1}
N -140 60 -140 140 {lab=a}
N -140 140 100 140 {lab=a}
N 100 140 100 -60 {lab=a}
N 100 -60 40 -60 {lab=a}
N 40 -180 40 -60 {lab=a}
N 40 -60 20 -60 {lab=a}
N 40 -60 40 20 {lab=a}
N -40 -20 -40 60 {lab=b}
N -40 60 -20 60 {lab=b}
N -40 180 -40 200 {lab=m}
N 40 100 40 340 {lab=vn}
N -40 320 -40 340 {lab=vn}
N -240 340 -40 340 {lab=vn}
N -40 340 40 340 {lab=vn}
C {iopin.sym} -240 -440 0 1 {name=p1 lab=vp}
C {iopin.sym} -240 340 0 1 {name=p2 lab=vn}
C {tcrs_m34.sym} 0 -240 0 0 {name=xm34}
C {tcrs_r3.sym} 40 -380 0 0 {name=xr3}
C {tcrs_m2_nvt.sym} -20 -60 0 1 {name=xm2}
C {tcrs_m1.sym} 20 60 0 0 {name=xm1}
C {tcrs_r1_po.sym} -40 120 0 0 {name=xr1p}
C {tcrs_r1_ndhv.sym} -40 260 0 0 {name=xr1d}
C {tcrs_su.sym} -160 -100 0 0 {name=xsu1}
C {tcrs_su.sym} -160 20 0 0 {name=xsu2}
C {lab_wire.sym} -80 -180 0 0 {name=l1 sig_type=std_logic lab=c}
C {lab_wire.sym} 40 -60 0 0 {name=l2 sig_type=std_logic lab=a}
C {lab_wire.sym} -40 60 0 0 {name=l3 sig_type=std_logic lab=b}
C {lab_wire.sym} -40 180 0 0 {name=l4 sig_type=std_logic lab=m}
C {lab_wire.sym} 40 -300 0 0 {name=l5 sig_type=std_logic lab=s3}
C {lab_wire.sym} -140 -20 0 0 {name=l6 sig_type=std_logic lab=k1}
C {lab_pin.sym} 80 -240 2 0 {name=l7 sig_type=std_logic lab=vp}
C {lab_pin.sym} 80 -380 2 0 {name=l8 sig_type=std_logic lab=vn}
C {lab_pin.sym} -60 -60 0 0 {name=l9 sig_type=std_logic lab=vn}
C {lab_pin.sym} 60 60 2 0 {name=l10 sig_type=std_logic lab=vn}
C {lab_pin.sym} 0 120 2 0 {name=l11 sig_type=std_logic lab=vn}
C {lab_pin.sym} 0 260 2 0 {name=l12 sig_type=std_logic lab=vn}
C {lab_pin.sym} -120 -100 2 0 {name=l13 sig_type=std_logic lab=vn}
C {lab_pin.sym} -120 20 2 0 {name=l14 sig_type=std_logic lab=vn}
