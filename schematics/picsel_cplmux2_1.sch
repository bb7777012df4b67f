v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PASS NETWORK} -60 -520 0 0 0.4 0.4 {}
T {RESTORING PAIR} 840 -520 0 0 0.4 0.4 {}
T {OUTPUT INVERTERS} 1440 -520 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MN0
l=0.13u
w=0.64u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 200 0 0 {name=MN1
l=0.13u
w=0.64u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 500 0 0 {name=MN2
l=0.13u
w=0.64u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 500 0 0 {name=MN3
l=0.13u
w=0.64u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=MP0
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MP1
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=MP2
l=0.13u
w=0.98u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 200 0 0 {name=MN4
l=0.13u
w=0.64u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=MP3
l=0.13u
w=0.98u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 200 0 0 {name=MN5
l=0.13u
w=0.64u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -20 200 0 0 {name=l1 sig_type=std_logic lab=S_N}
C {lab_pin.sym} 20 170 0 1 {name=l2 sig_type=std_logic lab=mid}
C {lab_pin.sym} 20 230 0 1 {name=l3 sig_type=std_logic lab=A0}
C {lab_pin.sym} 20 200 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 200 0 0 {name=l5 sig_type=std_logic lab=S}
C {lab_pin.sym} 320 170 0 1 {name=l6 sig_type=std_logic lab=mid}
C {lab_pin.sym} 320 230 0 1 {name=l7 sig_type=std_logic lab=A1}
C {lab_pin.sym} 320 200 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 500 0 0 {name=l9 sig_type=std_logic lab=S_N}
C {lab_pin.sym} 20 470 0 1 {name=l10 sig_type=std_logic lab=mid_b}
C {lab_pin.sym} 20 530 0 1 {name=l11 sig_type=std_logic lab=A0_N}
C {lab_pin.sym} 20 500 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 500 0 0 {name=l13 sig_type=std_logic lab=S}
C {lab_pin.sym} 320 470 0 1 {name=l14 sig_type=std_logic lab=mid_b}
C {lab_pin.sym} 320 530 0 1 {name=l15 sig_type=std_logic lab=A1_N}
C {lab_pin.sym} 320 500 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 880 0 0 0 {name=l17 sig_type=std_logic lab=mid_b}
C {lab_pin.sym} 920 -30 0 1 {name=l18 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 30 0 1 {name=l19 sig_type=std_logic lab=mid}
C {lab_pin.sym} 920 0 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 0 0 0 {name=l21 sig_type=std_logic lab=mid}
C {lab_pin.sym} 1220 -30 0 1 {name=l22 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 30 0 1 {name=l23 sig_type=std_logic lab=mid_b}
C {lab_pin.sym} 1220 0 0 1 {name=l24 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1480 0 0 0 {name=l25 sig_type=std_logic lab=mid}
C {lab_pin.sym} 1520 -30 0 1 {name=l26 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1520 30 0 1 {name=l27 sig_type=std_logic lab=X_N}
C {lab_pin.sym} 1520 0 0 1 {name=l28 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1480 200 0 0 {name=l29 sig_type=std_logic lab=mid}
C {lab_pin.sym} 1520 170 0 1 {name=l30 sig_type=std_logic lab=X_N}
C {lab_pin.sym} 1520 230 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 200 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1780 0 0 0 {name=l33 sig_type=std_logic lab=mid_b}
C {lab_pin.sym} 1820 -30 0 1 {name=l34 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1820 30 0 1 {name=l35 sig_type=std_logic lab=X}
C {lab_pin.sym} 1820 0 0 1 {name=l36 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1780 200 0 0 {name=l37 sig_type=std_logic lab=mid_b}
C {lab_pin.sym} 1820 170 0 1 {name=l38 sig_type=std_logic lab=X}
C {lab_pin.sym} 1820 230 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 200 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {opin.sym} 2200 -340 0 0 {name=p1 lab=X}
C {opin.sym} 2200 -280 0 0 {name=p2 lab=X_N}
C {ipin.sym} -300 -220 0 0 {name=p3 lab=A0}
C {ipin.sym} -300 -160 0 0 {name=p4 lab=A0_N}
C {ipin.sym} -300 -100 0 0 {name=p5 lab=A1}
C {ipin.sym} -300 -40 0 0 {name=p6 lab=A1_N}
C {ipin.sym} -300 20 0 0 {name=p7 lab=S}
C {ipin.sym} -300 80 0 0 {name=p8 lab=S_N}
C {iopin.sym} -300 140 0 0 {name=p9 lab=VDD}
C {iopin.sym} -300 200 0 0 {name=p10 lab=VSS}
