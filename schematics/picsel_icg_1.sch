v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CLOCK INVERTER} -60 -520 0 0 0.4 0.4 {}
T {INPUT TRANSMISSION GATE} 240 -520 0 0 0.4 0.4 {}
T {CLOCKED FEEDBACK INVERTER} 540 -560 0 0 0.4 0.4 {}
T {FORWARD INVERTER} 840 -520 0 0 0.4 0.4 {}
T {CLOCK NAND} 1140 -520 0 0 0.4 0.4 {}
T {OUTPUT INVERTER} 1740 -520 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MN0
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
C {sg13g2_pr/sg13_lv_nmos.sym} 300 200 0 0 {name=MN1
l=0.13u
w=0.48u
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
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=MN2
l=0.13u
w=0.48u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 400 0 0 {name=MN3
l=0.13u
w=0.48u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -200 0 0 {name=MP2
l=0.13u
w=0.42u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -400 0 0 {name=MP3
l=0.13u
w=0.42u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 200 0 0 {name=MN4
l=0.13u
w=0.48u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=MP4
l=0.13u
w=0.64u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 200 0 0 {name=MN6
l=0.13u
w=0.48u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 400 0 0 {name=MN5
l=0.13u
w=0.48u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MP5
l=0.13u
w=0.64u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=MP6
l=0.13u
w=0.64u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 200 0 0 {name=MN7
l=0.13u
w=0.64u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=MP7
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -20 200 0 0 {name=l1 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 20 170 0 1 {name=l2 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 20 230 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 200 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 0 0 0 {name=l5 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 20 -30 0 1 {name=l6 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 30 0 1 {name=l7 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 20 0 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 200 0 0 {name=l9 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 320 170 0 1 {name=l10 sig_type=std_logic lab=qint}
C {lab_pin.sym} 320 230 0 1 {name=l11 sig_type=std_logic lab=GATE}
C {lab_pin.sym} 320 200 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 0 0 0 {name=l13 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 320 -30 0 1 {name=l14 sig_type=std_logic lab=GATE}
C {lab_pin.sym} 320 30 0 1 {name=l15 sig_type=std_logic lab=qint}
C {lab_pin.sym} 320 0 0 1 {name=l16 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 580 200 0 0 {name=l17 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 620 170 0 1 {name=l18 sig_type=std_logic lab=qint}
C {lab_pin.sym} 620 230 0 1 {name=l19 sig_type=std_logic lab=nf}
C {lab_pin.sym} 620 200 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 580 400 0 0 {name=l21 sig_type=std_logic lab=qb}
C {lab_pin.sym} 620 370 0 1 {name=l22 sig_type=std_logic lab=nf}
C {lab_pin.sym} 620 430 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 400 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 580 -200 0 0 {name=l25 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 620 -230 0 1 {name=l26 sig_type=std_logic lab=pf}
C {lab_pin.sym} 620 -170 0 1 {name=l27 sig_type=std_logic lab=qint}
C {lab_pin.sym} 620 -200 0 1 {name=l28 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 580 -400 0 0 {name=l29 sig_type=std_logic lab=qb}
C {lab_pin.sym} 620 -430 0 1 {name=l30 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 -370 0 1 {name=l31 sig_type=std_logic lab=pf}
C {lab_pin.sym} 620 -400 0 1 {name=l32 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 880 200 0 0 {name=l33 sig_type=std_logic lab=qint}
C {lab_pin.sym} 920 170 0 1 {name=l34 sig_type=std_logic lab=qb}
C {lab_pin.sym} 920 230 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 200 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 880 0 0 0 {name=l37 sig_type=std_logic lab=qint}
C {lab_pin.sym} 920 -30 0 1 {name=l38 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 30 0 1 {name=l39 sig_type=std_logic lab=qb}
C {lab_pin.sym} 920 0 0 1 {name=l40 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 200 0 0 {name=l41 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 1220 170 0 1 {name=l42 sig_type=std_logic lab=nclk}
C {lab_pin.sym} 1220 230 0 1 {name=l43 sig_type=std_logic lab=nmid}
C {lab_pin.sym} 1220 200 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1180 400 0 0 {name=l45 sig_type=std_logic lab=qint}
C {lab_pin.sym} 1220 370 0 1 {name=l46 sig_type=std_logic lab=nmid}
C {lab_pin.sym} 1220 430 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 400 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1180 0 0 0 {name=l49 sig_type=std_logic lab=qint}
C {lab_pin.sym} 1220 -30 0 1 {name=l50 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 30 0 1 {name=l51 sig_type=std_logic lab=nclk}
C {lab_pin.sym} 1220 0 0 1 {name=l52 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1480 0 0 0 {name=l53 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 1520 -30 0 1 {name=l54 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1520 30 0 1 {name=l55 sig_type=std_logic lab=nclk}
C {lab_pin.sym} 1520 0 0 1 {name=l56 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1780 200 0 0 {name=l57 sig_type=std_logic lab=nclk}
C {lab_pin.sym} 1820 170 0 1 {name=l58 sig_type=std_logic lab=GCLK}
C {lab_pin.sym} 1820 230 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 200 0 1 {name=l60 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1780 0 0 0 {name=l61 sig_type=std_logic lab=nclk}
C {lab_pin.sym} 1820 -30 0 1 {name=l62 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1820 30 0 1 {name=l63 sig_type=std_logic lab=GCLK}
C {lab_pin.sym} 1820 0 0 1 {name=l64 sig_type=std_logic lab=VDD}
C {opin.sym} 2000 600 0 0 {name=p1 lab=GCLK}
C {ipin.sym} -200 560 0 0 {name=p2 lab=CLK}
C {ipin.sym} -200 600 0 0 {name=p3 lab=GATE}
C {iopin.sym} -200 660 0 0 {name=p4 lab=VDD}
C {iopin.sym} -200 700 0 0 {name=p5 lab=VSS}
