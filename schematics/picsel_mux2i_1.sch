v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {SELECT INVERTER} -100 -160 0 0 0.4 0.4 {}
T {TRANSMISSION GATES} 400 -160 0 0 0.4 0.4 {}
T {OUTPUT INVERTER} 1000 -160 0 0 0.4 0.4 {}
N 20 -60 20 -30 {lab=VDD}
N 20 0 80 0 {lab=VDD}
N 20 190 20 220 {lab=VSS}
N 20 160 80 160 {lab=VSS}
N -40 0 -20 0 {lab=S}
N -40 0 -40 80 {lab=S}
N -40 80 -40 160 {lab=S}
N -40 160 -20 160 {lab=S}
N 20 30 20 80 {lab=sb}
N 20 80 20 130 {lab=sb}
N -100 80 -40 80 {lab=S}
N 20 80 140 80 {lab=sb}
N 460 80 480 80 {lab=sb}
N 760 80 780 80 {lab=S}
N 520 80 580 80 {lab=VSS}
N 820 80 880 80 {lab=VDD}
N 520 20 520 50 {lab=mid}
N 520 20 820 20 {lab=mid}
N 820 20 820 50 {lab=mid}
N 520 110 520 140 {lab=A0}
N 520 140 820 140 {lab=A0}
N 820 110 820 140 {lab=A0}
N 440 140 520 140 {lab=A0}
N 460 360 480 360 {lab=S}
N 760 360 780 360 {lab=sb}
N 520 360 580 360 {lab=VSS}
N 820 360 880 360 {lab=VDD}
N 520 300 520 330 {lab=mid}
N 520 300 820 300 {lab=mid}
N 820 300 820 330 {lab=mid}
N 520 390 520 420 {lab=A1}
N 520 420 820 420 {lab=A1}
N 820 390 820 420 {lab=A1}
N 440 420 520 420 {lab=A1}
N 820 20 960 20 {lab=mid}
N 960 20 960 80 {lab=mid}
N 960 80 960 300 {lab=mid}
N 820 300 960 300 {lab=mid}
N 960 80 1060 80 {lab=mid}
N 1120 -60 1120 -30 {lab=VDD}
N 1120 0 1180 0 {lab=VDD}
N 1120 190 1120 220 {lab=VSS}
N 1120 160 1180 160 {lab=VSS}
N 1060 0 1080 0 {lab=mid}
N 1060 0 1060 80 {lab=mid}
N 1060 80 1060 160 {lab=mid}
N 1060 160 1080 160 {lab=mid}
N 1120 30 1120 80 {lab=Y}
N 1120 80 1120 130 {lab=Y}
N 1120 80 1240 80 {lab=Y}
C {opin.sym} 1240 80 0 0 {name=p1 lab=Y}
C {ipin.sym} 440 140 0 0 {name=p2 lab=A0}
C {ipin.sym} 440 420 0 0 {name=p3 lab=A1}
C {ipin.sym} -100 80 0 0 {name=p4 lab=S}
C {iopin.sym} -120 320 0 0 {name=p5 lab=VDD}
C {iopin.sym} -120 360 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 160 0 0 {name=MN0
l=0.13u
w=0.42u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP0
l=0.13u
w=0.64u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 80 0 0 {name=MN1
l=0.13u
w=0.64u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 80 2 1 {name=MP1
l=0.13u
w=0.98u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 360 0 0 {name=MN2
l=0.13u
w=0.64u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 360 2 1 {name=MP2
l=0.13u
w=0.98u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 160 0 0 {name=MN3
l=0.13u
w=0.64u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 0 0 0 {name=MP3
l=0.13u
w=0.98u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 -60 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 80 0 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 220 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 80 160 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 140 80 0 1 {name=l5 sig_type=std_logic lab=sb}
C {lab_pin.sym} 460 80 0 0 {name=l6 sig_type=std_logic lab=sb}
C {lab_pin.sym} 760 80 0 0 {name=l7 sig_type=std_logic lab=S}
C {lab_pin.sym} 580 80 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 880 80 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 460 360 0 0 {name=l10 sig_type=std_logic lab=S}
C {lab_pin.sym} 760 360 0 0 {name=l11 sig_type=std_logic lab=sb}
C {lab_pin.sym} 580 360 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 880 360 0 1 {name=l13 sig_type=std_logic lab=VDD}
C {lab_wire.sym} 1010 80 0 0 {name=l14 sig_type=std_logic lab=mid}
C {lab_pin.sym} 1120 -60 0 1 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 0 0 1 {name=l16 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1120 220 0 1 {name=l17 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1180 160 0 1 {name=l18 sig_type=std_logic lab=VSS}
