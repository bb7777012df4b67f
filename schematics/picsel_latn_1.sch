v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CLOCK INVERTERS} -100 -160 0 0 0.4 0.4 {}
T {INPUT TRANSMISSION GATE} 600 -160 0 0 0.4 0.4 {}
T {FORWARD NAND} 1300 -160 0 0 0.4 0.4 {}
T {CLOCKED FEEDBACK INVERTER} 900 220 0 0 0.4 0.4 {}
T {OUTPUT INVERTER} 1900 -160 0 0 0.4 0.4 {}
N 20 -60 20 -30 {lab=VDD}
N 20 0 80 0 {lab=VDD}
N 20 190 20 220 {lab=VSS}
N 20 160 80 160 {lab=VSS}
N -40 0 -20 0 {lab=GATE_N}
N -40 0 -40 80 {lab=GATE_N}
N -40 80 -40 160 {lab=GATE_N}
N -40 160 -20 160 {lab=GATE_N}
N 20 30 20 80 {lab=gb}
N 20 80 20 130 {lab=gb}
N -100 80 -40 80 {lab=GATE_N}
N 20 80 260 80 {lab=gb}
N 320 -60 320 -30 {lab=VDD}
N 320 0 380 0 {lab=VDD}
N 320 190 320 220 {lab=VSS}
N 320 160 380 160 {lab=VSS}
N 260 0 280 0 {lab=gb}
N 260 0 260 80 {lab=gb}
N 260 80 260 160 {lab=gb}
N 260 160 280 160 {lab=gb}
N 320 30 320 80 {lab=gbb}
N 320 80 320 130 {lab=gbb}
N 320 80 440 80 {lab=gbb}
N 660 80 680 80 {lab=gb}
N 960 80 980 80 {lab=gbb}
N 720 80 780 80 {lab=VSS}
N 1020 80 1080 80 {lab=VDD}
N 720 20 720 50 {lab=qint}
N 720 20 1020 20 {lab=qint}
N 1020 20 1020 50 {lab=qint}
N 720 110 720 140 {lab=D}
N 720 140 1020 140 {lab=D}
N 1020 110 1020 140 {lab=D}
N 640 140 720 140 {lab=D}
N 1020 20 1260 20 {lab=qint}
N 1260 20 1260 80 {lab=qint}
N 1260 80 1340 80 {lab=qint}
N 1420 -60 1420 -30 {lab=VDD}
N 1420 0 1480 0 {lab=VDD}
N 1720 -60 1720 -30 {lab=VDD}
N 1720 0 1780 0 {lab=VDD}
N 1420 160 1480 160 {lab=VSS}
N 1420 300 1480 300 {lab=VSS}
N 1420 330 1420 360 {lab=VSS}
N 1340 0 1380 0 {lab=qint}
N 1340 0 1340 80 {lab=qint}
N 1300 80 1300 300 {lab=qint}
N 1300 300 1380 300 {lab=qint}
N 1350 160 1380 160 {lab=RESET_B}
N 1660 0 1680 0 {lab=RESET_B}
N 1420 30 1420 80 {lab=qint_b}
N 1420 80 1420 130 {lab=qint_b}
N 1420 80 1720 80 {lab=qint_b}
N 1720 30 1720 80 {lab=qint_b}
N 1420 190 1420 270 {lab=nr}
N 1720 80 1960 80 {lab=qint_b}
N 1120 280 1120 310 {lab=VDD}
N 1120 770 1120 800 {lab=VSS}
N 1120 340 1180 340 {lab=VDD}
N 1120 460 1180 460 {lab=VDD}
N 1120 620 1180 620 {lab=VSS}
N 1120 740 1180 740 {lab=VSS}
N 1060 340 1080 340 {lab=qint_b}
N 1060 460 1080 460 {lab=gb}
N 1060 620 1080 620 {lab=gbb}
N 1060 740 1080 740 {lab=qint_b}
N 1120 370 1120 430 {lab=pf}
N 1120 490 1120 540 {lab=qint}
N 1120 540 1120 590 {lab=qint}
N 1120 540 1260 540 {lab=qint}
N 1260 80 1260 540 {lab=qint}
N 1120 650 1120 710 {lab=nf}
N 2020 -60 2020 -30 {lab=VDD}
N 2020 0 2080 0 {lab=VDD}
N 2020 190 2020 220 {lab=VSS}
N 2020 160 2080 160 {lab=VSS}
N 1960 0 1980 0 {lab=qint_b}
N 1960 0 1960 80 {lab=qint_b}
N 1960 80 1960 160 {lab=qint_b}
N 1960 160 1980 160 {lab=qint_b}
N 2020 30 2020 80 {lab=Q}
N 2020 80 2020 130 {lab=Q}
N 2020 80 2140 80 {lab=Q}
C {opin.sym} 2140 80 0 0 {name=p1 lab=Q}
C {ipin.sym} 640 140 0 0 {name=p2 lab=D}
C {ipin.sym} -100 80 0 0 {name=p3 lab=GATE_N}
C {ipin.sym} 1350 160 0 0 {name=p4 lab=RESET_B}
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
C {sg13g2_pr/sg13_lv_nmos.sym} 300 160 0 0 {name=MN1
l=0.13u
w=0.42u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=MP1
l=0.13u
w=0.64u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 80 0 0 {name=MN2
l=0.13u
w=0.48u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 80 2 1 {name=MP2
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 160 0 0 {name=MN3
l=0.13u
w=0.64u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 300 0 0 {name=MN4
l=0.13u
w=0.64u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 0 0 0 {name=MP3
l=0.13u
w=0.64u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 0 0 0 {name=MP4
l=0.13u
w=0.64u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 620 0 0 {name=MN5
l=0.13u
w=0.48u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 740 0 0 {name=MN6
l=0.13u
w=0.48u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 460 0 0 {name=MP5
l=0.13u
w=0.42u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 340 0 0 {name=MP6
l=0.13u
w=0.42u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 160 0 0 {name=MN7
l=0.13u
w=0.64u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 0 0 0 {name=MP7
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 -60 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 80 0 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 220 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 80 160 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 -60 0 1 {name=l5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 380 0 0 1 {name=l6 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 220 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 160 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 140 80 0 0 {name=l9 sig_type=std_logic lab=gb}
C {lab_pin.sym} 440 80 0 1 {name=l10 sig_type=std_logic lab=gbb}
C {lab_pin.sym} 660 80 0 0 {name=l11 sig_type=std_logic lab=gb}
C {lab_pin.sym} 960 80 0 0 {name=l12 sig_type=std_logic lab=gbb}
C {lab_pin.sym} 780 80 0 1 {name=l13 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1080 80 0 1 {name=l14 sig_type=std_logic lab=VDD}
C {lab_wire.sym} 1300 80 0 0 {name=l15 sig_type=std_logic lab=qint}
C {lab_pin.sym} 1420 -60 0 1 {name=l16 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1480 0 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1720 -60 0 1 {name=l18 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1780 0 0 1 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1480 160 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1480 300 0 1 {name=l21 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 360 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1660 0 0 0 {name=l23 sig_type=std_logic lab=RESET_B}
C {lab_pin.sym} 1420 230 0 0 {name=l24 sig_type=std_logic lab=nr}
C {lab_wire.sym} 1840 80 0 0 {name=l25 sig_type=std_logic lab=qint_b}
C {lab_pin.sym} 1120 280 0 1 {name=l26 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1120 800 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1180 340 0 1 {name=l28 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 460 0 1 {name=l29 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 620 0 1 {name=l30 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1180 740 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 340 0 0 {name=l32 sig_type=std_logic lab=qint_b}
C {lab_pin.sym} 1060 460 0 0 {name=l33 sig_type=std_logic lab=gb}
C {lab_pin.sym} 1060 620 0 0 {name=l34 sig_type=std_logic lab=gbb}
C {lab_pin.sym} 1060 740 0 0 {name=l35 sig_type=std_logic lab=qint_b}
C {lab_pin.sym} 1120 400 0 0 {name=l36 sig_type=std_logic lab=pf}
C {lab_pin.sym} 1120 680 0 0 {name=l37 sig_type=std_logic lab=nf}
C {lab_pin.sym} 2020 -60 0 1 {name=l38 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2080 0 0 1 {name=l39 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2020 220 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2080 160 0 1 {name=l41 sig_type=std_logic lab=VSS}
