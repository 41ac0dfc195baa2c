v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=VCC}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -320 0 0 {name=p3 lab=VB}
C {ipin.sym} -400 -280 0 0 {name=p4 lab=VTAIL}
C {iopin.sym} -400 -240 0 0 {name=p5 lab=E1}
C {iopin.sym} -400 -200 0 0 {name=p6 lab=E2}
C {iopin.sym} -400 -160 0 0 {name=p7 lab=D1}
C {iopin.sym} -400 -120 0 0 {name=p8 lab=D2}
T {side 1} 0 -700 0 0 0.5 0.5 {}
T {followers: 13 x Nx=10 repeated, 3.4 mA each; fewer devices, less collector C, for Re Z with the tail filter} 0 -650 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 0 -500 0 0 {name=Q1_1 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 20 -530 0 1 {name=l1 sig_type=std_logic lab=C1}
C {lab_pin.sym} -20 -500 0 0 {name=l2 sig_type=std_logic lab=B1}
C {lab_pin.sym} 20 -470 0 1 {name=l3 sig_type=std_logic lab=E1}
C {lab_pin.sym} 20 -500 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 100 -500 0 0 {name=Q1_2 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 120 -530 0 1 {name=l5 sig_type=std_logic lab=C1}
C {lab_pin.sym} 80 -500 0 0 {name=l6 sig_type=std_logic lab=B1}
C {lab_pin.sym} 120 -470 0 1 {name=l7 sig_type=std_logic lab=E1}
C {lab_pin.sym} 120 -500 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 200 -500 0 0 {name=Q1_3 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 220 -530 0 1 {name=l9 sig_type=std_logic lab=C1}
C {lab_pin.sym} 180 -500 0 0 {name=l10 sig_type=std_logic lab=B1}
C {lab_pin.sym} 220 -470 0 1 {name=l11 sig_type=std_logic lab=E1}
C {lab_pin.sym} 220 -500 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 300 -500 0 0 {name=Q1_4 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 320 -530 0 1 {name=l13 sig_type=std_logic lab=C1}
C {lab_pin.sym} 280 -500 0 0 {name=l14 sig_type=std_logic lab=B1}
C {lab_pin.sym} 320 -470 0 1 {name=l15 sig_type=std_logic lab=E1}
C {lab_pin.sym} 320 -500 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 400 -500 0 0 {name=Q1_5 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 420 -530 0 1 {name=l17 sig_type=std_logic lab=C1}
C {lab_pin.sym} 380 -500 0 0 {name=l18 sig_type=std_logic lab=B1}
C {lab_pin.sym} 420 -470 0 1 {name=l19 sig_type=std_logic lab=E1}
C {lab_pin.sym} 420 -500 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 500 -500 0 0 {name=Q1_6 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 520 -530 0 1 {name=l21 sig_type=std_logic lab=C1}
C {lab_pin.sym} 480 -500 0 0 {name=l22 sig_type=std_logic lab=B1}
C {lab_pin.sym} 520 -470 0 1 {name=l23 sig_type=std_logic lab=E1}
C {lab_pin.sym} 520 -500 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 600 -500 0 0 {name=Q1_7 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 620 -530 0 1 {name=l25 sig_type=std_logic lab=C1}
C {lab_pin.sym} 580 -500 0 0 {name=l26 sig_type=std_logic lab=B1}
C {lab_pin.sym} 620 -470 0 1 {name=l27 sig_type=std_logic lab=E1}
C {lab_pin.sym} 620 -500 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 700 -500 0 0 {name=Q1_8 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 720 -530 0 1 {name=l29 sig_type=std_logic lab=C1}
C {lab_pin.sym} 680 -500 0 0 {name=l30 sig_type=std_logic lab=B1}
C {lab_pin.sym} 720 -470 0 1 {name=l31 sig_type=std_logic lab=E1}
C {lab_pin.sym} 720 -500 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 0 -350 0 0 {name=Q1_9 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 20 -380 0 1 {name=l33 sig_type=std_logic lab=C1}
C {lab_pin.sym} -20 -350 0 0 {name=l34 sig_type=std_logic lab=B1}
C {lab_pin.sym} 20 -320 0 1 {name=l35 sig_type=std_logic lab=E1}
C {lab_pin.sym} 20 -350 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 100 -350 0 0 {name=Q1_10 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 120 -380 0 1 {name=l37 sig_type=std_logic lab=C1}
C {lab_pin.sym} 80 -350 0 0 {name=l38 sig_type=std_logic lab=B1}
C {lab_pin.sym} 120 -320 0 1 {name=l39 sig_type=std_logic lab=E1}
C {lab_pin.sym} 120 -350 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 200 -350 0 0 {name=Q1_11 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 220 -380 0 1 {name=l41 sig_type=std_logic lab=C1}
C {lab_pin.sym} 180 -350 0 0 {name=l42 sig_type=std_logic lab=B1}
C {lab_pin.sym} 220 -320 0 1 {name=l43 sig_type=std_logic lab=E1}
C {lab_pin.sym} 220 -350 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 300 -350 0 0 {name=Q1_12 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 320 -380 0 1 {name=l45 sig_type=std_logic lab=C1}
C {lab_pin.sym} 280 -350 0 0 {name=l46 sig_type=std_logic lab=B1}
C {lab_pin.sym} 320 -320 0 1 {name=l47 sig_type=std_logic lab=E1}
C {lab_pin.sym} 320 -350 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 400 -350 0 0 {name=Q1_13 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 420 -380 0 1 {name=l2001 sig_type=std_logic lab=C1}
C {lab_pin.sym} 380 -350 0 0 {name=l2002 sig_type=std_logic lab=B1}
C {lab_pin.sym} 420 -320 0 1 {name=l2003 sig_type=std_logic lab=E1}
C {lab_pin.sym} 420 -350 0 1 {name=l2004 sig_type=std_logic lab=VSS}
T {limiter: 3 x Nx=10, a quarter of the follower area, anode at the load tap} 0 -180 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 0 -50 0 0 {name=D1_1 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 20 -80 0 1 {name=l65 sig_type=std_logic lab=T1}
C {lab_pin.sym} -20 -50 0 0 {name=l66 sig_type=std_logic lab=T1}
C {lab_pin.sym} 20 -20 0 1 {name=l67 sig_type=std_logic lab=E1}
C {lab_pin.sym} 20 -50 0 1 {name=l68 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 100 -50 0 0 {name=D1_2 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 120 -80 0 1 {name=l69 sig_type=std_logic lab=T1}
C {lab_pin.sym} 80 -50 0 0 {name=l70 sig_type=std_logic lab=T1}
C {lab_pin.sym} 120 -20 0 1 {name=l71 sig_type=std_logic lab=E1}
C {lab_pin.sym} 120 -50 0 1 {name=l72 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 200 -50 0 0 {name=D1_3 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 220 -80 0 1 {name=l73 sig_type=std_logic lab=T1}
C {lab_pin.sym} 180 -50 0 0 {name=l74 sig_type=std_logic lab=T1}
C {lab_pin.sym} 220 -20 0 1 {name=l75 sig_type=std_logic lab=E1}
C {lab_pin.sym} 220 -50 0 1 {name=l76 sig_type=std_logic lab=VSS}
T {load R_L/2 = 5.3 ohm; limiter tap 2.9 ohm below VCC puts I0 near 37.5 mA} 900 -700 0 0 0.3 0.3 {}
C {sg13g2_pr/rsil.sym} 950 -550 0 0 {name=RT1 w=50e-6 l=19.43e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 950 -580 0 0 {name=l77 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 950 -520 0 0 {name=l78 sig_type=std_logic lab=T1}
C {sg13g2_pr/rsil.sym} 950 -400 0 0 {name=RC1 w=50e-6 l=15.86e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 950 -430 0 0 {name=l79 sig_type=std_logic lab=T1}
C {lab_pin.sym} 950 -370 0 0 {name=l80 sig_type=std_logic lab=C1}
T {base feed 50 ohm from VB} 900 -330 0 0 0.3 0.3 {}
C {sg13g2_pr/rsil.sym} 950 -250 0 0 {name=RB1 w=2e-6 l=13e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 950 -280 0 0 {name=l81 sig_type=std_logic lab=VB}
C {lab_pin.sym} 950 -220 0 0 {name=l82 sig_type=std_logic lab=B1}
T {C_C 8.4 pF for Re Z at slow_cold, bottom plate on the base} 1100 -700 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 1150 -550 0 0 {name=CC1 model=cap_cmim w=75e-6 l=75e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1150 -580 0 0 {name=l83 sig_type=std_logic lab=C2}
C {lab_pin.sym} 1150 -520 0 0 {name=l84 sig_type=std_logic lab=B1}
T {tail 45 mA, 10 um fingers, 22.5 uA/um like the bias master} 1100 -330 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1150 -250 0 0 {name=MT1 l=0.13u w=2000u ng=200 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1170 -280 0 1 {name=l85 sig_type=std_logic lab=D1}
C {lab_pin.sym} 1130 -250 0 0 {name=l86 sig_type=std_logic lab=VTAIL}
C {lab_pin.sym} 1170 -220 0 1 {name=l87 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1170 -250 0 1 {name=l88 sig_type=std_logic lab=VSS}
T {estimated wire and bottom-plate loads} 1300 -700 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 1350 -550 0 0 {name=CPB1 model=cparasitic C=160f spiceprefix=X}
C {lab_pin.sym} 1350 -580 0 0 {name=l89 sig_type=std_logic lab=B1}
C {lab_pin.sym} 1350 -520 0 0 {name=l90 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1450 -550 0 0 {name=CPC1 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 1450 -580 0 0 {name=l91 sig_type=std_logic lab=C1}
C {lab_pin.sym} 1450 -520 0 0 {name=l92 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1550 -550 0 0 {name=CPE1 model=cparasitic C=40f spiceprefix=X}
C {lab_pin.sym} 1550 -580 0 0 {name=l93 sig_type=std_logic lab=E1}
C {lab_pin.sym} 1550 -520 0 0 {name=l94 sig_type=std_logic lab=VSS}
T {side 2} 2400 -700 0 0 0.5 0.5 {}
T {followers: 13 x Nx=10 repeated, 3.4 mA each; fewer devices, less collector C, for Re Z with the tail filter} 2400 -650 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 2400 -500 0 0 {name=Q2_1 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 2420 -530 0 1 {name=l95 sig_type=std_logic lab=C2}
C {lab_pin.sym} 2380 -500 0 0 {name=l96 sig_type=std_logic lab=B2}
C {lab_pin.sym} 2420 -470 0 1 {name=l97 sig_type=std_logic lab=E2}
C {lab_pin.sym} 2420 -500 0 1 {name=l98 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2500 -500 0 0 {name=Q2_2 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 2520 -530 0 1 {name=l99 sig_type=std_logic lab=C2}
C {lab_pin.sym} 2480 -500 0 0 {name=l100 sig_type=std_logic lab=B2}
C {lab_pin.sym} 2520 -470 0 1 {name=l101 sig_type=std_logic lab=E2}
C {lab_pin.sym} 2520 -500 0 1 {name=l102 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2600 -500 0 0 {name=Q2_3 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 2620 -530 0 1 {name=l103 sig_type=std_logic lab=C2}
C {lab_pin.sym} 2580 -500 0 0 {name=l104 sig_type=std_logic lab=B2}
C {lab_pin.sym} 2620 -470 0 1 {name=l105 sig_type=std_logic lab=E2}
C {lab_pin.sym} 2620 -500 0 1 {name=l106 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2700 -500 0 0 {name=Q2_4 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 2720 -530 0 1 {name=l107 sig_type=std_logic lab=C2}
C {lab_pin.sym} 2680 -500 0 0 {name=l108 sig_type=std_logic lab=B2}
C {lab_pin.sym} 2720 -470 0 1 {name=l109 sig_type=std_logic lab=E2}
C {lab_pin.sym} 2720 -500 0 1 {name=l110 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2800 -500 0 0 {name=Q2_5 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 2820 -530 0 1 {name=l111 sig_type=std_logic lab=C2}
C {lab_pin.sym} 2780 -500 0 0 {name=l112 sig_type=std_logic lab=B2}
C {lab_pin.sym} 2820 -470 0 1 {name=l113 sig_type=std_logic lab=E2}
C {lab_pin.sym} 2820 -500 0 1 {name=l114 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2900 -500 0 0 {name=Q2_6 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 2920 -530 0 1 {name=l115 sig_type=std_logic lab=C2}
C {lab_pin.sym} 2880 -500 0 0 {name=l116 sig_type=std_logic lab=B2}
C {lab_pin.sym} 2920 -470 0 1 {name=l117 sig_type=std_logic lab=E2}
C {lab_pin.sym} 2920 -500 0 1 {name=l118 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 3000 -500 0 0 {name=Q2_7 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 3020 -530 0 1 {name=l119 sig_type=std_logic lab=C2}
C {lab_pin.sym} 2980 -500 0 0 {name=l120 sig_type=std_logic lab=B2}
C {lab_pin.sym} 3020 -470 0 1 {name=l121 sig_type=std_logic lab=E2}
C {lab_pin.sym} 3020 -500 0 1 {name=l122 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 3100 -500 0 0 {name=Q2_8 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 3120 -530 0 1 {name=l123 sig_type=std_logic lab=C2}
C {lab_pin.sym} 3080 -500 0 0 {name=l124 sig_type=std_logic lab=B2}
C {lab_pin.sym} 3120 -470 0 1 {name=l125 sig_type=std_logic lab=E2}
C {lab_pin.sym} 3120 -500 0 1 {name=l126 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2400 -350 0 0 {name=Q2_9 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 2420 -380 0 1 {name=l127 sig_type=std_logic lab=C2}
C {lab_pin.sym} 2380 -350 0 0 {name=l128 sig_type=std_logic lab=B2}
C {lab_pin.sym} 2420 -320 0 1 {name=l129 sig_type=std_logic lab=E2}
C {lab_pin.sym} 2420 -350 0 1 {name=l130 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2500 -350 0 0 {name=Q2_10 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 2520 -380 0 1 {name=l131 sig_type=std_logic lab=C2}
C {lab_pin.sym} 2480 -350 0 0 {name=l132 sig_type=std_logic lab=B2}
C {lab_pin.sym} 2520 -320 0 1 {name=l133 sig_type=std_logic lab=E2}
C {lab_pin.sym} 2520 -350 0 1 {name=l134 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2600 -350 0 0 {name=Q2_11 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 2620 -380 0 1 {name=l135 sig_type=std_logic lab=C2}
C {lab_pin.sym} 2580 -350 0 0 {name=l136 sig_type=std_logic lab=B2}
C {lab_pin.sym} 2620 -320 0 1 {name=l137 sig_type=std_logic lab=E2}
C {lab_pin.sym} 2620 -350 0 1 {name=l138 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2700 -350 0 0 {name=Q2_12 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 2720 -380 0 1 {name=l139 sig_type=std_logic lab=C2}
C {lab_pin.sym} 2680 -350 0 0 {name=l140 sig_type=std_logic lab=B2}
C {lab_pin.sym} 2720 -320 0 1 {name=l141 sig_type=std_logic lab=E2}
C {lab_pin.sym} 2720 -350 0 1 {name=l142 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2800 -350 0 0 {name=Q2_13 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 2820 -380 0 1 {name=l2011 sig_type=std_logic lab=C2}
C {lab_pin.sym} 2780 -350 0 0 {name=l2012 sig_type=std_logic lab=B2}
C {lab_pin.sym} 2820 -320 0 1 {name=l2013 sig_type=std_logic lab=E2}
C {lab_pin.sym} 2820 -350 0 1 {name=l2014 sig_type=std_logic lab=VSS}
T {limiter: 3 x Nx=10, a quarter of the follower area, anode at the load tap} 2400 -180 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 2400 -50 0 0 {name=D2_1 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 2420 -80 0 1 {name=l159 sig_type=std_logic lab=T2}
C {lab_pin.sym} 2380 -50 0 0 {name=l160 sig_type=std_logic lab=T2}
C {lab_pin.sym} 2420 -20 0 1 {name=l161 sig_type=std_logic lab=E2}
C {lab_pin.sym} 2420 -50 0 1 {name=l162 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2500 -50 0 0 {name=D2_2 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 2520 -80 0 1 {name=l163 sig_type=std_logic lab=T2}
C {lab_pin.sym} 2480 -50 0 0 {name=l164 sig_type=std_logic lab=T2}
C {lab_pin.sym} 2520 -20 0 1 {name=l165 sig_type=std_logic lab=E2}
C {lab_pin.sym} 2520 -50 0 1 {name=l166 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2600 -50 0 0 {name=D2_3 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 2620 -80 0 1 {name=l167 sig_type=std_logic lab=T2}
C {lab_pin.sym} 2580 -50 0 0 {name=l168 sig_type=std_logic lab=T2}
C {lab_pin.sym} 2620 -20 0 1 {name=l169 sig_type=std_logic lab=E2}
C {lab_pin.sym} 2620 -50 0 1 {name=l170 sig_type=std_logic lab=VSS}
T {load R_L/2 = 5.3 ohm; limiter tap 2.9 ohm below VCC puts I0 near 37.5 mA} 3300 -700 0 0 0.3 0.3 {}
C {sg13g2_pr/rsil.sym} 3350 -550 0 0 {name=RT2 w=50e-6 l=19.43e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3350 -580 0 0 {name=l171 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 3350 -520 0 0 {name=l172 sig_type=std_logic lab=T2}
C {sg13g2_pr/rsil.sym} 3350 -400 0 0 {name=RC2 w=50e-6 l=15.86e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3350 -430 0 0 {name=l173 sig_type=std_logic lab=T2}
C {lab_pin.sym} 3350 -370 0 0 {name=l174 sig_type=std_logic lab=C2}
T {base feed 50 ohm from VB} 3300 -330 0 0 0.3 0.3 {}
C {sg13g2_pr/rsil.sym} 3350 -250 0 0 {name=RB2 w=2e-6 l=13e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3350 -280 0 0 {name=l175 sig_type=std_logic lab=VB}
C {lab_pin.sym} 3350 -220 0 0 {name=l176 sig_type=std_logic lab=B2}
T {C_C 8.4 pF for Re Z at slow_cold, bottom plate on the base} 3500 -700 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 3550 -550 0 0 {name=CC2 model=cap_cmim w=75e-6 l=75e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3550 -580 0 0 {name=l177 sig_type=std_logic lab=C1}
C {lab_pin.sym} 3550 -520 0 0 {name=l178 sig_type=std_logic lab=B2}
T {tail 45 mA, 10 um fingers, 22.5 uA/um like the bias master} 3500 -330 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3550 -250 0 0 {name=MT2 l=0.13u w=2000u ng=200 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3570 -280 0 1 {name=l179 sig_type=std_logic lab=D2}
C {lab_pin.sym} 3530 -250 0 0 {name=l180 sig_type=std_logic lab=VTAIL}
C {lab_pin.sym} 3570 -220 0 1 {name=l181 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3570 -250 0 1 {name=l182 sig_type=std_logic lab=VSS}
T {estimated wire and bottom-plate loads} 3700 -700 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 3750 -550 0 0 {name=CPB2 model=cparasitic C=160f spiceprefix=X}
C {lab_pin.sym} 3750 -580 0 0 {name=l183 sig_type=std_logic lab=B2}
C {lab_pin.sym} 3750 -520 0 0 {name=l184 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 3850 -550 0 0 {name=CPC2 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 3850 -580 0 0 {name=l185 sig_type=std_logic lab=C2}
C {lab_pin.sym} 3850 -520 0 0 {name=l186 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 3950 -550 0 0 {name=CPE2 model=cparasitic C=40f spiceprefix=X}
C {lab_pin.sym} 3950 -580 0 0 {name=l187 sig_type=std_logic lab=E2}
C {lab_pin.sym} 3950 -520 0 0 {name=l188 sig_type=std_logic lab=VSS}
T {tail filter: 10 pF at the drain, damped by 4.7 ohm against the choke loop (3.2 to 6.5 ohm over the corners)} 1100 -150 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 1150 -50 0 0 {name=CT1 model=cap_cmim w=81.6e-6 l=81.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1150 -80 0 0 {name=lf1a sig_type=std_logic lab=D1}
C {lab_pin.sym} 1150 -20 0 0 {name=lf1b sig_type=std_logic lab=F1}
C {sg13g2_pr/rsil.sym} 1250 -50 0 0 {name=RD1 w=20e-6 l=12.09e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1250 -80 0 0 {name=lf1c sig_type=std_logic lab=F1}
C {lab_pin.sym} 1250 -20 0 0 {name=lf1d sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1350 -50 0 0 {name=CPD1 model=cparasitic C=60f spiceprefix=X}
C {lab_pin.sym} 1350 -80 0 0 {name=lf1e sig_type=std_logic lab=D1}
C {lab_pin.sym} 1350 -20 0 0 {name=lf1f sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1450 -50 0 0 {name=CPF1 model=cparasitic C=160f spiceprefix=X}
C {lab_pin.sym} 1450 -80 0 0 {name=lf1g sig_type=std_logic lab=F1}
C {lab_pin.sym} 1450 -20 0 0 {name=lf1h sig_type=std_logic lab=VSS}
T {tail filter: 10 pF at the drain, damped by 4.7 ohm against the choke loop (3.2 to 6.5 ohm over the corners)} 3500 -150 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 3550 -50 0 0 {name=CT2 model=cap_cmim w=81.6e-6 l=81.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3550 -80 0 0 {name=lf2a sig_type=std_logic lab=D2}
C {lab_pin.sym} 3550 -20 0 0 {name=lf2b sig_type=std_logic lab=F2}
C {sg13g2_pr/rsil.sym} 3650 -50 0 0 {name=RD2 w=20e-6 l=12.09e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3650 -80 0 0 {name=lf2c sig_type=std_logic lab=F2}
C {lab_pin.sym} 3650 -20 0 0 {name=lf2d sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 3750 -50 0 0 {name=CPD2 model=cparasitic C=60f spiceprefix=X}
C {lab_pin.sym} 3750 -80 0 0 {name=lf2e sig_type=std_logic lab=D2}
C {lab_pin.sym} 3750 -20 0 0 {name=lf2f sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 3850 -50 0 0 {name=CPF2 model=cparasitic C=160f spiceprefix=X}
C {lab_pin.sym} 3850 -80 0 0 {name=lf2g sig_type=std_logic lab=F2}
C {lab_pin.sym} 3850 -20 0 0 {name=lf2h sig_type=std_logic lab=VSS}
