v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------
* srvco_bank.sch  two-bit MIM band bank with switches and drivers
* ----------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=VCC}
C {iopin.sym} -400 -260 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 -220 0 0 {name=p3 lab=X}
C {iopin.sym} -400 -180 0 0 {name=p4 lab=Y}
C {ipin.sym} -400 -140 0 0 {name=p5 lab=B1}
C {ipin.sym} -400 -100 0 0 {name=p6 lab=B0}
C {ipin.sym} -400 -60 0 0 {name=p7 lab=VVAR}
T {bit 1 driver} -40 -170 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -60 0 0 {name=Minv1p
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=b1_bar}
C {lab_pin.sym} -20 -60 0 0 {name=l2 sig_type=std_logic lab=B1}
C {lab_pin.sym} 20 -90 0 1 {name=l3 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 20 -60 0 1 {name=l4 sig_type=std_logic lab=VCC}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=Minv1n
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 30 0 1 {name=l5 sig_type=std_logic lab=b1_bar}
C {lab_pin.sym} -20 60 0 0 {name=l6 sig_type=std_logic lab=B1}
C {lab_pin.sym} 20 90 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 60 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 -60 0 0 {name=Mdrive1p
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 240 -30 0 1 {name=l9 sig_type=std_logic lab=gate1}
C {lab_pin.sym} 200 -60 0 0 {name=l10 sig_type=std_logic lab=b1_bar}
C {lab_pin.sym} 240 -90 0 1 {name=l11 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 240 -60 0 1 {name=l12 sig_type=std_logic lab=VCC}
T {switch gate settles in about 10 ns} -40 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 60 0 0 {name=Mdrive1n
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 240 30 0 1 {name=l13 sig_type=std_logic lab=gate1}
C {lab_pin.sym} 200 60 0 0 {name=l14 sig_type=std_logic lab=b1_bar}
C {lab_pin.sym} 240 90 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 240 60 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 420 60 0 0 {name=Cwire_gate1
model=cparasitic
C=5f
spiceprefix=X}
C {lab_pin.sym} 420 30 0 1 {name=l17 sig_type=std_logic lab=gate1}
C {lab_pin.sym} 420 90 0 1 {name=l18 sig_type=std_logic lab=VSS}
T {bit 1 plate bias} 580 -170 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 -60 0 0 {name=Mbias_up1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 640 -90 0 1 {name=lb1a sig_type=std_logic lab=VVAR}
C {lab_pin.sym} 600 -60 0 0 {name=lb1b sig_type=std_logic lab=gate1}
C {lab_pin.sym} 640 -30 0 1 {name=lb1c sig_type=std_logic lab=bias1}
C {lab_pin.sym} 640 -60 0 1 {name=lb1d sig_type=std_logic lab=VCC}
T {off plates at VVAR, not a VCC divider: keeps the off capacitance off the supply} 660 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 60 0 0 {name=Mbias_down1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 640 30 0 1 {name=lb1e sig_type=std_logic lab=bias1}
C {lab_pin.sym} 600 60 0 0 {name=lb1f sig_type=std_logic lab=gate1}
C {lab_pin.sym} 640 90 0 1 {name=lb1g sig_type=std_logic lab=VSS}
C {lab_pin.sym} 640 60 0 1 {name=lb1h sig_type=std_logic lab=VSS}
C {sg13g2_pr/rhigh.sym} 780 -60 0 0 {name=Rfeed_x1
w=0.5e-6
l=34e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 780 -90 0 1 {name=l23 sig_type=std_logic lab=bias1}
C {lab_pin.sym} 780 -30 0 1 {name=l24 sig_type=std_logic lab=plate_x1}
T {100k} 810 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 780 60 0 0 {name=Rfeed_y1
w=0.5e-6
l=34e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 780 30 0 1 {name=l25 sig_type=std_logic lab=bias1}
C {lab_pin.sym} 780 90 0 1 {name=l26 sig_type=std_logic lab=plate_y1}
T {bit 1 branch} 960 -170 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=Mswitch1
l=0.13u
w=2000u
ng=100
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1020 -30 0 1 {name=l27 sig_type=std_logic lab=plate_x1}
C {lab_pin.sym} 980 0 0 0 {name=l28 sig_type=std_logic lab=gate1}
C {lab_pin.sym} 1020 30 0 1 {name=l29 sig_type=std_logic lab=plate_y1}
C {lab_pin.sym} 1020 0 0 1 {name=l30 sig_type=std_logic lab=VSS}
T {0.29 ohm on
wider buys little loss
for more off C} 1060 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 -70 0 0 {name=Cx1a
model=cap_cmim
w=8.9e-6
l=8.9e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 1400 -100 0 1 {name=l31 sig_type=std_logic lab=X}
C {lab_pin.sym} 1400 -40 0 1 {name=l32 sig_type=std_logic lab=plate_x1}
C {sg13g2_pr/cap_cmim.sym} 1400 90 0 0 {name=Cy1a
model=cap_cmim
w=8.9e-6
l=8.9e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 1400 60 0 1 {name=l33 sig_type=std_logic lab=Y}
C {lab_pin.sym} 1400 120 0 1 {name=l34 sig_type=std_logic lab=plate_y1}
C {sg13g2_pr/cap_cmim.sym} 1480 -70 0 0 {name=Cx1b
model=cap_cmim
w=8.9e-6
l=8.9e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 1480 -100 0 1 {name=l35 sig_type=std_logic lab=X}
C {lab_pin.sym} 1480 -40 0 1 {name=l36 sig_type=std_logic lab=plate_x1}
C {sg13g2_pr/cap_cmim.sym} 1480 90 0 0 {name=Cy1b
model=cap_cmim
w=8.9e-6
l=8.9e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 1480 60 0 1 {name=l37 sig_type=std_logic lab=Y}
C {lab_pin.sym} 1480 120 0 1 {name=l38 sig_type=std_logic lab=plate_y1}
C {sg13g2_pr/cap_cmim.sym} 1560 -70 0 0 {name=Cx1c
model=cap_cmim
w=8.9e-6
l=8.9e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 1560 -100 0 1 {name=l39 sig_type=std_logic lab=X}
C {lab_pin.sym} 1560 -40 0 1 {name=l40 sig_type=std_logic lab=plate_x1}
C {sg13g2_pr/cap_cmim.sym} 1560 90 0 0 {name=Cy1c
model=cap_cmim
w=8.9e-6
l=8.9e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 1560 60 0 1 {name=l41 sig_type=std_logic lab=Y}
C {lab_pin.sym} 1560 120 0 1 {name=l42 sig_type=std_logic lab=plate_y1}
C {sg13g2_pr/cap_cmim.sym} 1640 -70 0 0 {name=Cx1d
model=cap_cmim
w=8.9e-6
l=8.9e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 1640 -100 0 1 {name=l43 sig_type=std_logic lab=X}
C {lab_pin.sym} 1640 -40 0 1 {name=l44 sig_type=std_logic lab=plate_x1}
C {sg13g2_pr/cap_cmim.sym} 1640 90 0 0 {name=Cy1d
model=cap_cmim
w=8.9e-6
l=8.9e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 1640 60 0 1 {name=l45 sig_type=std_logic lab=Y}
C {lab_pin.sym} 1640 120 0 1 {name=l46 sig_type=std_logic lab=plate_y1}
T {4 x 120 fF units a side} 1400 -170 0 0 0.2 0.2 {}
T {bottom plates, 10 %} 1700 180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1720 -70 0 0 {name=Cbottom_x1
model=cparasitic
C=48f
spiceprefix=X}
C {lab_pin.sym} 1720 -100 0 1 {name=l47 sig_type=std_logic lab=plate_x1}
C {lab_pin.sym} 1720 -40 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1720 90 0 0 {name=Cbottom_y1
model=cparasitic
C=48f
spiceprefix=X}
C {lab_pin.sym} 1720 60 0 1 {name=l49 sig_type=std_logic lab=plate_y1}
C {lab_pin.sym} 1720 120 0 1 {name=l50 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1800 -70 0 0 {name=Cwire_x1
model=cparasitic
C=3f
spiceprefix=X}
C {lab_pin.sym} 1800 -100 0 1 {name=l51 sig_type=std_logic lab=plate_x1}
C {lab_pin.sym} 1800 -40 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1800 90 0 0 {name=Cwire_y1
model=cparasitic
C=3f
spiceprefix=X}
C {lab_pin.sym} 1800 60 0 1 {name=l53 sig_type=std_logic lab=plate_y1}
C {lab_pin.sym} 1800 120 0 1 {name=l54 sig_type=std_logic lab=VSS}
T {bit 0 driver} -40 330 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 440 0 0 {name=Minv0p
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 470 0 1 {name=l55 sig_type=std_logic lab=b0_bar}
C {lab_pin.sym} -20 440 0 0 {name=l56 sig_type=std_logic lab=B0}
C {lab_pin.sym} 20 410 0 1 {name=l57 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 20 440 0 1 {name=l58 sig_type=std_logic lab=VCC}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 560 0 0 {name=Minv0n
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 530 0 1 {name=l59 sig_type=std_logic lab=b0_bar}
C {lab_pin.sym} -20 560 0 0 {name=l60 sig_type=std_logic lab=B0}
C {lab_pin.sym} 20 590 0 1 {name=l61 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 560 0 1 {name=l62 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 440 0 0 {name=Mdrive0p
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 240 470 0 1 {name=l63 sig_type=std_logic lab=gate0}
C {lab_pin.sym} 200 440 0 0 {name=l64 sig_type=std_logic lab=b0_bar}
C {lab_pin.sym} 240 410 0 1 {name=l65 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 240 440 0 1 {name=l66 sig_type=std_logic lab=VCC}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 560 0 0 {name=Mdrive0n
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 240 530 0 1 {name=l67 sig_type=std_logic lab=gate0}
C {lab_pin.sym} 200 560 0 0 {name=l68 sig_type=std_logic lab=b0_bar}
C {lab_pin.sym} 240 590 0 1 {name=l69 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 240 560 0 1 {name=l70 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 420 560 0 0 {name=Cwire_gate0
model=cparasitic
C=5f
spiceprefix=X}
C {lab_pin.sym} 420 530 0 1 {name=l71 sig_type=std_logic lab=gate0}
C {lab_pin.sym} 420 590 0 1 {name=l72 sig_type=std_logic lab=VSS}
T {bit 0 plate bias} 580 330 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 440 0 0 {name=Mbias_up0
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 640 410 0 1 {name=lb0a sig_type=std_logic lab=VVAR}
C {lab_pin.sym} 600 440 0 0 {name=lb0b sig_type=std_logic lab=gate0}
C {lab_pin.sym} 640 470 0 1 {name=lb0c sig_type=std_logic lab=bias0}
C {lab_pin.sym} 640 440 0 1 {name=lb0d sig_type=std_logic lab=VCC}
T {off plates at VVAR, not a VCC divider: keeps the off capacitance off the supply} 660 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 560 0 0 {name=Mbias_down0
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 640 530 0 1 {name=lb0e sig_type=std_logic lab=bias0}
C {lab_pin.sym} 600 560 0 0 {name=lb0f sig_type=std_logic lab=gate0}
C {lab_pin.sym} 640 590 0 1 {name=lb0g sig_type=std_logic lab=VSS}
C {lab_pin.sym} 640 560 0 1 {name=lb0h sig_type=std_logic lab=VSS}
C {sg13g2_pr/rhigh.sym} 780 440 0 0 {name=Rfeed_x0
w=0.5e-6
l=34e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 780 410 0 1 {name=l77 sig_type=std_logic lab=bias0}
C {lab_pin.sym} 780 470 0 1 {name=l78 sig_type=std_logic lab=plate_x0}
C {sg13g2_pr/rhigh.sym} 780 560 0 0 {name=Rfeed_y0
w=0.5e-6
l=34e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 780 530 0 1 {name=l79 sig_type=std_logic lab=bias0}
C {lab_pin.sym} 780 590 0 1 {name=l80 sig_type=std_logic lab=plate_y0}
T {bit 0 branch} 960 330 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 500 0 0 {name=Mswitch0
l=0.13u
w=1000u
ng=50
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1020 470 0 1 {name=l81 sig_type=std_logic lab=plate_x0}
C {lab_pin.sym} 980 500 0 0 {name=l82 sig_type=std_logic lab=gate0}
C {lab_pin.sym} 1020 530 0 1 {name=l83 sig_type=std_logic lab=plate_y0}
C {lab_pin.sym} 1020 500 0 1 {name=l84 sig_type=std_logic lab=VSS}
T {half of bit 1} 1060 490 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 430 0 0 {name=Cx0a
model=cap_cmim
w=8.9e-6
l=8.9e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 1400 400 0 1 {name=l85 sig_type=std_logic lab=X}
C {lab_pin.sym} 1400 460 0 1 {name=l86 sig_type=std_logic lab=plate_x0}
C {sg13g2_pr/cap_cmim.sym} 1400 590 0 0 {name=Cy0a
model=cap_cmim
w=8.9e-6
l=8.9e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 1400 560 0 1 {name=l87 sig_type=std_logic lab=Y}
C {lab_pin.sym} 1400 620 0 1 {name=l88 sig_type=std_logic lab=plate_y0}
C {sg13g2_pr/cap_cmim.sym} 1480 430 0 0 {name=Cx0b
model=cap_cmim
w=8.9e-6
l=8.9e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 1480 400 0 1 {name=l89 sig_type=std_logic lab=X}
C {lab_pin.sym} 1480 460 0 1 {name=l90 sig_type=std_logic lab=plate_x0}
C {sg13g2_pr/cap_cmim.sym} 1480 590 0 0 {name=Cy0b
model=cap_cmim
w=8.9e-6
l=8.9e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 1480 560 0 1 {name=l91 sig_type=std_logic lab=Y}
C {lab_pin.sym} 1480 620 0 1 {name=l92 sig_type=std_logic lab=plate_y0}
T {2 x 120 fF units a side} 1400 330 0 0 0.2 0.2 {}
T {bottom plates, 10 %} 1540 680 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1560 430 0 0 {name=Cbottom_x0
model=cparasitic
C=24f
spiceprefix=X}
C {lab_pin.sym} 1560 400 0 1 {name=l93 sig_type=std_logic lab=plate_x0}
C {lab_pin.sym} 1560 460 0 1 {name=l94 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1560 590 0 0 {name=Cbottom_y0
model=cparasitic
C=24f
spiceprefix=X}
C {lab_pin.sym} 1560 560 0 1 {name=l95 sig_type=std_logic lab=plate_y0}
C {lab_pin.sym} 1560 620 0 1 {name=l96 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1640 430 0 0 {name=Cwire_x0
model=cparasitic
C=3f
spiceprefix=X}
C {lab_pin.sym} 1640 400 0 1 {name=l97 sig_type=std_logic lab=plate_x0}
C {lab_pin.sym} 1640 460 0 1 {name=l98 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1640 590 0 0 {name=Cwire_y0
model=cparasitic
C=3f
spiceprefix=X}
C {lab_pin.sym} 1640 560 0 1 {name=l99 sig_type=std_logic lab=plate_y0}
C {lab_pin.sym} 1640 620 0 1 {name=l100 sig_type=std_logic lab=VSS}
T {Off plates sit at VVAR (0.6 V), below VCC, so that with X and Y at +-0.8 V
no gate-drain voltage passes 1.32 V.} 580 -280 0 0 0.2 0.2 {}
T {no fixed capacitor: the off switches already give the tank its fixed part} 2000 -170 0 0 0.2 0.2 {}
T {wire loads} 2000 330 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 2020 440 0 0 {name=Cwire_X
model=cparasitic
C=8f
spiceprefix=X}
C {lab_pin.sym} 2020 410 0 1 {name=l109 sig_type=std_logic lab=X}
C {lab_pin.sym} 2020 470 0 1 {name=l110 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2140 440 0 0 {name=Cwire_Y
model=cparasitic
C=8f
spiceprefix=X}
C {lab_pin.sym} 2140 410 0 1 {name=l111 sig_type=std_logic lab=Y}
C {lab_pin.sym} 2140 470 0 1 {name=l112 sig_type=std_logic lab=VSS}
