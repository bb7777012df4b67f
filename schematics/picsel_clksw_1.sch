v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {opin.sym} -400 0 0 0 {name=p1 lab=Y}
C {ipin.sym} -400 40 0 0 {name=p2 lab=CLK0}
C {ipin.sym} -400 80 0 0 {name=p3 lab=CLK1}
C {ipin.sym} -400 120 0 0 {name=p4 lab=S}
C {ipin.sym} -400 160 0 0 {name=p5 lab=RESET_B}
C {iopin.sym} -400 200 0 0 {name=p6 lab=VDD}
C {iopin.sym} -400 240 0 0 {name=p7 lab=VSS}
T {PATH 0 SYNCHRONISER AND SETTLING LATCH} 0 -300 0 0 0.4 0.4 {}
C {picsel_latp_1.sym} 200 -150 0 0 {name=xmaster0}
N 80 -170 40 -170 {lab=E0}
C {lab_pin.sym} 40 -170 0 0 {name=l1 sig_type=std_logic lab=E0}
N 80 -150 40 -150 {lab=CLK0}
C {lab_pin.sym} 40 -150 0 0 {name=l2 sig_type=std_logic lab=CLK0}
N 80 -130 40 -130 {lab=RESET_B}
C {lab_pin.sym} 40 -130 0 0 {name=l3 sig_type=std_logic lab=RESET_B}
N 320 -170 360 -170 {lab=M0}
C {lab_pin.sym} 360 -170 0 1 {name=l4 sig_type=std_logic lab=M0}
N 200 -210 200 -250 {lab=VDD}
C {lab_pin.sym} 200 -250 0 1 {name=l5 sig_type=std_logic lab=VDD}
N 200 -90 200 -50 {lab=VSS}
C {lab_pin.sym} 200 -50 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {picsel_latn_1.sym} 600 -150 0 0 {name=xslave0}
N 480 -170 440 -170 {lab=M0}
C {lab_pin.sym} 440 -170 0 0 {name=l7 sig_type=std_logic lab=M0}
N 480 -150 440 -150 {lab=CLK0}
C {lab_pin.sym} 440 -150 0 0 {name=l8 sig_type=std_logic lab=CLK0}
N 480 -130 440 -130 {lab=RESET_B}
C {lab_pin.sym} 440 -130 0 0 {name=l9 sig_type=std_logic lab=RESET_B}
N 720 -170 760 -170 {lab=Q0}
C {lab_pin.sym} 760 -170 0 1 {name=l10 sig_type=std_logic lab=Q0}
N 600 -210 600 -250 {lab=VDD}
C {lab_pin.sym} 600 -250 0 1 {name=l11 sig_type=std_logic lab=VDD}
N 600 -90 600 -50 {lab=VSS}
C {lab_pin.sym} 600 -50 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {picsel_latp_1.sym} 1000 -150 0 0 {name=xsettle0}
N 880 -170 840 -170 {lab=Q0}
C {lab_pin.sym} 840 -170 0 0 {name=l13 sig_type=std_logic lab=Q0}
N 880 -150 840 -150 {lab=CLK0}
C {lab_pin.sym} 840 -150 0 0 {name=l14 sig_type=std_logic lab=CLK0}
N 880 -130 840 -130 {lab=RESET_B}
C {lab_pin.sym} 840 -130 0 0 {name=l15 sig_type=std_logic lab=RESET_B}
N 1120 -170 1160 -170 {lab=Q0S}
C {lab_pin.sym} 1160 -170 0 1 {name=l16 sig_type=std_logic lab=Q0S}
N 1000 -210 1000 -250 {lab=VDD}
C {lab_pin.sym} 1000 -250 0 1 {name=l17 sig_type=std_logic lab=VDD}
N 1000 -90 1000 -50 {lab=VSS}
C {lab_pin.sym} 1000 -50 0 1 {name=l18 sig_type=std_logic lab=VSS}
T {PATH 1 SYNCHRONISER AND SETTLING LATCH} 0 100 0 0 0.4 0.4 {}
C {picsel_latp_1.sym} 200 250 0 0 {name=xmaster1}
N 80 230 40 230 {lab=E1}
C {lab_pin.sym} 40 230 0 0 {name=l19 sig_type=std_logic lab=E1}
N 80 250 40 250 {lab=CLK1}
C {lab_pin.sym} 40 250 0 0 {name=l20 sig_type=std_logic lab=CLK1}
N 80 270 40 270 {lab=RESET_B}
C {lab_pin.sym} 40 270 0 0 {name=l21 sig_type=std_logic lab=RESET_B}
N 320 230 360 230 {lab=M1}
C {lab_pin.sym} 360 230 0 1 {name=l22 sig_type=std_logic lab=M1}
N 200 190 200 150 {lab=VDD}
C {lab_pin.sym} 200 150 0 1 {name=l23 sig_type=std_logic lab=VDD}
N 200 310 200 350 {lab=VSS}
C {lab_pin.sym} 200 350 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {picsel_latn_1.sym} 600 250 0 0 {name=xslave1}
N 480 230 440 230 {lab=M1}
C {lab_pin.sym} 440 230 0 0 {name=l25 sig_type=std_logic lab=M1}
N 480 250 440 250 {lab=CLK1}
C {lab_pin.sym} 440 250 0 0 {name=l26 sig_type=std_logic lab=CLK1}
N 480 270 440 270 {lab=RESET_B}
C {lab_pin.sym} 440 270 0 0 {name=l27 sig_type=std_logic lab=RESET_B}
N 720 230 760 230 {lab=Q1}
C {lab_pin.sym} 760 230 0 1 {name=l28 sig_type=std_logic lab=Q1}
N 600 190 600 150 {lab=VDD}
C {lab_pin.sym} 600 150 0 1 {name=l29 sig_type=std_logic lab=VDD}
N 600 310 600 350 {lab=VSS}
C {lab_pin.sym} 600 350 0 1 {name=l30 sig_type=std_logic lab=VSS}
C {picsel_latp_1.sym} 1000 250 0 0 {name=xsettle1}
N 880 230 840 230 {lab=Q1}
C {lab_pin.sym} 840 230 0 0 {name=l31 sig_type=std_logic lab=Q1}
N 880 250 840 250 {lab=CLK1}
C {lab_pin.sym} 840 250 0 0 {name=l32 sig_type=std_logic lab=CLK1}
N 880 270 840 270 {lab=RESET_B}
C {lab_pin.sym} 840 270 0 0 {name=l33 sig_type=std_logic lab=RESET_B}
N 1120 230 1160 230 {lab=Q1S}
C {lab_pin.sym} 1160 230 0 1 {name=l34 sig_type=std_logic lab=Q1S}
N 1000 190 1000 150 {lab=VDD}
C {lab_pin.sym} 1000 150 0 1 {name=l35 sig_type=std_logic lab=VDD}
N 1000 310 1000 350 {lab=VSS}
C {lab_pin.sym} 1000 350 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {ENABLE NOR3, E0} 1420 -320 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -260 0 0 {name=MPE0C
l=0.13u
w=0.98u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1520 -290 1520 -320 {lab=VDD}
C {lab_pin.sym} 1520 -320 0 1 {name=l37 sig_type=std_logic lab=VDD}
N 1520 -230 1520 -200 {lab=nE0c}
C {lab_pin.sym} 1520 -200 0 1 {name=l38 sig_type=std_logic lab=nE0c}
N 1480 -260 1440 -260 {lab=Q1S}
C {lab_pin.sym} 1440 -260 0 0 {name=l39 sig_type=std_logic lab=Q1S}
N 1520 -260 1560 -260 {lab=VDD}
C {lab_pin.sym} 1560 -260 0 1 {name=l40 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -100 0 0 {name=MPE0B
l=0.13u
w=0.98u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1520 -130 1520 -160 {lab=nE0c}
C {lab_pin.sym} 1520 -160 0 1 {name=l41 sig_type=std_logic lab=nE0c}
N 1520 -70 1520 -40 {lab=nE0b}
C {lab_pin.sym} 1520 -40 0 1 {name=l42 sig_type=std_logic lab=nE0b}
N 1480 -100 1440 -100 {lab=Q1}
C {lab_pin.sym} 1440 -100 0 0 {name=l43 sig_type=std_logic lab=Q1}
N 1520 -100 1560 -100 {lab=VDD}
C {lab_pin.sym} 1560 -100 0 1 {name=l44 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 60 0 0 {name=MPE0A
l=0.13u
w=0.98u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1520 30 1520 0 {lab=nE0b}
C {lab_pin.sym} 1520 0 0 1 {name=l45 sig_type=std_logic lab=nE0b}
N 1520 90 1520 120 {lab=E0}
C {lab_pin.sym} 1520 120 0 1 {name=l46 sig_type=std_logic lab=E0}
N 1480 60 1440 60 {lab=S}
C {lab_pin.sym} 1440 60 0 0 {name=l47 sig_type=std_logic lab=S}
N 1520 60 1560 60 {lab=VDD}
C {lab_pin.sym} 1560 60 0 1 {name=l48 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 260 0 0 {name=MNE0A
l=0.13u
w=0.64u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1720 230 1720 200 {lab=E0}
C {lab_pin.sym} 1720 200 0 1 {name=l49 sig_type=std_logic lab=E0}
N 1720 290 1720 320 {lab=VSS}
C {lab_pin.sym} 1720 320 0 1 {name=l50 sig_type=std_logic lab=VSS}
N 1680 260 1640 260 {lab=S}
C {lab_pin.sym} 1640 260 0 0 {name=l51 sig_type=std_logic lab=S}
N 1720 260 1760 260 {lab=VSS}
C {lab_pin.sym} 1760 260 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 260 0 0 {name=MNE0B
l=0.13u
w=0.64u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1920 230 1920 200 {lab=E0}
C {lab_pin.sym} 1920 200 0 1 {name=l53 sig_type=std_logic lab=E0}
N 1920 290 1920 320 {lab=VSS}
C {lab_pin.sym} 1920 320 0 1 {name=l54 sig_type=std_logic lab=VSS}
N 1880 260 1840 260 {lab=Q1}
C {lab_pin.sym} 1840 260 0 0 {name=l55 sig_type=std_logic lab=Q1}
N 1920 260 1960 260 {lab=VSS}
C {lab_pin.sym} 1960 260 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 260 0 0 {name=MNE0C
l=0.13u
w=0.64u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 2120 230 2120 200 {lab=E0}
C {lab_pin.sym} 2120 200 0 1 {name=l57 sig_type=std_logic lab=E0}
N 2120 290 2120 320 {lab=VSS}
C {lab_pin.sym} 2120 320 0 1 {name=l58 sig_type=std_logic lab=VSS}
N 2080 260 2040 260 {lab=Q1S}
C {lab_pin.sym} 2040 260 0 0 {name=l59 sig_type=std_logic lab=Q1S}
N 2120 260 2160 260 {lab=VSS}
C {lab_pin.sym} 2160 260 0 1 {name=l60 sig_type=std_logic lab=VSS}
T {ENABLE NOR3, E1} 2320 -320 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -260 0 0 {name=MPE1C
l=0.13u
w=0.98u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 2420 -290 2420 -320 {lab=VDD}
C {lab_pin.sym} 2420 -320 0 1 {name=l61 sig_type=std_logic lab=VDD}
N 2420 -230 2420 -200 {lab=nE1c}
C {lab_pin.sym} 2420 -200 0 1 {name=l62 sig_type=std_logic lab=nE1c}
N 2380 -260 2340 -260 {lab=Q0S}
C {lab_pin.sym} 2340 -260 0 0 {name=l63 sig_type=std_logic lab=Q0S}
N 2420 -260 2460 -260 {lab=VDD}
C {lab_pin.sym} 2460 -260 0 1 {name=l64 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -100 0 0 {name=MPE1B
l=0.13u
w=0.98u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 2420 -130 2420 -160 {lab=nE1c}
C {lab_pin.sym} 2420 -160 0 1 {name=l65 sig_type=std_logic lab=nE1c}
N 2420 -70 2420 -40 {lab=nE1b}
C {lab_pin.sym} 2420 -40 0 1 {name=l66 sig_type=std_logic lab=nE1b}
N 2380 -100 2340 -100 {lab=Q0}
C {lab_pin.sym} 2340 -100 0 0 {name=l67 sig_type=std_logic lab=Q0}
N 2420 -100 2460 -100 {lab=VDD}
C {lab_pin.sym} 2460 -100 0 1 {name=l68 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 60 0 0 {name=MPE1A
l=0.13u
w=0.98u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 2420 30 2420 0 {lab=nE1b}
C {lab_pin.sym} 2420 0 0 1 {name=l69 sig_type=std_logic lab=nE1b}
N 2420 90 2420 120 {lab=E1}
C {lab_pin.sym} 2420 120 0 1 {name=l70 sig_type=std_logic lab=E1}
N 2380 60 2340 60 {lab=S_B}
C {lab_pin.sym} 2340 60 0 0 {name=l71 sig_type=std_logic lab=S_B}
N 2420 60 2460 60 {lab=VDD}
C {lab_pin.sym} 2460 60 0 1 {name=l72 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 260 0 0 {name=MNE1A
l=0.13u
w=0.64u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 2620 230 2620 200 {lab=E1}
C {lab_pin.sym} 2620 200 0 1 {name=l73 sig_type=std_logic lab=E1}
N 2620 290 2620 320 {lab=VSS}
C {lab_pin.sym} 2620 320 0 1 {name=l74 sig_type=std_logic lab=VSS}
N 2580 260 2540 260 {lab=S_B}
C {lab_pin.sym} 2540 260 0 0 {name=l75 sig_type=std_logic lab=S_B}
N 2620 260 2660 260 {lab=VSS}
C {lab_pin.sym} 2660 260 0 1 {name=l76 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 260 0 0 {name=MNE1B
l=0.13u
w=0.64u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 2820 230 2820 200 {lab=E1}
C {lab_pin.sym} 2820 200 0 1 {name=l77 sig_type=std_logic lab=E1}
N 2820 290 2820 320 {lab=VSS}
C {lab_pin.sym} 2820 320 0 1 {name=l78 sig_type=std_logic lab=VSS}
N 2780 260 2740 260 {lab=Q0}
C {lab_pin.sym} 2740 260 0 0 {name=l79 sig_type=std_logic lab=Q0}
N 2820 260 2860 260 {lab=VSS}
C {lab_pin.sym} 2860 260 0 1 {name=l80 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 260 0 0 {name=MNE1C
l=0.13u
w=0.64u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 3020 230 3020 200 {lab=E1}
C {lab_pin.sym} 3020 200 0 1 {name=l81 sig_type=std_logic lab=E1}
N 3020 290 3020 320 {lab=VSS}
C {lab_pin.sym} 3020 320 0 1 {name=l82 sig_type=std_logic lab=VSS}
N 2980 260 2940 260 {lab=Q0S}
C {lab_pin.sym} 2940 260 0 0 {name=l83 sig_type=std_logic lab=Q0S}
N 3020 260 3060 260 {lab=VSS}
C {lab_pin.sym} 3060 260 0 1 {name=l84 sig_type=std_logic lab=VSS}
T {PATH 0 CLOCK GATE} 1420 280 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 400 0 0 {name=MPG0A
l=0.13u
w=0.98u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1520 370 1520 340 {lab=VDD}
C {lab_pin.sym} 1520 340 0 1 {name=l85 sig_type=std_logic lab=VDD}
N 1520 430 1520 460 {lab=G0_B}
C {lab_pin.sym} 1520 460 0 1 {name=l86 sig_type=std_logic lab=G0_B}
N 1480 400 1440 400 {lab=Q0}
C {lab_pin.sym} 1440 400 0 0 {name=l87 sig_type=std_logic lab=Q0}
N 1520 400 1560 400 {lab=VDD}
C {lab_pin.sym} 1560 400 0 1 {name=l88 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 400 0 0 {name=MPG0B
l=0.13u
w=0.98u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1720 370 1720 340 {lab=VDD}
C {lab_pin.sym} 1720 340 0 1 {name=l89 sig_type=std_logic lab=VDD}
N 1720 430 1720 460 {lab=G0_B}
C {lab_pin.sym} 1720 460 0 1 {name=l90 sig_type=std_logic lab=G0_B}
N 1680 400 1640 400 {lab=CLK0}
C {lab_pin.sym} 1640 400 0 0 {name=l91 sig_type=std_logic lab=CLK0}
N 1720 400 1760 400 {lab=VDD}
C {lab_pin.sym} 1760 400 0 1 {name=l92 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 560 0 0 {name=MNG0B
l=0.13u
w=0.64u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1520 530 1520 500 {lab=G0_B}
C {lab_pin.sym} 1520 500 0 1 {name=l93 sig_type=std_logic lab=G0_B}
N 1520 590 1520 620 {lab=nG0}
C {lab_pin.sym} 1520 620 0 1 {name=l94 sig_type=std_logic lab=nG0}
N 1480 560 1440 560 {lab=CLK0}
C {lab_pin.sym} 1440 560 0 0 {name=l95 sig_type=std_logic lab=CLK0}
N 1520 560 1560 560 {lab=VSS}
C {lab_pin.sym} 1560 560 0 1 {name=l96 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 720 0 0 {name=MNG0A
l=0.13u
w=0.64u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1520 690 1520 660 {lab=nG0}
C {lab_pin.sym} 1520 660 0 1 {name=l97 sig_type=std_logic lab=nG0}
N 1520 750 1520 780 {lab=VSS}
C {lab_pin.sym} 1520 780 0 1 {name=l98 sig_type=std_logic lab=VSS}
N 1480 720 1440 720 {lab=Q0}
C {lab_pin.sym} 1440 720 0 0 {name=l99 sig_type=std_logic lab=Q0}
N 1520 720 1560 720 {lab=VSS}
C {lab_pin.sym} 1560 720 0 1 {name=l100 sig_type=std_logic lab=VSS}
T {PATH 1 CLOCK GATE} 1920 280 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 400 0 0 {name=MPG1A
l=0.13u
w=0.98u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 2020 370 2020 340 {lab=VDD}
C {lab_pin.sym} 2020 340 0 1 {name=l101 sig_type=std_logic lab=VDD}
N 2020 430 2020 460 {lab=G1_B}
C {lab_pin.sym} 2020 460 0 1 {name=l102 sig_type=std_logic lab=G1_B}
N 1980 400 1940 400 {lab=Q1}
C {lab_pin.sym} 1940 400 0 0 {name=l103 sig_type=std_logic lab=Q1}
N 2020 400 2060 400 {lab=VDD}
C {lab_pin.sym} 2060 400 0 1 {name=l104 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 400 0 0 {name=MPG1B
l=0.13u
w=0.98u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 2220 370 2220 340 {lab=VDD}
C {lab_pin.sym} 2220 340 0 1 {name=l105 sig_type=std_logic lab=VDD}
N 2220 430 2220 460 {lab=G1_B}
C {lab_pin.sym} 2220 460 0 1 {name=l106 sig_type=std_logic lab=G1_B}
N 2180 400 2140 400 {lab=CLK1}
C {lab_pin.sym} 2140 400 0 0 {name=l107 sig_type=std_logic lab=CLK1}
N 2220 400 2260 400 {lab=VDD}
C {lab_pin.sym} 2260 400 0 1 {name=l108 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 560 0 0 {name=MNG1B
l=0.13u
w=0.64u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 2020 530 2020 500 {lab=G1_B}
C {lab_pin.sym} 2020 500 0 1 {name=l109 sig_type=std_logic lab=G1_B}
N 2020 590 2020 620 {lab=nG1}
C {lab_pin.sym} 2020 620 0 1 {name=l110 sig_type=std_logic lab=nG1}
N 1980 560 1940 560 {lab=CLK1}
C {lab_pin.sym} 1940 560 0 0 {name=l111 sig_type=std_logic lab=CLK1}
N 2020 560 2060 560 {lab=VSS}
C {lab_pin.sym} 2060 560 0 1 {name=l112 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 720 0 0 {name=MNG1A
l=0.13u
w=0.64u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 2020 690 2020 660 {lab=nG1}
C {lab_pin.sym} 2020 660 0 1 {name=l113 sig_type=std_logic lab=nG1}
N 2020 750 2020 780 {lab=VSS}
C {lab_pin.sym} 2020 780 0 1 {name=l114 sig_type=std_logic lab=VSS}
N 1980 720 1940 720 {lab=Q1}
C {lab_pin.sym} 1940 720 0 0 {name=l115 sig_type=std_logic lab=Q1}
N 2020 720 2060 720 {lab=VSS}
C {lab_pin.sym} 2060 720 0 1 {name=l116 sig_type=std_logic lab=VSS}
T {OUTPUT NAND} 2420 280 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 400 0 0 {name=MPYA
l=0.13u
w=0.98u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 2520 370 2520 340 {lab=VDD}
C {lab_pin.sym} 2520 340 0 1 {name=l117 sig_type=std_logic lab=VDD}
N 2520 430 2520 460 {lab=Y}
C {lab_pin.sym} 2520 460 0 1 {name=l118 sig_type=std_logic lab=Y}
N 2480 400 2440 400 {lab=G0_B}
C {lab_pin.sym} 2440 400 0 0 {name=l119 sig_type=std_logic lab=G0_B}
N 2520 400 2560 400 {lab=VDD}
C {lab_pin.sym} 2560 400 0 1 {name=l120 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 400 0 0 {name=MPYB
l=0.13u
w=0.98u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 2720 370 2720 340 {lab=VDD}
C {lab_pin.sym} 2720 340 0 1 {name=l121 sig_type=std_logic lab=VDD}
N 2720 430 2720 460 {lab=Y}
C {lab_pin.sym} 2720 460 0 1 {name=l122 sig_type=std_logic lab=Y}
N 2680 400 2640 400 {lab=G1_B}
C {lab_pin.sym} 2640 400 0 0 {name=l123 sig_type=std_logic lab=G1_B}
N 2720 400 2760 400 {lab=VDD}
C {lab_pin.sym} 2760 400 0 1 {name=l124 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 560 0 0 {name=MNYB
l=0.13u
w=0.64u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 2520 530 2520 500 {lab=Y}
C {lab_pin.sym} 2520 500 0 1 {name=l125 sig_type=std_logic lab=Y}
N 2520 590 2520 620 {lab=nY}
C {lab_pin.sym} 2520 620 0 1 {name=l126 sig_type=std_logic lab=nY}
N 2480 560 2440 560 {lab=G1_B}
C {lab_pin.sym} 2440 560 0 0 {name=l127 sig_type=std_logic lab=G1_B}
N 2520 560 2560 560 {lab=VSS}
C {lab_pin.sym} 2560 560 0 1 {name=l128 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 720 0 0 {name=MNYA
l=0.13u
w=0.64u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 2520 690 2520 660 {lab=nY}
C {lab_pin.sym} 2520 660 0 1 {name=l129 sig_type=std_logic lab=nY}
N 2520 750 2520 780 {lab=VSS}
C {lab_pin.sym} 2520 780 0 1 {name=l130 sig_type=std_logic lab=VSS}
N 2480 720 2440 720 {lab=G0_B}
C {lab_pin.sym} 2440 720 0 0 {name=l131 sig_type=std_logic lab=G0_B}
N 2520 720 2560 720 {lab=VSS}
C {lab_pin.sym} 2560 720 0 1 {name=l132 sig_type=std_logic lab=VSS}
T {SELECT INVERTER} 2920 280 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 400 0 0 {name=MPSB
l=0.13u
w=0.98u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 3020 370 3020 340 {lab=VDD}
C {lab_pin.sym} 3020 340 0 1 {name=l133 sig_type=std_logic lab=VDD}
N 3020 430 3020 460 {lab=S_B}
C {lab_pin.sym} 3020 460 0 1 {name=l134 sig_type=std_logic lab=S_B}
N 2980 400 2940 400 {lab=S}
C {lab_pin.sym} 2940 400 0 0 {name=l135 sig_type=std_logic lab=S}
N 3020 400 3060 400 {lab=VDD}
C {lab_pin.sym} 3060 400 0 1 {name=l136 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 560 0 0 {name=MNSB
l=0.13u
w=0.64u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 3020 530 3020 500 {lab=S_B}
C {lab_pin.sym} 3020 500 0 1 {name=l137 sig_type=std_logic lab=S_B}
N 3020 590 3020 620 {lab=VSS}
C {lab_pin.sym} 3020 620 0 1 {name=l138 sig_type=std_logic lab=VSS}
N 2980 560 2940 560 {lab=S}
C {lab_pin.sym} 2940 560 0 0 {name=l139 sig_type=std_logic lab=S}
N 3020 560 3060 560 {lab=VSS}
C {lab_pin.sym} 3060 560 0 1 {name=l140 sig_type=std_logic lab=VSS}
