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
C {ipin.sym} -400 -20 0 0 {name=p8 lab=PRESET}
T {bit 1 driver} -40 -170 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -60 0 0 {name=Minv1p
l=0.13u
w=8u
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
T {8 um: also sources the off plates' precharge} 60 -70 0 0 0.2 0.2 {}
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
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -60 0 0 {name=Mhold_x1
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 -90 0 1 {name=lhx1d sig_type=std_logic lab=plate_x1}
C {lab_pin.sym} 780 -60 0 0 {name=lhx1g sig_type=std_logic lab=gate1}
C {lab_pin.sym} 820 -30 0 1 {name=lhx1s sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 -60 0 1 {name=lhx1b sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 60 0 0 {name=Mhold_y1
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 30 0 1 {name=lhy1d sig_type=std_logic lab=plate_y1}
C {lab_pin.sym} 780 60 0 0 {name=lhy1g sig_type=std_logic lab=gate1}
C {lab_pin.sym} 820 90 0 1 {name=lhy1s sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 60 0 1 {name=lhy1b sig_type=std_logic lab=VSS}
T {Holds the plate at VSS while the switch is on, against the switch gate current (0.31 uA a plate at fast_hot).
Minimum size, so its drain junction adds little to the plate and it leaks under 1 nA.} 580 150 0 0 0.2 0.2 {}
T {bit 1 branch} 960 -170 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=Mswitch1
l=0.13u
w=1600u
ng=80
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1020 -30 0 1 {name=l27 sig_type=std_logic lab=plate_x1}
C {lab_pin.sym} 980 0 0 0 {name=l28 sig_type=std_logic lab=gate1}
C {lab_pin.sym} 1020 30 0 1 {name=l29 sig_type=std_logic lab=plate_y1}
C {lab_pin.sym} 1020 0 0 1 {name=l30 sig_type=std_logic lab=VSS}
T {0.36 ohm on; the overlap and
junction of each um add 0.55 fF
of off C, so the width is the
least that keeps code 11 under
0.3 ohm at fast_hot} 1060 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 -70 0 0 {name=Cx1a
model=cap_cmim
w=9.3e-6
l=9.3e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 1400 -100 0 1 {name=l31 sig_type=std_logic lab=X}
C {lab_pin.sym} 1400 -40 0 1 {name=l32 sig_type=std_logic lab=plate_x1}
C {sg13g2_pr/cap_cmim.sym} 1400 90 0 0 {name=Cy1a
model=cap_cmim
w=9.3e-6
l=9.3e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 1400 60 0 1 {name=l33 sig_type=std_logic lab=Y}
C {lab_pin.sym} 1400 120 0 1 {name=l34 sig_type=std_logic lab=plate_y1}
C {sg13g2_pr/cap_cmim.sym} 1480 -70 0 0 {name=Cx1b
model=cap_cmim
w=9.3e-6
l=9.3e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 1480 -100 0 1 {name=l35 sig_type=std_logic lab=X}
C {lab_pin.sym} 1480 -40 0 1 {name=l36 sig_type=std_logic lab=plate_x1}
C {sg13g2_pr/cap_cmim.sym} 1480 90 0 0 {name=Cy1b
model=cap_cmim
w=9.3e-6
l=9.3e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 1480 60 0 1 {name=l37 sig_type=std_logic lab=Y}
C {lab_pin.sym} 1480 120 0 1 {name=l38 sig_type=std_logic lab=plate_y1}
C {sg13g2_pr/cap_cmim.sym} 1560 -70 0 0 {name=Cx1c
model=cap_cmim
w=9.3e-6
l=9.3e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 1560 -100 0 1 {name=l39 sig_type=std_logic lab=X}
C {lab_pin.sym} 1560 -40 0 1 {name=l40 sig_type=std_logic lab=plate_x1}
C {sg13g2_pr/cap_cmim.sym} 1560 90 0 0 {name=Cy1c
model=cap_cmim
w=9.3e-6
l=9.3e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 1560 60 0 1 {name=l41 sig_type=std_logic lab=Y}
C {lab_pin.sym} 1560 120 0 1 {name=l42 sig_type=std_logic lab=plate_y1}
C {sg13g2_pr/cap_cmim.sym} 1640 -70 0 0 {name=Cx1d
model=cap_cmim
w=9.3e-6
l=9.3e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 1640 -100 0 1 {name=l43 sig_type=std_logic lab=X}
C {lab_pin.sym} 1640 -40 0 1 {name=l44 sig_type=std_logic lab=plate_x1}
C {sg13g2_pr/cap_cmim.sym} 1640 90 0 0 {name=Cy1d
model=cap_cmim
w=9.3e-6
l=9.3e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 1640 60 0 1 {name=l45 sig_type=std_logic lab=Y}
C {lab_pin.sym} 1640 120 0 1 {name=l46 sig_type=std_logic lab=plate_y1}
T {4 x 130 fF units a side} 1400 -170 0 0 0.2 0.2 {}
T {bottom plates, 10 %} 1700 180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1720 -70 0 0 {name=Cbottom_x1
model=cparasitic
C=52f
spiceprefix=X}
C {lab_pin.sym} 1720 -100 0 1 {name=l47 sig_type=std_logic lab=plate_x1}
C {lab_pin.sym} 1720 -40 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1720 90 0 0 {name=Cbottom_y1
model=cparasitic
C=52f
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
w=4u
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
C {sg13g2_pr/sg13_lv_nmos.sym} 800 440 0 0 {name=Mhold_x0
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 410 0 1 {name=lhx0d sig_type=std_logic lab=plate_x0}
C {lab_pin.sym} 780 440 0 0 {name=lhx0g sig_type=std_logic lab=gate0}
C {lab_pin.sym} 820 470 0 1 {name=lhx0s sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 440 0 1 {name=lhx0b sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 560 0 0 {name=Mhold_y0
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 530 0 1 {name=lhy0d sig_type=std_logic lab=plate_y0}
C {lab_pin.sym} 780 560 0 0 {name=lhy0g sig_type=std_logic lab=gate0}
C {lab_pin.sym} 820 590 0 1 {name=lhy0s sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 560 0 1 {name=lhy0b sig_type=std_logic lab=VSS}
T {holds as bit 1} 580 650 0 0 0.2 0.2 {}
T {bit 0 branch} 960 330 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 500 0 0 {name=Mswitch0
l=0.13u
w=800u
ng=40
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
w=9.3e-6
l=9.3e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 1400 400 0 1 {name=l85 sig_type=std_logic lab=X}
C {lab_pin.sym} 1400 460 0 1 {name=l86 sig_type=std_logic lab=plate_x0}
C {sg13g2_pr/cap_cmim.sym} 1400 590 0 0 {name=Cy0a
model=cap_cmim
w=9.3e-6
l=9.3e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 1400 560 0 1 {name=l87 sig_type=std_logic lab=Y}
C {lab_pin.sym} 1400 620 0 1 {name=l88 sig_type=std_logic lab=plate_y0}
C {sg13g2_pr/cap_cmim.sym} 1480 430 0 0 {name=Cx0b
model=cap_cmim
w=9.3e-6
l=9.3e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 1480 400 0 1 {name=l89 sig_type=std_logic lab=X}
C {lab_pin.sym} 1480 460 0 1 {name=l90 sig_type=std_logic lab=plate_x0}
C {sg13g2_pr/cap_cmim.sym} 1480 590 0 0 {name=Cy0b
model=cap_cmim
w=9.3e-6
l=9.3e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 1480 560 0 1 {name=l91 sig_type=std_logic lab=Y}
C {lab_pin.sym} 1480 620 0 1 {name=l92 sig_type=std_logic lab=plate_y0}
T {2 x 130 fF units a side} 1400 330 0 0 0.2 0.2 {}
T {bottom plates, 10 %} 1540 680 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1560 430 0 0 {name=Cbottom_x0
model=cparasitic
C=26f
spiceprefix=X}
C {lab_pin.sym} 1560 400 0 1 {name=l93 sig_type=std_logic lab=plate_x0}
C {lab_pin.sym} 1560 460 0 1 {name=l94 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1560 590 0 0 {name=Cbottom_y0
model=cparasitic
C=26f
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
T {bit 1 plate feeds} 580 -660 0 0 0.3 0.3 {}
T {Each line is 16 pieces of 320 um minimum-width rhigh, so it stays above 10 Mohm at fast_hot (10.4) and reaches 24 Mohm at slow_cold.
It is cut in pieces so that .noise sees its spread capacitance.} 1900 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 600 -560 0 0 {name=Rfeed_x1_1
w=0.5e-6
l=320e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 600 -590 0 1 {name=lfx1_1p sig_type=std_logic lab=bias1}
C {lab_pin.sym} 600 -530 0 1 {name=lfx1_1m sig_type=std_logic lab=feed_x1_1}
C {sg13g2_pr/rhigh.sym} 680 -560 0 0 {name=Rfeed_x1_2
w=0.5e-6
l=320e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 680 -590 0 1 {name=lfx1_2p sig_type=std_logic lab=feed_x1_1}
C {lab_pin.sym} 680 -530 0 1 {name=lfx1_2m sig_type=std_logic lab=feed_x1_2}
C {sg13g2_pr/rhigh.sym} 760 -560 0 0 {name=Rfeed_x1_3
w=0.5e-6
l=320e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 760 -590 0 1 {name=lfx1_3p sig_type=std_logic lab=feed_x1_2}
C {lab_pin.sym} 760 -530 0 1 {name=lfx1_3m sig_type=std_logic lab=feed_x1_3}
C {sg13g2_pr/rhigh.sym} 840 -560 0 0 {name=Rfeed_x1_4
w=0.5e-6
l=320e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 840 -590 0 1 {name=lfx1_4p sig_type=std_logic lab=feed_x1_3}
C {lab_pin.sym} 840 -530 0 1 {name=lfx1_4m sig_type=std_logic lab=feed_x1_4}
C {sg13g2_pr/rhigh.sym} 920 -560 0 0 {name=Rfeed_x1_5
w=0.5e-6
l=320e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 920 -590 0 1 {name=lfx1_5p sig_type=std_logic lab=feed_x1_4}
C {lab_pin.sym} 920 -530 0 1 {name=lfx1_5m sig_type=std_logic lab=feed_x1_5}
C {sg13g2_pr/rhigh.sym} 1000 -560 0 0 {name=Rfeed_x1_6
w=0.5e-6
l=320e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1000 -590 0 1 {name=lfx1_6p sig_type=std_logic lab=feed_x1_5}
C {lab_pin.sym} 1000 -530 0 1 {name=lfx1_6m sig_type=std_logic lab=feed_x1_6}
C {sg13g2_pr/rhigh.sym} 1080 -560 0 0 {name=Rfeed_x1_7
w=0.5e-6
l=320e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1080 -590 0 1 {name=lfx1_7p sig_type=std_logic lab=feed_x1_6}
C {lab_pin.sym} 1080 -530 0 1 {name=lfx1_7m sig_type=std_logic lab=feed_x1_7}
C {sg13g2_pr/rhigh.sym} 1160 -560 0 0 {name=Rfeed_x1_8
w=0.5e-6
l=320e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1160 -590 0 1 {name=lfx1_8p sig_type=std_logic lab=feed_x1_7}
C {lab_pin.sym} 1160 -530 0 1 {name=lfx1_8m sig_type=std_logic lab=feed_x1_8}
C {sg13g2_pr/rhigh.sym} 1240 -560 0 0 {name=Rfeed_x1_9
w=0.5e-6
l=320e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1240 -590 0 1 {name=lfx1_9p sig_type=std_logic lab=feed_x1_8}
C {lab_pin.sym} 1240 -530 0 1 {name=lfx1_9m sig_type=std_logic lab=feed_x1_9}
C {sg13g2_pr/rhigh.sym} 1320 -560 0 0 {name=Rfeed_x1_10
w=0.5e-6
l=320e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1320 -590 0 1 {name=lfx1_10p sig_type=std_logic lab=feed_x1_9}
C {lab_pin.sym} 1320 -530 0 1 {name=lfx1_10m sig_type=std_logic lab=feed_x1_10}
C {sg13g2_pr/rhigh.sym} 1400 -560 0 0 {name=Rfeed_x1_11
w=0.5e-6
l=320e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1400 -590 0 1 {name=lfx1_11p sig_type=std_logic lab=feed_x1_10}
C {lab_pin.sym} 1400 -530 0 1 {name=lfx1_11m sig_type=std_logic lab=feed_x1_11}
C {sg13g2_pr/rhigh.sym} 1480 -560 0 0 {name=Rfeed_x1_12
w=0.5e-6
l=320e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1480 -590 0 1 {name=lfx1_12p sig_type=std_logic lab=feed_x1_11}
C {lab_pin.sym} 1480 -530 0 1 {name=lfx1_12m sig_type=std_logic lab=feed_x1_12}
C {sg13g2_pr/rhigh.sym} 1560 -560 0 0 {name=Rfeed_x1_13
w=0.5e-6
l=320e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1560 -590 0 1 {name=lfx1_13p sig_type=std_logic lab=feed_x1_12}
C {lab_pin.sym} 1560 -530 0 1 {name=lfx1_13m sig_type=std_logic lab=feed_x1_13}
C {sg13g2_pr/rhigh.sym} 1640 -560 0 0 {name=Rfeed_x1_14
w=0.5e-6
l=320e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1640 -590 0 1 {name=lfx1_14p sig_type=std_logic lab=feed_x1_13}
C {lab_pin.sym} 1640 -530 0 1 {name=lfx1_14m sig_type=std_logic lab=feed_x1_14}
C {sg13g2_pr/rhigh.sym} 1720 -560 0 0 {name=Rfeed_x1_15
w=0.5e-6
l=320e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1720 -590 0 1 {name=lfx1_15p sig_type=std_logic lab=feed_x1_14}
C {lab_pin.sym} 1720 -530 0 1 {name=lfx1_15m sig_type=std_logic lab=feed_x1_15}
C {sg13g2_pr/rhigh.sym} 1800 -560 0 0 {name=Rfeed_x1_16
w=0.5e-6
l=320e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1800 -590 0 1 {name=lfx1_16p sig_type=std_logic lab=feed_x1_15}
C {lab_pin.sym} 1800 -530 0 1 {name=lfx1_16m sig_type=std_logic lab=plate_x1}
C {sg13g2_pr/rhigh.sym} 600 -420 0 0 {name=Rfeed_y1_1
w=0.5e-6
l=320e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 600 -450 0 1 {name=lfy1_1p sig_type=std_logic lab=bias1}
C {lab_pin.sym} 600 -390 0 1 {name=lfy1_1m sig_type=std_logic lab=feed_y1_1}
C {sg13g2_pr/rhigh.sym} 680 -420 0 0 {name=Rfeed_y1_2
w=0.5e-6
l=320e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 680 -450 0 1 {name=lfy1_2p sig_type=std_logic lab=feed_y1_1}
C {lab_pin.sym} 680 -390 0 1 {name=lfy1_2m sig_type=std_logic lab=feed_y1_2}
C {sg13g2_pr/rhigh.sym} 760 -420 0 0 {name=Rfeed_y1_3
w=0.5e-6
l=320e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 760 -450 0 1 {name=lfy1_3p sig_type=std_logic lab=feed_y1_2}
C {lab_pin.sym} 760 -390 0 1 {name=lfy1_3m sig_type=std_logic lab=feed_y1_3}
C {sg13g2_pr/rhigh.sym} 840 -420 0 0 {name=Rfeed_y1_4
w=0.5e-6
l=320e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 840 -450 0 1 {name=lfy1_4p sig_type=std_logic lab=feed_y1_3}
C {lab_pin.sym} 840 -390 0 1 {name=lfy1_4m sig_type=std_logic lab=feed_y1_4}
C {sg13g2_pr/rhigh.sym} 920 -420 0 0 {name=Rfeed_y1_5
w=0.5e-6
l=320e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 920 -450 0 1 {name=lfy1_5p sig_type=std_logic lab=feed_y1_4}
C {lab_pin.sym} 920 -390 0 1 {name=lfy1_5m sig_type=std_logic lab=feed_y1_5}
C {sg13g2_pr/rhigh.sym} 1000 -420 0 0 {name=Rfeed_y1_6
w=0.5e-6
l=320e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1000 -450 0 1 {name=lfy1_6p sig_type=std_logic lab=feed_y1_5}
C {lab_pin.sym} 1000 -390 0 1 {name=lfy1_6m sig_type=std_logic lab=feed_y1_6}
C {sg13g2_pr/rhigh.sym} 1080 -420 0 0 {name=Rfeed_y1_7
w=0.5e-6
l=320e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1080 -450 0 1 {name=lfy1_7p sig_type=std_logic lab=feed_y1_6}
C {lab_pin.sym} 1080 -390 0 1 {name=lfy1_7m sig_type=std_logic lab=feed_y1_7}
C {sg13g2_pr/rhigh.sym} 1160 -420 0 0 {name=Rfeed_y1_8
w=0.5e-6
l=320e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1160 -450 0 1 {name=lfy1_8p sig_type=std_logic lab=feed_y1_7}
C {lab_pin.sym} 1160 -390 0 1 {name=lfy1_8m sig_type=std_logic lab=feed_y1_8}
C {sg13g2_pr/rhigh.sym} 1240 -420 0 0 {name=Rfeed_y1_9
w=0.5e-6
l=320e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1240 -450 0 1 {name=lfy1_9p sig_type=std_logic lab=feed_y1_8}
C {lab_pin.sym} 1240 -390 0 1 {name=lfy1_9m sig_type=std_logic lab=feed_y1_9}
C {sg13g2_pr/rhigh.sym} 1320 -420 0 0 {name=Rfeed_y1_10
w=0.5e-6
l=320e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1320 -450 0 1 {name=lfy1_10p sig_type=std_logic lab=feed_y1_9}
C {lab_pin.sym} 1320 -390 0 1 {name=lfy1_10m sig_type=std_logic lab=feed_y1_10}
C {sg13g2_pr/rhigh.sym} 1400 -420 0 0 {name=Rfeed_y1_11
w=0.5e-6
l=320e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1400 -450 0 1 {name=lfy1_11p sig_type=std_logic lab=feed_y1_10}
C {lab_pin.sym} 1400 -390 0 1 {name=lfy1_11m sig_type=std_logic lab=feed_y1_11}
C {sg13g2_pr/rhigh.sym} 1480 -420 0 0 {name=Rfeed_y1_12
w=0.5e-6
l=320e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1480 -450 0 1 {name=lfy1_12p sig_type=std_logic lab=feed_y1_11}
C {lab_pin.sym} 1480 -390 0 1 {name=lfy1_12m sig_type=std_logic lab=feed_y1_12}
C {sg13g2_pr/rhigh.sym} 1560 -420 0 0 {name=Rfeed_y1_13
w=0.5e-6
l=320e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1560 -450 0 1 {name=lfy1_13p sig_type=std_logic lab=feed_y1_12}
C {lab_pin.sym} 1560 -390 0 1 {name=lfy1_13m sig_type=std_logic lab=feed_y1_13}
C {sg13g2_pr/rhigh.sym} 1640 -420 0 0 {name=Rfeed_y1_14
w=0.5e-6
l=320e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1640 -450 0 1 {name=lfy1_14p sig_type=std_logic lab=feed_y1_13}
C {lab_pin.sym} 1640 -390 0 1 {name=lfy1_14m sig_type=std_logic lab=feed_y1_14}
C {sg13g2_pr/rhigh.sym} 1720 -420 0 0 {name=Rfeed_y1_15
w=0.5e-6
l=320e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1720 -450 0 1 {name=lfy1_15p sig_type=std_logic lab=feed_y1_14}
C {lab_pin.sym} 1720 -390 0 1 {name=lfy1_15m sig_type=std_logic lab=feed_y1_15}
C {sg13g2_pr/rhigh.sym} 1800 -420 0 0 {name=Rfeed_y1_16
w=0.5e-6
l=320e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1800 -450 0 1 {name=lfy1_16p sig_type=std_logic lab=feed_y1_15}
C {lab_pin.sym} 1800 -390 0 1 {name=lfy1_16m sig_type=std_logic lab=plate_y1}
T {bit 0 plate feeds} 580 700 0 0 0.3 0.3 {}
T {as bit 1} 1900 840 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 600 800 0 0 {name=Rfeed_x0_1
w=0.5e-6
l=320e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 600 770 0 1 {name=lfx0_1p sig_type=std_logic lab=bias0}
C {lab_pin.sym} 600 830 0 1 {name=lfx0_1m sig_type=std_logic lab=feed_x0_1}
C {sg13g2_pr/rhigh.sym} 680 800 0 0 {name=Rfeed_x0_2
w=0.5e-6
l=320e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 680 770 0 1 {name=lfx0_2p sig_type=std_logic lab=feed_x0_1}
C {lab_pin.sym} 680 830 0 1 {name=lfx0_2m sig_type=std_logic lab=feed_x0_2}
C {sg13g2_pr/rhigh.sym} 760 800 0 0 {name=Rfeed_x0_3
w=0.5e-6
l=320e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 760 770 0 1 {name=lfx0_3p sig_type=std_logic lab=feed_x0_2}
C {lab_pin.sym} 760 830 0 1 {name=lfx0_3m sig_type=std_logic lab=feed_x0_3}
C {sg13g2_pr/rhigh.sym} 840 800 0 0 {name=Rfeed_x0_4
w=0.5e-6
l=320e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 840 770 0 1 {name=lfx0_4p sig_type=std_logic lab=feed_x0_3}
C {lab_pin.sym} 840 830 0 1 {name=lfx0_4m sig_type=std_logic lab=feed_x0_4}
C {sg13g2_pr/rhigh.sym} 920 800 0 0 {name=Rfeed_x0_5
w=0.5e-6
l=320e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 920 770 0 1 {name=lfx0_5p sig_type=std_logic lab=feed_x0_4}
C {lab_pin.sym} 920 830 0 1 {name=lfx0_5m sig_type=std_logic lab=feed_x0_5}
C {sg13g2_pr/rhigh.sym} 1000 800 0 0 {name=Rfeed_x0_6
w=0.5e-6
l=320e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1000 770 0 1 {name=lfx0_6p sig_type=std_logic lab=feed_x0_5}
C {lab_pin.sym} 1000 830 0 1 {name=lfx0_6m sig_type=std_logic lab=feed_x0_6}
C {sg13g2_pr/rhigh.sym} 1080 800 0 0 {name=Rfeed_x0_7
w=0.5e-6
l=320e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1080 770 0 1 {name=lfx0_7p sig_type=std_logic lab=feed_x0_6}
C {lab_pin.sym} 1080 830 0 1 {name=lfx0_7m sig_type=std_logic lab=feed_x0_7}
C {sg13g2_pr/rhigh.sym} 1160 800 0 0 {name=Rfeed_x0_8
w=0.5e-6
l=320e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1160 770 0 1 {name=lfx0_8p sig_type=std_logic lab=feed_x0_7}
C {lab_pin.sym} 1160 830 0 1 {name=lfx0_8m sig_type=std_logic lab=feed_x0_8}
C {sg13g2_pr/rhigh.sym} 1240 800 0 0 {name=Rfeed_x0_9
w=0.5e-6
l=320e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1240 770 0 1 {name=lfx0_9p sig_type=std_logic lab=feed_x0_8}
C {lab_pin.sym} 1240 830 0 1 {name=lfx0_9m sig_type=std_logic lab=feed_x0_9}
C {sg13g2_pr/rhigh.sym} 1320 800 0 0 {name=Rfeed_x0_10
w=0.5e-6
l=320e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1320 770 0 1 {name=lfx0_10p sig_type=std_logic lab=feed_x0_9}
C {lab_pin.sym} 1320 830 0 1 {name=lfx0_10m sig_type=std_logic lab=feed_x0_10}
C {sg13g2_pr/rhigh.sym} 1400 800 0 0 {name=Rfeed_x0_11
w=0.5e-6
l=320e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1400 770 0 1 {name=lfx0_11p sig_type=std_logic lab=feed_x0_10}
C {lab_pin.sym} 1400 830 0 1 {name=lfx0_11m sig_type=std_logic lab=feed_x0_11}
C {sg13g2_pr/rhigh.sym} 1480 800 0 0 {name=Rfeed_x0_12
w=0.5e-6
l=320e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1480 770 0 1 {name=lfx0_12p sig_type=std_logic lab=feed_x0_11}
C {lab_pin.sym} 1480 830 0 1 {name=lfx0_12m sig_type=std_logic lab=feed_x0_12}
C {sg13g2_pr/rhigh.sym} 1560 800 0 0 {name=Rfeed_x0_13
w=0.5e-6
l=320e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1560 770 0 1 {name=lfx0_13p sig_type=std_logic lab=feed_x0_12}
C {lab_pin.sym} 1560 830 0 1 {name=lfx0_13m sig_type=std_logic lab=feed_x0_13}
C {sg13g2_pr/rhigh.sym} 1640 800 0 0 {name=Rfeed_x0_14
w=0.5e-6
l=320e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1640 770 0 1 {name=lfx0_14p sig_type=std_logic lab=feed_x0_13}
C {lab_pin.sym} 1640 830 0 1 {name=lfx0_14m sig_type=std_logic lab=feed_x0_14}
C {sg13g2_pr/rhigh.sym} 1720 800 0 0 {name=Rfeed_x0_15
w=0.5e-6
l=320e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1720 770 0 1 {name=lfx0_15p sig_type=std_logic lab=feed_x0_14}
C {lab_pin.sym} 1720 830 0 1 {name=lfx0_15m sig_type=std_logic lab=feed_x0_15}
C {sg13g2_pr/rhigh.sym} 1800 800 0 0 {name=Rfeed_x0_16
w=0.5e-6
l=320e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1800 770 0 1 {name=lfx0_16p sig_type=std_logic lab=feed_x0_15}
C {lab_pin.sym} 1800 830 0 1 {name=lfx0_16m sig_type=std_logic lab=plate_x0}
C {sg13g2_pr/rhigh.sym} 600 940 0 0 {name=Rfeed_y0_1
w=0.5e-6
l=320e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 600 910 0 1 {name=lfy0_1p sig_type=std_logic lab=bias0}
C {lab_pin.sym} 600 970 0 1 {name=lfy0_1m sig_type=std_logic lab=feed_y0_1}
C {sg13g2_pr/rhigh.sym} 680 940 0 0 {name=Rfeed_y0_2
w=0.5e-6
l=320e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 680 910 0 1 {name=lfy0_2p sig_type=std_logic lab=feed_y0_1}
C {lab_pin.sym} 680 970 0 1 {name=lfy0_2m sig_type=std_logic lab=feed_y0_2}
C {sg13g2_pr/rhigh.sym} 760 940 0 0 {name=Rfeed_y0_3
w=0.5e-6
l=320e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 760 910 0 1 {name=lfy0_3p sig_type=std_logic lab=feed_y0_2}
C {lab_pin.sym} 760 970 0 1 {name=lfy0_3m sig_type=std_logic lab=feed_y0_3}
C {sg13g2_pr/rhigh.sym} 840 940 0 0 {name=Rfeed_y0_4
w=0.5e-6
l=320e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 840 910 0 1 {name=lfy0_4p sig_type=std_logic lab=feed_y0_3}
C {lab_pin.sym} 840 970 0 1 {name=lfy0_4m sig_type=std_logic lab=feed_y0_4}
C {sg13g2_pr/rhigh.sym} 920 940 0 0 {name=Rfeed_y0_5
w=0.5e-6
l=320e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 920 910 0 1 {name=lfy0_5p sig_type=std_logic lab=feed_y0_4}
C {lab_pin.sym} 920 970 0 1 {name=lfy0_5m sig_type=std_logic lab=feed_y0_5}
C {sg13g2_pr/rhigh.sym} 1000 940 0 0 {name=Rfeed_y0_6
w=0.5e-6
l=320e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1000 910 0 1 {name=lfy0_6p sig_type=std_logic lab=feed_y0_5}
C {lab_pin.sym} 1000 970 0 1 {name=lfy0_6m sig_type=std_logic lab=feed_y0_6}
C {sg13g2_pr/rhigh.sym} 1080 940 0 0 {name=Rfeed_y0_7
w=0.5e-6
l=320e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1080 910 0 1 {name=lfy0_7p sig_type=std_logic lab=feed_y0_6}
C {lab_pin.sym} 1080 970 0 1 {name=lfy0_7m sig_type=std_logic lab=feed_y0_7}
C {sg13g2_pr/rhigh.sym} 1160 940 0 0 {name=Rfeed_y0_8
w=0.5e-6
l=320e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1160 910 0 1 {name=lfy0_8p sig_type=std_logic lab=feed_y0_7}
C {lab_pin.sym} 1160 970 0 1 {name=lfy0_8m sig_type=std_logic lab=feed_y0_8}
C {sg13g2_pr/rhigh.sym} 1240 940 0 0 {name=Rfeed_y0_9
w=0.5e-6
l=320e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1240 910 0 1 {name=lfy0_9p sig_type=std_logic lab=feed_y0_8}
C {lab_pin.sym} 1240 970 0 1 {name=lfy0_9m sig_type=std_logic lab=feed_y0_9}
C {sg13g2_pr/rhigh.sym} 1320 940 0 0 {name=Rfeed_y0_10
w=0.5e-6
l=320e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1320 910 0 1 {name=lfy0_10p sig_type=std_logic lab=feed_y0_9}
C {lab_pin.sym} 1320 970 0 1 {name=lfy0_10m sig_type=std_logic lab=feed_y0_10}
C {sg13g2_pr/rhigh.sym} 1400 940 0 0 {name=Rfeed_y0_11
w=0.5e-6
l=320e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1400 910 0 1 {name=lfy0_11p sig_type=std_logic lab=feed_y0_10}
C {lab_pin.sym} 1400 970 0 1 {name=lfy0_11m sig_type=std_logic lab=feed_y0_11}
C {sg13g2_pr/rhigh.sym} 1480 940 0 0 {name=Rfeed_y0_12
w=0.5e-6
l=320e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1480 910 0 1 {name=lfy0_12p sig_type=std_logic lab=feed_y0_11}
C {lab_pin.sym} 1480 970 0 1 {name=lfy0_12m sig_type=std_logic lab=feed_y0_12}
C {sg13g2_pr/rhigh.sym} 1560 940 0 0 {name=Rfeed_y0_13
w=0.5e-6
l=320e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1560 910 0 1 {name=lfy0_13p sig_type=std_logic lab=feed_y0_12}
C {lab_pin.sym} 1560 970 0 1 {name=lfy0_13m sig_type=std_logic lab=feed_y0_13}
C {sg13g2_pr/rhigh.sym} 1640 940 0 0 {name=Rfeed_y0_14
w=0.5e-6
l=320e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1640 910 0 1 {name=lfy0_14p sig_type=std_logic lab=feed_y0_13}
C {lab_pin.sym} 1640 970 0 1 {name=lfy0_14m sig_type=std_logic lab=feed_y0_14}
C {sg13g2_pr/rhigh.sym} 1720 940 0 0 {name=Rfeed_y0_15
w=0.5e-6
l=320e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1720 910 0 1 {name=lfy0_15p sig_type=std_logic lab=feed_y0_14}
C {lab_pin.sym} 1720 970 0 1 {name=lfy0_15m sig_type=std_logic lab=feed_y0_15}
C {sg13g2_pr/rhigh.sym} 1800 940 0 0 {name=Rfeed_y0_16
w=0.5e-6
l=320e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1800 910 0 1 {name=lfy0_16p sig_type=std_logic lab=feed_y0_15}
C {lab_pin.sym} 1800 970 0 1 {name=lfy0_16m sig_type=std_logic lab=plate_y0}
T {Off plate precharge} 2400 -170 0 0 0.3 0.3 {}
T {The off plates rest at VSS while EN is low, since VVAR is off. During the preset each
off plate follows its bit's inverted input, high for an off bit, to one threshold below it
(0.58 V at tt and 105 C), near VVAR, so the off switches do not conduct on the first swings; the megohm
feeds take it to VVAR afterwards. An on bit's inverted input is low, so its plates stay at VSS.} 2400 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2440 -60 0 0 {name=Mcharge_x1
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2460 -90 0 1 {name=lMcharge_x1_0 sig_type=std_logic lab=b1_bar}
C {lab_pin.sym} 2420 -60 0 0 {name=lMcharge_x1_1 sig_type=std_logic lab=PRESET}
C {lab_pin.sym} 2460 -30 0 1 {name=lMcharge_x1_2 sig_type=std_logic lab=plate_x1}
C {lab_pin.sym} 2460 -60 0 1 {name=lMcharge_x1_3 sig_type=std_logic lab=VSS}
T {a 1.8 pF plate to 0.6 V within the preset; V_GS under -0.4 V on the settled swing} 2500 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2440 60 0 0 {name=Mcharge_y1
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2460 30 0 1 {name=lMcharge_y1_0 sig_type=std_logic lab=b1_bar}
C {lab_pin.sym} 2420 60 0 0 {name=lMcharge_y1_1 sig_type=std_logic lab=PRESET}
C {lab_pin.sym} 2460 90 0 1 {name=lMcharge_y1_2 sig_type=std_logic lab=plate_y1}
C {lab_pin.sym} 2460 60 0 1 {name=lMcharge_y1_3 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2440 440 0 0 {name=Mcharge_x0
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2460 410 0 1 {name=lMcharge_x0_0 sig_type=std_logic lab=b0_bar}
C {lab_pin.sym} 2420 440 0 0 {name=lMcharge_x0_1 sig_type=std_logic lab=PRESET}
C {lab_pin.sym} 2460 470 0 1 {name=lMcharge_x0_2 sig_type=std_logic lab=plate_x0}
C {lab_pin.sym} 2460 440 0 1 {name=lMcharge_x0_3 sig_type=std_logic lab=VSS}
T {half of bit 1} 2500 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2440 560 0 0 {name=Mcharge_y0
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2460 530 0 1 {name=lMcharge_y0_0 sig_type=std_logic lab=b0_bar}
C {lab_pin.sym} 2420 560 0 0 {name=lMcharge_y0_1 sig_type=std_logic lab=PRESET}
C {lab_pin.sym} 2460 590 0 1 {name=lMcharge_y0_2 sig_type=std_logic lab=plate_y0}
C {lab_pin.sym} 2460 560 0 1 {name=lMcharge_y0_3 sig_type=std_logic lab=VSS}
