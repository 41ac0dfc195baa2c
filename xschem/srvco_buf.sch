v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=VCC}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -320 0 0 {name=p3 lab=X}
C {ipin.sym} -400 -280 0 0 {name=p4 lab=Y}
C {ipin.sym} -400 -240 0 0 {name=p5 lab=VTAIL}
C {opin.sym} -400 -200 0 0 {name=p6 lab=OUTP}
C {opin.sym} -400 -160 0 0 {name=p7 lab=OUTN}
T {side 1: X to OUTP} 0 -700 0 0 0.5 0.5 {}
T {tap: series cap from the tank, shunt cap to VSS, about a quarter of the swing; kept small, since its load moves every band down} 0 -650 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 50 -550 0 0 {name=CT1 model=cap_cmim w=5.2e-6 l=5.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 50 -580 0 0 {name=l1 sig_type=std_logic lab=X}
C {lab_pin.sym} 50 -520 0 0 {name=l2 sig_type=std_logic lab=BB1}
C {sg13g2_pr/cap_cmim.sym} 200 -550 0 0 {name=CS1 model=cap_cmim w=6.4e-6 l=6.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 -580 0 0 {name=l3 sig_type=std_logic lab=BB1}
C {lab_pin.sym} 200 -520 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {base bias from VCC, 10 uA of base current} 0 -450 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 50 -350 0 0 {name=RB1 w=1e-6 l=19e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 50 -380 0 0 {name=l5 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 50 -320 0 0 {name=l6 sig_type=std_logic lab=BB1}
T {follower: 2 x Nx=10, 3.5 mA each} 350 -700 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 400 -550 0 0 {name=Q1_1 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 420 -580 0 1 {name=l7 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 380 -550 0 0 {name=l8 sig_type=std_logic lab=BB1}
C {lab_pin.sym} 420 -520 0 1 {name=l9 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 420 -550 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 500 -550 0 0 {name=Q1_2 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 520 -580 0 1 {name=l11 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 480 -550 0 0 {name=l12 sig_type=std_logic lab=BB1}
C {lab_pin.sym} 520 -520 0 1 {name=l13 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 520 -550 0 1 {name=l14 sig_type=std_logic lab=VSS}
T {sink 7 mA on VTAIL, tail current density} 350 -450 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 -350 0 0 {name=MS1 l=0.13u w=320u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 470 -380 0 1 {name=l15 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 430 -350 0 0 {name=l16 sig_type=std_logic lab=VTAIL}
C {lab_pin.sym} 470 -320 0 1 {name=l17 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 470 -350 0 1 {name=l18 sig_type=std_logic lab=VSS}
T {estimated wire loads} 700 -700 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 750 -550 0 0 {name=CPB1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 750 -580 0 0 {name=l19 sig_type=std_logic lab=BB1}
C {lab_pin.sym} 750 -520 0 0 {name=l20 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 850 -550 0 0 {name=CPO1 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 850 -580 0 0 {name=l21 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 850 -520 0 0 {name=l22 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 950 -550 0 0 {name=CPT1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 950 -580 0 0 {name=l23 sig_type=std_logic lab=X}
C {lab_pin.sym} 950 -520 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {side 2: Y to OUTN} 1200 -700 0 0 0.5 0.5 {}
T {tap: series cap from the tank, shunt cap to VSS, about a quarter of the swing; kept small, since its load moves every band down} 1200 -650 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 1250 -550 0 0 {name=CT2 model=cap_cmim w=5.2e-6 l=5.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1250 -580 0 0 {name=l25 sig_type=std_logic lab=Y}
C {lab_pin.sym} 1250 -520 0 0 {name=l26 sig_type=std_logic lab=BB2}
C {sg13g2_pr/cap_cmim.sym} 1400 -550 0 0 {name=CS2 model=cap_cmim w=6.4e-6 l=6.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1400 -580 0 0 {name=l27 sig_type=std_logic lab=BB2}
C {lab_pin.sym} 1400 -520 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {base bias from VCC, 10 uA of base current} 1200 -450 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 1250 -350 0 0 {name=RB2 w=1e-6 l=19e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1250 -380 0 0 {name=l29 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 1250 -320 0 0 {name=l30 sig_type=std_logic lab=BB2}
T {follower: 2 x Nx=10, 3.5 mA each} 1550 -700 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 1600 -550 0 0 {name=Q2_1 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 1620 -580 0 1 {name=l31 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 1580 -550 0 0 {name=l32 sig_type=std_logic lab=BB2}
C {lab_pin.sym} 1620 -520 0 1 {name=l33 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1620 -550 0 1 {name=l34 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1700 -550 0 0 {name=Q2_2 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 1720 -580 0 1 {name=l35 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 1680 -550 0 0 {name=l36 sig_type=std_logic lab=BB2}
C {lab_pin.sym} 1720 -520 0 1 {name=l37 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1720 -550 0 1 {name=l38 sig_type=std_logic lab=VSS}
T {sink 7 mA on VTAIL, tail current density} 1550 -450 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1650 -350 0 0 {name=MS2 l=0.13u w=320u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1670 -380 0 1 {name=l39 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1630 -350 0 0 {name=l40 sig_type=std_logic lab=VTAIL}
C {lab_pin.sym} 1670 -320 0 1 {name=l41 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1670 -350 0 1 {name=l42 sig_type=std_logic lab=VSS}
T {estimated wire loads} 1900 -700 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 1950 -550 0 0 {name=CPB2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1950 -580 0 0 {name=l43 sig_type=std_logic lab=BB2}
C {lab_pin.sym} 1950 -520 0 0 {name=l44 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2050 -550 0 0 {name=CPO2 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 2050 -580 0 0 {name=l45 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 2050 -520 0 0 {name=l46 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2150 -550 0 0 {name=CPT2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2150 -580 0 0 {name=l47 sig_type=std_logic lab=Y}
C {lab_pin.sym} 2150 -520 0 0 {name=l48 sig_type=std_logic lab=VSS}
