v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PMOS GATE CAPACITOR} -200 -120 0 0 0.4 0.4 {}
T {NMOS GATE CAPACITOR} -200 100 0 0 0.4 0.4 {}
N 20 -80 20 -30 {lab=VDD}
N 20 0 80 0 {lab=VDD}
N -80 0 -20 0 {lab=A}
N 20 30 20 80 {lab=B}
N 20 120 20 170 {lab=A}
N -80 200 -20 200 {lab=B}
N 20 200 80 200 {lab=VSS}
N 20 230 20 280 {lab=VSS}
C {iopin.sym} -240 320 0 0 {name=p1 lab=VDD}
C {iopin.sym} -240 360 0 0 {name=p2 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP
l=1u
w=1.24u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MN
l=1u
w=0.36u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -80 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 80 0 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -80 0 0 0 {name=l3 sig_type=std_logic lab=A}
C {lab_pin.sym} 20 80 0 1 {name=l4 sig_type=std_logic lab=B}
C {lab_pin.sym} 20 120 0 1 {name=l5 sig_type=std_logic lab=A}
C {lab_pin.sym} -80 200 0 0 {name=l6 sig_type=std_logic lab=B}
C {lab_pin.sym} 80 200 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 280 0 1 {name=l8 sig_type=std_logic lab=VSS}
