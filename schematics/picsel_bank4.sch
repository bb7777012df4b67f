v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=CLK0}
C {ipin.sym} -400 40 0 0 {name=p2 lab=CLK1}
C {ipin.sym} -400 80 0 0 {name=p3 lab=S[3:0]}
C {ipin.sym} -400 120 0 0 {name=p4 lab=EN[3:0]}
C {ipin.sym} -400 160 0 0 {name=p5 lab=RESET_B[3:0]}
C {opin.sym} -400 200 0 0 {name=p6 lab=GCLK[3:0]}
C {iopin.sym} -400 240 0 0 {name=p7 lab=VDD}
C {iopin.sym} -400 280 0 0 {name=p8 lab=VSS}
T {CHANNEL 0} 0 -150 0 0 0.4 0.4 {}
C {picsel_clksw_1.sym} 200 0 0 0 {name=xsw0}
N 80 -30 40 -30 {lab=CLK0}
C {lab_pin.sym} 40 -30 0 0 {name=l1 sig_type=std_logic lab=CLK0}
N 80 -10 40 -10 {lab=CLK1}
C {lab_pin.sym} 40 -10 0 0 {name=l2 sig_type=std_logic lab=CLK1}
N 80 10 40 10 {lab=S[0]}
C {lab_pin.sym} 40 10 0 0 {name=l3 sig_type=std_logic lab=S[0]}
N 80 30 40 30 {lab=RESET_B[0]}
C {lab_pin.sym} 40 30 0 0 {name=l4 sig_type=std_logic lab=RESET_B[0]}
N 320 0 360 0 {lab=SWCLK0}
C {lab_pin.sym} 360 0 0 1 {name=l5 sig_type=std_logic lab=SWCLK0}
N 200 -70 200 -110 {lab=VDD}
C {lab_pin.sym} 200 -110 0 1 {name=l6 sig_type=std_logic lab=VDD}
N 200 70 200 110 {lab=VSS}
C {lab_pin.sym} 200 110 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {picsel_latn_1.sym} 700 0 0 0 {name=xenm0}
N 580 -20 540 -20 {lab=EN[0]}
C {lab_pin.sym} 540 -20 0 0 {name=l8 sig_type=std_logic lab=EN[0]}
N 580 0 540 0 {lab=SWCLK0}
C {lab_pin.sym} 540 0 0 0 {name=l9 sig_type=std_logic lab=SWCLK0}
N 580 20 540 20 {lab=RESET_B[0]}
C {lab_pin.sym} 540 20 0 0 {name=l10 sig_type=std_logic lab=RESET_B[0]}
N 820 -20 860 -20 {lab=ENM0}
C {lab_pin.sym} 860 -20 0 1 {name=l11 sig_type=std_logic lab=ENM0}
N 700 -60 700 -100 {lab=VDD}
C {lab_pin.sym} 700 -100 0 1 {name=l12 sig_type=std_logic lab=VDD}
N 700 60 700 100 {lab=VSS}
C {lab_pin.sym} 700 100 0 1 {name=l13 sig_type=std_logic lab=VSS}
C {picsel_latp_1.sym} 1200 0 0 0 {name=xens0}
N 1080 -20 1040 -20 {lab=ENM0}
C {lab_pin.sym} 1040 -20 0 0 {name=l14 sig_type=std_logic lab=ENM0}
N 1080 0 1040 0 {lab=SWCLK0}
C {lab_pin.sym} 1040 0 0 0 {name=l15 sig_type=std_logic lab=SWCLK0}
N 1080 20 1040 20 {lab=RESET_B[0]}
C {lab_pin.sym} 1040 20 0 0 {name=l16 sig_type=std_logic lab=RESET_B[0]}
N 1320 -20 1360 -20 {lab=ENS0}
C {lab_pin.sym} 1360 -20 0 1 {name=l17 sig_type=std_logic lab=ENS0}
N 1200 -60 1200 -100 {lab=VDD}
C {lab_pin.sym} 1200 -100 0 1 {name=l18 sig_type=std_logic lab=VDD}
N 1200 60 1200 100 {lab=VSS}
C {lab_pin.sym} 1200 100 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {picsel_icg_1.sym} 1700 0 0 0 {name=xicg0}
N 1580 -20 1540 -20 {lab=SWCLK0}
C {lab_pin.sym} 1540 -20 0 0 {name=l20 sig_type=std_logic lab=SWCLK0}
N 1580 0 1540 0 {lab=ENS0}
C {lab_pin.sym} 1540 0 0 0 {name=l21 sig_type=std_logic lab=ENS0}
N 1820 -20 1860 -20 {lab=GCLK[0]}
C {lab_pin.sym} 1860 -20 0 1 {name=l22 sig_type=std_logic lab=GCLK[0]}
N 1700 -60 1700 -100 {lab=VDD}
C {lab_pin.sym} 1700 -100 0 1 {name=l23 sig_type=std_logic lab=VDD}
N 1700 60 1700 100 {lab=VSS}
C {lab_pin.sym} 1700 100 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {picsel_decap_4.sym} 2100 0 0 0 {name=xdc0_[0..1]}
N 2100 -60 2100 -100 {lab=VDD}
C {lab_pin.sym} 2100 -100 0 1 {name=l25 sig_type=std_logic lab=VDD}
N 2100 60 2100 100 {lab=VSS}
C {lab_pin.sym} 2100 100 0 1 {name=l26 sig_type=std_logic lab=VSS}
T {CHANNEL 1} 0 250 0 0 0.4 0.4 {}
C {picsel_clksw_1.sym} 200 400 0 0 {name=xsw1}
N 80 370 40 370 {lab=CLK0}
C {lab_pin.sym} 40 370 0 0 {name=l27 sig_type=std_logic lab=CLK0}
N 80 390 40 390 {lab=CLK1}
C {lab_pin.sym} 40 390 0 0 {name=l28 sig_type=std_logic lab=CLK1}
N 80 410 40 410 {lab=S[1]}
C {lab_pin.sym} 40 410 0 0 {name=l29 sig_type=std_logic lab=S[1]}
N 80 430 40 430 {lab=RESET_B[1]}
C {lab_pin.sym} 40 430 0 0 {name=l30 sig_type=std_logic lab=RESET_B[1]}
N 320 400 360 400 {lab=SWCLK1}
C {lab_pin.sym} 360 400 0 1 {name=l31 sig_type=std_logic lab=SWCLK1}
N 200 330 200 290 {lab=VDD}
C {lab_pin.sym} 200 290 0 1 {name=l32 sig_type=std_logic lab=VDD}
N 200 470 200 510 {lab=VSS}
C {lab_pin.sym} 200 510 0 1 {name=l33 sig_type=std_logic lab=VSS}
C {picsel_latn_1.sym} 700 400 0 0 {name=xenm1}
N 580 380 540 380 {lab=EN[1]}
C {lab_pin.sym} 540 380 0 0 {name=l34 sig_type=std_logic lab=EN[1]}
N 580 400 540 400 {lab=SWCLK1}
C {lab_pin.sym} 540 400 0 0 {name=l35 sig_type=std_logic lab=SWCLK1}
N 580 420 540 420 {lab=RESET_B[1]}
C {lab_pin.sym} 540 420 0 0 {name=l36 sig_type=std_logic lab=RESET_B[1]}
N 820 380 860 380 {lab=ENM1}
C {lab_pin.sym} 860 380 0 1 {name=l37 sig_type=std_logic lab=ENM1}
N 700 340 700 300 {lab=VDD}
C {lab_pin.sym} 700 300 0 1 {name=l38 sig_type=std_logic lab=VDD}
N 700 460 700 500 {lab=VSS}
C {lab_pin.sym} 700 500 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {picsel_latp_1.sym} 1200 400 0 0 {name=xens1}
N 1080 380 1040 380 {lab=ENM1}
C {lab_pin.sym} 1040 380 0 0 {name=l40 sig_type=std_logic lab=ENM1}
N 1080 400 1040 400 {lab=SWCLK1}
C {lab_pin.sym} 1040 400 0 0 {name=l41 sig_type=std_logic lab=SWCLK1}
N 1080 420 1040 420 {lab=RESET_B[1]}
C {lab_pin.sym} 1040 420 0 0 {name=l42 sig_type=std_logic lab=RESET_B[1]}
N 1320 380 1360 380 {lab=ENS1}
C {lab_pin.sym} 1360 380 0 1 {name=l43 sig_type=std_logic lab=ENS1}
N 1200 340 1200 300 {lab=VDD}
C {lab_pin.sym} 1200 300 0 1 {name=l44 sig_type=std_logic lab=VDD}
N 1200 460 1200 500 {lab=VSS}
C {lab_pin.sym} 1200 500 0 1 {name=l45 sig_type=std_logic lab=VSS}
C {picsel_icg_1.sym} 1700 400 0 0 {name=xicg1}
N 1580 380 1540 380 {lab=SWCLK1}
C {lab_pin.sym} 1540 380 0 0 {name=l46 sig_type=std_logic lab=SWCLK1}
N 1580 400 1540 400 {lab=ENS1}
C {lab_pin.sym} 1540 400 0 0 {name=l47 sig_type=std_logic lab=ENS1}
N 1820 380 1860 380 {lab=GCLK[1]}
C {lab_pin.sym} 1860 380 0 1 {name=l48 sig_type=std_logic lab=GCLK[1]}
N 1700 340 1700 300 {lab=VDD}
C {lab_pin.sym} 1700 300 0 1 {name=l49 sig_type=std_logic lab=VDD}
N 1700 460 1700 500 {lab=VSS}
C {lab_pin.sym} 1700 500 0 1 {name=l50 sig_type=std_logic lab=VSS}
C {picsel_decap_4.sym} 2100 400 0 0 {name=xdc1_[0..1]}
N 2100 340 2100 300 {lab=VDD}
C {lab_pin.sym} 2100 300 0 1 {name=l51 sig_type=std_logic lab=VDD}
N 2100 460 2100 500 {lab=VSS}
C {lab_pin.sym} 2100 500 0 1 {name=l52 sig_type=std_logic lab=VSS}
T {CHANNEL 2} 0 650 0 0 0.4 0.4 {}
C {picsel_clksw_1.sym} 200 800 0 0 {name=xsw2}
N 80 770 40 770 {lab=CLK0}
C {lab_pin.sym} 40 770 0 0 {name=l53 sig_type=std_logic lab=CLK0}
N 80 790 40 790 {lab=CLK1}
C {lab_pin.sym} 40 790 0 0 {name=l54 sig_type=std_logic lab=CLK1}
N 80 810 40 810 {lab=S[2]}
C {lab_pin.sym} 40 810 0 0 {name=l55 sig_type=std_logic lab=S[2]}
N 80 830 40 830 {lab=RESET_B[2]}
C {lab_pin.sym} 40 830 0 0 {name=l56 sig_type=std_logic lab=RESET_B[2]}
N 320 800 360 800 {lab=SWCLK2}
C {lab_pin.sym} 360 800 0 1 {name=l57 sig_type=std_logic lab=SWCLK2}
N 200 730 200 690 {lab=VDD}
C {lab_pin.sym} 200 690 0 1 {name=l58 sig_type=std_logic lab=VDD}
N 200 870 200 910 {lab=VSS}
C {lab_pin.sym} 200 910 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {picsel_latn_1.sym} 700 800 0 0 {name=xenm2}
N 580 780 540 780 {lab=EN[2]}
C {lab_pin.sym} 540 780 0 0 {name=l60 sig_type=std_logic lab=EN[2]}
N 580 800 540 800 {lab=SWCLK2}
C {lab_pin.sym} 540 800 0 0 {name=l61 sig_type=std_logic lab=SWCLK2}
N 580 820 540 820 {lab=RESET_B[2]}
C {lab_pin.sym} 540 820 0 0 {name=l62 sig_type=std_logic lab=RESET_B[2]}
N 820 780 860 780 {lab=ENM2}
C {lab_pin.sym} 860 780 0 1 {name=l63 sig_type=std_logic lab=ENM2}
N 700 740 700 700 {lab=VDD}
C {lab_pin.sym} 700 700 0 1 {name=l64 sig_type=std_logic lab=VDD}
N 700 860 700 900 {lab=VSS}
C {lab_pin.sym} 700 900 0 1 {name=l65 sig_type=std_logic lab=VSS}
C {picsel_latp_1.sym} 1200 800 0 0 {name=xens2}
N 1080 780 1040 780 {lab=ENM2}
C {lab_pin.sym} 1040 780 0 0 {name=l66 sig_type=std_logic lab=ENM2}
N 1080 800 1040 800 {lab=SWCLK2}
C {lab_pin.sym} 1040 800 0 0 {name=l67 sig_type=std_logic lab=SWCLK2}
N 1080 820 1040 820 {lab=RESET_B[2]}
C {lab_pin.sym} 1040 820 0 0 {name=l68 sig_type=std_logic lab=RESET_B[2]}
N 1320 780 1360 780 {lab=ENS2}
C {lab_pin.sym} 1360 780 0 1 {name=l69 sig_type=std_logic lab=ENS2}
N 1200 740 1200 700 {lab=VDD}
C {lab_pin.sym} 1200 700 0 1 {name=l70 sig_type=std_logic lab=VDD}
N 1200 860 1200 900 {lab=VSS}
C {lab_pin.sym} 1200 900 0 1 {name=l71 sig_type=std_logic lab=VSS}
C {picsel_icg_1.sym} 1700 800 0 0 {name=xicg2}
N 1580 780 1540 780 {lab=SWCLK2}
C {lab_pin.sym} 1540 780 0 0 {name=l72 sig_type=std_logic lab=SWCLK2}
N 1580 800 1540 800 {lab=ENS2}
C {lab_pin.sym} 1540 800 0 0 {name=l73 sig_type=std_logic lab=ENS2}
N 1820 780 1860 780 {lab=GCLK[2]}
C {lab_pin.sym} 1860 780 0 1 {name=l74 sig_type=std_logic lab=GCLK[2]}
N 1700 740 1700 700 {lab=VDD}
C {lab_pin.sym} 1700 700 0 1 {name=l75 sig_type=std_logic lab=VDD}
N 1700 860 1700 900 {lab=VSS}
C {lab_pin.sym} 1700 900 0 1 {name=l76 sig_type=std_logic lab=VSS}
C {picsel_decap_4.sym} 2100 800 0 0 {name=xdc2_[0..1]}
N 2100 740 2100 700 {lab=VDD}
C {lab_pin.sym} 2100 700 0 1 {name=l77 sig_type=std_logic lab=VDD}
N 2100 860 2100 900 {lab=VSS}
C {lab_pin.sym} 2100 900 0 1 {name=l78 sig_type=std_logic lab=VSS}
T {CHANNEL 3} 0 1050 0 0 0.4 0.4 {}
C {picsel_clksw_1.sym} 200 1200 0 0 {name=xsw3}
N 80 1170 40 1170 {lab=CLK0}
C {lab_pin.sym} 40 1170 0 0 {name=l79 sig_type=std_logic lab=CLK0}
N 80 1190 40 1190 {lab=CLK1}
C {lab_pin.sym} 40 1190 0 0 {name=l80 sig_type=std_logic lab=CLK1}
N 80 1210 40 1210 {lab=S[3]}
C {lab_pin.sym} 40 1210 0 0 {name=l81 sig_type=std_logic lab=S[3]}
N 80 1230 40 1230 {lab=RESET_B[3]}
C {lab_pin.sym} 40 1230 0 0 {name=l82 sig_type=std_logic lab=RESET_B[3]}
N 320 1200 360 1200 {lab=SWCLK3}
C {lab_pin.sym} 360 1200 0 1 {name=l83 sig_type=std_logic lab=SWCLK3}
N 200 1130 200 1090 {lab=VDD}
C {lab_pin.sym} 200 1090 0 1 {name=l84 sig_type=std_logic lab=VDD}
N 200 1270 200 1310 {lab=VSS}
C {lab_pin.sym} 200 1310 0 1 {name=l85 sig_type=std_logic lab=VSS}
C {picsel_latn_1.sym} 700 1200 0 0 {name=xenm3}
N 580 1180 540 1180 {lab=EN[3]}
C {lab_pin.sym} 540 1180 0 0 {name=l86 sig_type=std_logic lab=EN[3]}
N 580 1200 540 1200 {lab=SWCLK3}
C {lab_pin.sym} 540 1200 0 0 {name=l87 sig_type=std_logic lab=SWCLK3}
N 580 1220 540 1220 {lab=RESET_B[3]}
C {lab_pin.sym} 540 1220 0 0 {name=l88 sig_type=std_logic lab=RESET_B[3]}
N 820 1180 860 1180 {lab=ENM3}
C {lab_pin.sym} 860 1180 0 1 {name=l89 sig_type=std_logic lab=ENM3}
N 700 1140 700 1100 {lab=VDD}
C {lab_pin.sym} 700 1100 0 1 {name=l90 sig_type=std_logic lab=VDD}
N 700 1260 700 1300 {lab=VSS}
C {lab_pin.sym} 700 1300 0 1 {name=l91 sig_type=std_logic lab=VSS}
C {picsel_latp_1.sym} 1200 1200 0 0 {name=xens3}
N 1080 1180 1040 1180 {lab=ENM3}
C {lab_pin.sym} 1040 1180 0 0 {name=l92 sig_type=std_logic lab=ENM3}
N 1080 1200 1040 1200 {lab=SWCLK3}
C {lab_pin.sym} 1040 1200 0 0 {name=l93 sig_type=std_logic lab=SWCLK3}
N 1080 1220 1040 1220 {lab=RESET_B[3]}
C {lab_pin.sym} 1040 1220 0 0 {name=l94 sig_type=std_logic lab=RESET_B[3]}
N 1320 1180 1360 1180 {lab=ENS3}
C {lab_pin.sym} 1360 1180 0 1 {name=l95 sig_type=std_logic lab=ENS3}
N 1200 1140 1200 1100 {lab=VDD}
C {lab_pin.sym} 1200 1100 0 1 {name=l96 sig_type=std_logic lab=VDD}
N 1200 1260 1200 1300 {lab=VSS}
C {lab_pin.sym} 1200 1300 0 1 {name=l97 sig_type=std_logic lab=VSS}
C {picsel_icg_1.sym} 1700 1200 0 0 {name=xicg3}
N 1580 1180 1540 1180 {lab=SWCLK3}
C {lab_pin.sym} 1540 1180 0 0 {name=l98 sig_type=std_logic lab=SWCLK3}
N 1580 1200 1540 1200 {lab=ENS3}
C {lab_pin.sym} 1540 1200 0 0 {name=l99 sig_type=std_logic lab=ENS3}
N 1820 1180 1860 1180 {lab=GCLK[3]}
C {lab_pin.sym} 1860 1180 0 1 {name=l100 sig_type=std_logic lab=GCLK[3]}
N 1700 1140 1700 1100 {lab=VDD}
C {lab_pin.sym} 1700 1100 0 1 {name=l101 sig_type=std_logic lab=VDD}
N 1700 1260 1700 1300 {lab=VSS}
C {lab_pin.sym} 1700 1300 0 1 {name=l102 sig_type=std_logic lab=VSS}
C {picsel_decap_4.sym} 2100 1200 0 0 {name=xdc3_[0..1]}
N 2100 1140 2100 1100 {lab=VDD}
C {lab_pin.sym} 2100 1100 0 1 {name=l103 sig_type=std_logic lab=VDD}
N 2100 1260 2100 1300 {lab=VSS}
C {lab_pin.sym} 2100 1300 0 1 {name=l104 sig_type=std_logic lab=VSS}
