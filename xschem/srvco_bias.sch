v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {# ----------------------------------------------------------------------
# srvco_bias.sch  bias mirror, enable and precharge delay
# ----------------------------------------------------------------------} -40 -200 0 0 0.3 0.3 {font=monospace}
C {iopin.sym} 40 -80 0 0 {name=p0 lab=VCC}
C {iopin.sym} 160 -80 0 0 {name=p1 lab=VSS}
C {ipin.sym} 280 -80 0 0 {name=p2 lab=IREF}
C {ipin.sym} 400 -80 0 0 {name=p3 lab=EN}
C {opin.sym} 520 -80 0 0 {name=p4 lab=VB}
C {opin.sym} 640 -80 0 0 {name=p5 lab=VTAIL}
C {opin.sym} 760 -80 0 0 {name=p6 lab=VVAR}
C {opin.sym} 880 -80 0 0 {name=p7 lab=PRE}
T {Enable} 0 0 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 120 0 0 {name=MN_EN_N
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 140 90 0 1 {name=l1 sig_type=std_logic lab=enable_n}
C {lab_pin.sym} 100 120 0 0 {name=l2 sig_type=std_logic lab=EN}
C {lab_pin.sym} 140 150 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 140 120 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 260 0 0 {name=MP_EN_N
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 140 230 0 1 {name=l5 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 100 260 0 0 {name=l6 sig_type=std_logic lab=EN}
C {lab_pin.sym} 140 290 0 1 {name=l7 sig_type=std_logic lab=enable_n}
C {lab_pin.sym} 140 260 0 1 {name=l8 sig_type=std_logic lab=VCC}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 400 0 0 {name=MN_EN_ON
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 140 370 0 1 {name=l9 sig_type=std_logic lab=enable_on}
C {lab_pin.sym} 100 400 0 0 {name=l10 sig_type=std_logic lab=enable_n}
C {lab_pin.sym} 140 430 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 140 400 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 540 0 0 {name=MP_EN_ON
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 140 510 0 1 {name=l13 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 100 540 0 0 {name=l14 sig_type=std_logic lab=enable_n}
C {lab_pin.sym} 140 570 0 1 {name=l15 sig_type=std_logic lab=enable_on}
C {lab_pin.sym} 140 540 0 1 {name=l16 sig_type=std_logic lab=VCC}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 680 0 0 {name=MN_OFF_IREF
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 140 650 0 1 {name=l17 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 100 680 0 0 {name=l18 sig_type=std_logic lab=enable_n}
C {lab_pin.sym} 140 710 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 140 680 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {sinks IREF while off} 270 660 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 820 0 0 {name=MN_OFF_TAIL
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 140 790 0 1 {name=l21 sig_type=std_logic lab=VTAIL}
C {lab_pin.sym} 100 820 0 0 {name=l22 sig_type=std_logic lab=enable_n}
C {lab_pin.sym} 140 850 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 140 820 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 960 0 0 {name=MP_OFF_GATE
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 140 930 0 1 {name=l25 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 100 960 0 0 {name=l26 sig_type=std_logic lab=enable_on}
C {lab_pin.sym} 140 990 0 1 {name=l27 sig_type=std_logic lab=pmos_gate}
C {lab_pin.sym} 140 960 0 1 {name=l28 sig_type=std_logic lab=VCC}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 1100 0 0 {name=MN_OFF_SENSE
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 140 1070 0 1 {name=l29 sig_type=std_logic lab=sense_gate}
C {lab_pin.sym} 100 1100 0 0 {name=l30 sig_type=std_logic lab=enable_n}
C {lab_pin.sym} 140 1130 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 140 1100 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 1240 0 0 {name=MN_OFF_DRIVE
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 140 1210 0 1 {name=l33 sig_type=std_logic lab=drive_gate}
C {lab_pin.sym} 100 1240 0 0 {name=l34 sig_type=std_logic lab=enable_n}
C {lab_pin.sym} 140 1270 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 140 1240 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 1380 0 0 {name=MN_OFF_VVAR
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 140 1350 0 1 {name=l37 sig_type=std_logic lab=VVAR}
C {lab_pin.sym} 100 1380 0 0 {name=l38 sig_type=std_logic lab=enable_n}
C {lab_pin.sym} 140 1410 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 140 1380 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 1520 0 0 {name=MN_OFF_RAMP
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 140 1490 0 1 {name=l41 sig_type=std_logic lab=ramp}
C {lab_pin.sym} 100 1520 0 0 {name=l42 sig_type=std_logic lab=enable_n}
C {lab_pin.sym} 140 1550 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 140 1520 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 1660 0 0 {name=MN_OFF_KICK
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 140 1630 0 1 {name=l45 sig_type=std_logic lab=kick}
C {lab_pin.sym} 100 1660 0 0 {name=l46 sig_type=std_logic lab=enable_n}
C {lab_pin.sym} 140 1690 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 140 1660 0 1 {name=l48 sig_type=std_logic lab=VSS}
T {Mirror} 900 0 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 120 0 0 {name=MN_REF
l=0.5u
w=8u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1040 90 0 1 {name=l49 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 1000 120 0 0 {name=l50 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 1040 150 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1040 120 0 1 {name=l52 sig_type=std_logic lab=VSS}
T {100 uA, wide for low saturation voltage} 1170 100 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 260 0 0 {name=MN_GATE
l=0.5u
w=32u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1040 230 0 1 {name=l53 sig_type=std_logic lab=pmos_gate}
C {lab_pin.sym} 1000 260 0 0 {name=l54 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 1040 290 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1040 260 0 1 {name=l56 sig_type=std_logic lab=VSS}
T {400 uA, fast PMOS gate} 1170 240 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 400 0 0 {name=MN_SENSE
l=0.5u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1040 370 0 1 {name=l57 sig_type=std_logic lab=sense_gate}
C {lab_pin.sym} 1000 400 0 0 {name=l58 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 1040 430 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1040 400 0 1 {name=l60 sig_type=std_logic lab=VSS}
T {50 uA} 1170 380 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 540 0 0 {name=MN_DRIVE
l=0.5u
w=10u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1040 510 0 1 {name=l61 sig_type=std_logic lab=drive_gate}
C {lab_pin.sym} 1000 540 0 0 {name=l62 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 1040 570 0 1 {name=l63 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1040 540 0 1 {name=l64 sig_type=std_logic lab=VSS}
T {125 uA} 1170 520 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 680 0 0 {name=MN_LOAD
l=0.5u
w=24u
ng=6
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1040 650 0 1 {name=l65 sig_type=std_logic lab=VVAR}
C {lab_pin.sym} 1000 680 0 0 {name=l66 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 1040 710 0 1 {name=l67 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1040 680 0 1 {name=l68 sig_type=std_logic lab=VSS}
T {300 uA standing load} 1170 660 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 820 0 0 {name=MP_DIODE
l=0.2u
w=40u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1040 790 0 1 {name=l69 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 1000 820 0 0 {name=l70 sig_type=std_logic lab=pmos_gate}
C {lab_pin.sym} 1040 850 0 1 {name=l71 sig_type=std_logic lab=pmos_gate}
C {lab_pin.sym} 1040 820 0 1 {name=l72 sig_type=std_logic lab=VCC}
T {400 uA} 1170 800 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 960 0 0 {name=MP_TAIL
l=0.2u
w=10u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1040 930 0 1 {name=l73 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 1000 960 0 0 {name=l74 sig_type=std_logic lab=pmos_gate}
C {lab_pin.sym} 1040 990 0 1 {name=l75 sig_type=std_logic lab=VTAIL}
C {lab_pin.sym} 1040 960 0 1 {name=l76 sig_type=std_logic lab=VCC}
T {100 uA pull-up, loop output} 1170 940 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 1100 0 0 {name=MP_REF
l=0.2u
w=10u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1040 1070 0 1 {name=l77 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 1000 1100 0 0 {name=l78 sig_type=std_logic lab=pmos_gate}
C {lab_pin.sym} 1040 1130 0 1 {name=l79 sig_type=std_logic lab=vvar_ref}
C {lab_pin.sym} 1040 1100 0 1 {name=l80 sig_type=std_logic lab=VCC}
T {100 uA} 1170 1080 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 1240 0 0 {name=MP_RAMP
l=0.2u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1040 1210 0 1 {name=l81 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 1000 1240 0 0 {name=l82 sig_type=std_logic lab=pmos_gate}
C {lab_pin.sym} 1040 1270 0 1 {name=l83 sig_type=std_logic lab=ramp}
C {lab_pin.sym} 1040 1240 0 1 {name=l84 sig_type=std_logic lab=VCC}
T {10 uA} 1170 1220 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1020 1380 0 0 {name=C_IREF_WIRE model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 1020 1350 0 1 {name=l85 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 1020 1410 0 1 {name=l86 sig_type=std_logic lab=VSS}
T {Tail gate} 1800 0 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 1920 260 0 0 {name=C_TAIL
model=cap_cmim
w=36u
l=36u
m=1
spiceprefix=X}
C {lab_pin.sym} 1920 230 0 1 {name=l91 sig_type=std_logic lab=VTAIL}
C {lab_pin.sym} 1920 290 0 1 {name=l92 sig_type=std_logic lab=VSS}
T {2 pF, bottom plate on VSS} 2070 240 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1920 400 0 0 {name=C_TAIL_WIRE model=cparasitic C=100f spiceprefix=X}
C {lab_pin.sym} 1920 370 0 1 {name=l93 sig_type=std_logic lab=VTAIL}
C {lab_pin.sym} 1920 430 0 1 {name=l94 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 540 0 0 {name=MN_DETECT
l=0.13u
w=10u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1940 510 0 1 {name=l95 sig_type=std_logic lab=kick}
C {lab_pin.sym} 1900 540 0 0 {name=l96 sig_type=std_logic lab=difference}
C {lab_pin.sym} 1940 570 0 1 {name=l97 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1940 540 0 1 {name=l98 sig_type=std_logic lab=VSS}
T {trips once the replica reaches its reference} 2070 520 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 680 0 0 {name=MP_KICK
l=2u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1940 650 0 1 {name=l99 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 1900 680 0 0 {name=l100 sig_type=std_logic lab=enable_n}
C {lab_pin.sym} 1940 710 0 1 {name=l101 sig_type=std_logic lab=kick}
C {lab_pin.sym} 1940 680 0 1 {name=l102 sig_type=std_logic lab=VCC}
T {weak pull-up, about 10 uA} 2070 660 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 820 0 0 {name=MN_KICK
l=0.13u
w=20u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1940 790 0 1 {name=l103 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 1900 820 0 0 {name=l104 sig_type=std_logic lab=kick}
C {lab_pin.sym} 1940 850 0 1 {name=l105 sig_type=std_logic lab=VTAIL}
C {lab_pin.sym} 1940 820 0 1 {name=l106 sig_type=std_logic lab=VSS}
T {charges the tail gates, off once MN_DETECT trips} 2070 800 0 0 0.25 0.25 {}
T {VB} 2700 0 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2820 120 0 0 {name=MN_VX
l=0.13u
w=24u
ng=3
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2840 90 0 1 {name=l107 sig_type=std_logic lab=VB}
C {lab_pin.sym} 2800 120 0 0 {name=l108 sig_type=std_logic lab=vx_gate}
C {lab_pin.sym} 2840 150 0 1 {name=l109 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2840 120 0 1 {name=l110 sig_type=std_logic lab=VSS}
T {0.78 mA, V_x 20 mV at slow_cold with beta 800} 2970 100 0 0 0.25 0.25 {}
C {sg13g2_pr/rsil.sym} 2820 260 0 0 {name=R_X
w=4u
l=17.1u
model=rsil
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 2820 230 0 1 {name=l111 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 2820 290 0 1 {name=l112 sig_type=std_logic lab=VB}
T {32 ohm} 2970 240 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 2820 400 0 0 {name=C_VB
model=cap_cmim
w=80u
l=80u
m=1
spiceprefix=X}
C {lab_pin.sym} 2820 370 0 1 {name=l113 sig_type=std_logic lab=VB}
C {lab_pin.sym} 2820 430 0 1 {name=l114 sig_type=std_logic lab=VCC}
T {10 pF to VCC, bottom plate on VCC} 2970 380 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 2820 540 0 0 {name=C_VB_PLATE model=cparasitic C=960f spiceprefix=X}
C {lab_pin.sym} 2820 510 0 1 {name=l115 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 2820 570 0 1 {name=l116 sig_type=std_logic lab=VSS}
T {bottom plate} 2970 520 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 2820 680 0 0 {name=C_VB_WIRE model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 2820 650 0 1 {name=l117 sig_type=std_logic lab=VB}
C {lab_pin.sym} 2820 710 0 1 {name=l118 sig_type=std_logic lab=VSS}
T {VVAR} 3600 0 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 3720 120 0 0 {name=R_V
w=1u
l=37u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 3720 90 0 1 {name=l119 sig_type=std_logic lab=vvar_ref}
C {lab_pin.sym} 3720 150 0 1 {name=l120 sig_type=std_logic lab=VSS}
T {9.7 kohm at 55 uA} 3870 100 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3720 260 0 0 {name=MP_REPLICA
l=0.13u
w=40u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 3740 230 0 1 {name=l121 sig_type=std_logic lab=vvar_ref}
C {lab_pin.sym} 3700 260 0 0 {name=l122 sig_type=std_logic lab=sense_gate}
C {lab_pin.sym} 3740 290 0 1 {name=l123 sig_type=std_logic lab=sense_gate}
C {lab_pin.sym} 3740 260 0 1 {name=l124 sig_type=std_logic lab=vvar_ref}
T {50 uA} 3870 240 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3720 400 0 0 {name=MP_SENSE
l=0.13u
w=80u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 3740 370 0 1 {name=l125 sig_type=std_logic lab=VVAR}
C {lab_pin.sym} 3700 400 0 0 {name=l126 sig_type=std_logic lab=sense_gate}
C {lab_pin.sym} 3740 430 0 1 {name=l127 sig_type=std_logic lab=drive_gate}
C {lab_pin.sym} 3740 400 0 1 {name=l128 sig_type=std_logic lab=VVAR}
T {100 uA, replica density} 3870 380 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3720 540 0 0 {name=MP_SHIFT
l=0.2u
w=2.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 3740 510 0 1 {name=l129 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 3700 540 0 0 {name=l130 sig_type=std_logic lab=pmos_gate}
C {lab_pin.sym} 3740 570 0 1 {name=l131 sig_type=std_logic lab=pass_gate}
C {lab_pin.sym} 3740 540 0 1 {name=l132 sig_type=std_logic lab=VCC}
T {25 uA} 3870 520 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 3720 680 0 0 {name=R_SHIFT
w=1u
l=58u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 3720 650 0 1 {name=l133 sig_type=std_logic lab=pass_gate}
C {lab_pin.sym} 3720 710 0 1 {name=l134 sig_type=std_logic lab=drive_gate}
T {0.38 V shift keeps drive_gate below VVAR at fast_hot} 3870 660 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 3720 820 0 0 {name=C_SHIFT
model=cap_cmim
w=26u
l=26u
m=1
spiceprefix=X}
C {lab_pin.sym} 3720 790 0 1 {name=l135 sig_type=std_logic lab=pass_gate}
C {lab_pin.sym} 3720 850 0 1 {name=l136 sig_type=std_logic lab=drive_gate}
T {1 pF bypass} 3870 800 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 3720 960 0 0 {name=C_SHIFT_PLATE model=cparasitic C=100f spiceprefix=X}
C {lab_pin.sym} 3720 930 0 1 {name=l137 sig_type=std_logic lab=drive_gate}
C {lab_pin.sym} 3720 990 0 1 {name=l138 sig_type=std_logic lab=VSS}
T {bottom plate} 3870 940 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3720 1100 0 0 {name=MP_SUPPLY
l=0.13u
w=120u
ng=12
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 3740 1070 0 1 {name=l139 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 3700 1100 0 0 {name=l140 sig_type=std_logic lab=enable_n}
C {lab_pin.sym} 3740 1130 0 1 {name=l141 sig_type=std_logic lab=pass_source}
C {lab_pin.sym} 3740 1100 0 1 {name=l142 sig_type=std_logic lab=VCC}
T {opens the pass device while off} 3870 1080 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3720 1240 0 0 {name=MP_PASS
l=0.13u
w=120u
ng=12
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 3740 1210 0 1 {name=l143 sig_type=std_logic lab=pass_source}
C {lab_pin.sym} 3700 1240 0 0 {name=l144 sig_type=std_logic lab=pass_gate}
C {lab_pin.sym} 3740 1270 0 1 {name=l145 sig_type=std_logic lab=VVAR}
C {lab_pin.sym} 3740 1240 0 1 {name=l146 sig_type=std_logic lab=VCC}
T {mA of charge at start} 3870 1220 0 0 0.25 0.25 {}
C {sg13g2_pr/rsil.sym} 3720 1380 0 0 {name=R_DAMP
w=10u
l=60u
model=rsil
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 3720 1350 0 1 {name=l147 sig_type=std_logic lab=VVAR}
C {lab_pin.sym} 3720 1410 0 1 {name=l148 sig_type=std_logic lab=vvar_damp}
T {44 ohm, 60 degrees of phase margin} 3870 1360 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 3720 1520 0 0 {name=C_VVAR
model=cap_cmim
w=116u
l=116u
m=1
spiceprefix=X}
C {lab_pin.sym} 3720 1490 0 1 {name=l149 sig_type=std_logic lab=vvar_damp}
C {lab_pin.sym} 3720 1550 0 1 {name=l150 sig_type=std_logic lab=VSS}
T {20 pF, bottom plate on VSS} 3870 1500 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 3720 1660 0 0 {name=C_VVAR_WIRE model=cparasitic C=100f spiceprefix=X}
C {lab_pin.sym} 3720 1630 0 1 {name=l151 sig_type=std_logic lab=VVAR}
C {lab_pin.sym} 3720 1690 0 1 {name=l152 sig_type=std_logic lab=VSS}
T {Precharge delay} 4500 0 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 4620 120 0 0 {name=C_RAMP
model=cap_cmim
w=26u
l=26u
m=1
spiceprefix=X}
C {lab_pin.sym} 4620 90 0 1 {name=l153 sig_type=std_logic lab=ramp}
C {lab_pin.sym} 4620 150 0 1 {name=l154 sig_type=std_logic lab=VSS}
T {1 pF, 50 ns at 10 uA, bottom plate on VSS} 4770 100 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4620 260 0 0 {name=MN_DELAY_A
l=1u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 4640 230 0 1 {name=l155 sig_type=std_logic lab=delay_a}
C {lab_pin.sym} 4600 260 0 0 {name=l156 sig_type=std_logic lab=ramp}
C {lab_pin.sym} 4640 290 0 1 {name=l157 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4640 260 0 1 {name=l158 sig_type=std_logic lab=VSS}
T {long, slow input} 4770 240 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4620 400 0 0 {name=MP_DELAY_A
l=1u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 4640 370 0 1 {name=l159 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 4600 400 0 0 {name=l160 sig_type=std_logic lab=ramp}
C {lab_pin.sym} 4640 430 0 1 {name=l161 sig_type=std_logic lab=delay_a}
C {lab_pin.sym} 4640 400 0 1 {name=l162 sig_type=std_logic lab=VCC}
C {sg13g2_pr/sg13_lv_nmos.sym} 4620 540 0 0 {name=MN_DELAY_B
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 4640 510 0 1 {name=l163 sig_type=std_logic lab=delay_b}
C {lab_pin.sym} 4600 540 0 0 {name=l164 sig_type=std_logic lab=delay_a}
C {lab_pin.sym} 4640 570 0 1 {name=l165 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4640 540 0 1 {name=l166 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 4620 680 0 0 {name=MP_DELAY_B
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 4640 650 0 1 {name=l167 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 4600 680 0 0 {name=l168 sig_type=std_logic lab=delay_a}
C {lab_pin.sym} 4640 710 0 1 {name=l169 sig_type=std_logic lab=delay_b}
C {lab_pin.sym} 4640 680 0 1 {name=l170 sig_type=std_logic lab=VCC}
C {sg13g2_pr/sg13_lv_nmos.sym} 4620 820 0 0 {name=MN_PRE
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 4640 790 0 1 {name=l171 sig_type=std_logic lab=PRE}
C {lab_pin.sym} 4600 820 0 0 {name=l172 sig_type=std_logic lab=delay_b}
C {lab_pin.sym} 4640 850 0 1 {name=l173 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4640 820 0 1 {name=l174 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 4620 960 0 0 {name=MP_PRE
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 4640 930 0 1 {name=l175 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 4600 960 0 0 {name=l176 sig_type=std_logic lab=delay_b}
C {lab_pin.sym} 4640 990 0 1 {name=l177 sig_type=std_logic lab=PRE}
C {lab_pin.sym} 4640 960 0 1 {name=l178 sig_type=std_logic lab=VCC}
T {Tail current loop} 5400 0 0 0 0.4 0.4 {}
C {sg13g2_pr/npn13G2.sym} 5400 120 0 0 {name=Q_REPLICA
model="npn13G2 selft=0"
spiceprefix=X
Nx=5
}
C {lab_pin.sym} 5420 90 0 1 {name=l201 sig_type=std_logic lab=collector}
C {lab_pin.sym} 5380 120 0 0 {name=l202 sig_type=std_logic lab=replica_base}
C {lab_pin.sym} 5420 150 0 1 {name=l203 sig_type=std_logic lab=replica_degen}
C {lab_pin.sym} 5420 120 0 1 {name=l204 sig_type=std_logic lab=VSS}
T {one core side at 1/33 of the current; no self-heating, whose thermal node went NaN in mismatch samples} 5550 100 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5400 260 0 0 {name=MN_REPLICA
l=0.13u
w=60u
ng=6
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 5420 230 0 1 {name=l205 sig_type=std_logic lab=replica_emitter}
C {lab_pin.sym} 5380 260 0 0 {name=l206 sig_type=std_logic lab=VTAIL}
C {lab_pin.sym} 5420 290 0 1 {name=l207 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5420 260 0 1 {name=l208 sig_type=std_logic lab=VSS}
T {tail finger, 1.35 mA at 45 mA a tail} 5550 240 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5400 400 0 0 {name=MP_COLLECTOR
l=0.5u
w=480u
ng=48
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 5420 370 0 1 {name=l209 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 5380 400 0 0 {name=l210 sig_type=std_logic lab=collector}
C {lab_pin.sym} 5420 430 0 1 {name=l211 sig_type=std_logic lab=collector}
C {lab_pin.sym} 5420 400 0 1 {name=l212 sig_type=std_logic lab=VCC}
T {senses the replica collector; wide, so its low V_SG keeps the replica out of saturation (V_BC 0.5 V at tt, 0.7 V with 120 um)} 5550 380 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5400 540 0 0 {name=MP_COPY
l=0.5u
w=80u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 5420 510 0 1 {name=l213 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 5380 540 0 0 {name=l214 sig_type=std_logic lab=collector}
C {lab_pin.sym} 5420 570 0 1 {name=l215 sig_type=std_logic lab=difference}
C {lab_pin.sym} 5420 540 0 1 {name=l216 sig_type=std_logic lab=VCC}
T {1/6 copy, 225 uA} 5550 520 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5400 680 0 0 {name=MN_LOOP
l=0.5u
w=16.25u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 5420 650 0 1 {name=l217 sig_type=std_logic lab=difference}
C {lab_pin.sym} 5380 680 0 0 {name=l218 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 5420 710 0 1 {name=l219 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5420 680 0 1 {name=l220 sig_type=std_logic lab=VSS}
T {200 uA reference} 5550 660 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5400 820 0 0 {name=MN_DIFFERENCE
l=0.5u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 5420 790 0 1 {name=l221 sig_type=std_logic lab=difference}
C {lab_pin.sym} 5380 820 0 0 {name=l222 sig_type=std_logic lab=difference}
C {lab_pin.sym} 5420 850 0 1 {name=l223 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5420 820 0 1 {name=l224 sig_type=std_logic lab=VSS}
T {25 uA excess, IREF density} 5550 800 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5400 960 0 0 {name=MN_SINK
l=0.5u
w=8u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 5420 930 0 1 {name=l225 sig_type=std_logic lab=VTAIL}
C {lab_pin.sym} 5380 960 0 0 {name=l226 sig_type=std_logic lab=difference}
C {lab_pin.sym} 5420 990 0 1 {name=l227 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5420 960 0 1 {name=l228 sig_type=std_logic lab=VSS}
T {pulls VTAIL down, 4x excess} 5550 940 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5400 1100 0 0 {name=MP_VX_REF
l=0.2u
w=10u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 5420 1070 0 1 {name=l229 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 5380 1100 0 0 {name=l230 sig_type=std_logic lab=pmos_gate}
C {lab_pin.sym} 5420 1130 0 1 {name=l231 sig_type=std_logic lab=vx_gate}
C {lab_pin.sym} 5420 1100 0 1 {name=l232 sig_type=std_logic lab=VCC}
T {100 uA} 5550 1080 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5400 1240 0 0 {name=MN_VX_DIODE
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 5420 1210 0 1 {name=l233 sig_type=std_logic lab=vx_gate}
C {lab_pin.sym} 5380 1240 0 0 {name=l234 sig_type=std_logic lab=vx_gate}
C {lab_pin.sym} 5420 1270 0 1 {name=l235 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5420 1240 0 1 {name=l236 sig_type=std_logic lab=VSS}
T {old master density for MN_VX} 5550 1220 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5400 1380 0 0 {name=MN_OFF_DIFFERENCE
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 5420 1350 0 1 {name=l237 sig_type=std_logic lab=difference}
C {lab_pin.sym} 5380 1380 0 0 {name=l238 sig_type=std_logic lab=enable_n}
C {lab_pin.sym} 5420 1410 0 1 {name=l239 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5420 1380 0 1 {name=l240 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 5400 1520 0 0 {name=MN_OFF_VX
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 5420 1490 0 1 {name=l241 sig_type=std_logic lab=vx_gate}
C {lab_pin.sym} 5380 1520 0 0 {name=l242 sig_type=std_logic lab=enable_n}
C {lab_pin.sym} 5420 1550 0 1 {name=l243 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5420 1520 0 1 {name=l244 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 5400 1660 0 0 {name=MP_OFF_COLLECTOR
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 5420 1630 0 1 {name=l245 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 5380 1660 0 0 {name=l246 sig_type=std_logic lab=enable_on}
C {lab_pin.sym} 5420 1690 0 1 {name=l247 sig_type=std_logic lab=collector}
C {lab_pin.sym} 5420 1660 0 1 {name=l248 sig_type=std_logic lab=VCC}
C {sg13g2_pr/cap_cpara.sym} 5400 1800 0 0 {name=C_COLLECTOR_WIRE model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 5400 1770 0 1 {name=l249 sig_type=std_logic lab=collector}
C {lab_pin.sym} 5400 1830 0 1 {name=l250 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 5400 1940 0 0 {name=C_EMITTER_WIRE model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 5400 1910 0 1 {name=l251 sig_type=std_logic lab=replica_emitter}
C {lab_pin.sym} 5400 1970 0 1 {name=l252 sig_type=std_logic lab=VSS}
T {Replica base filter} 6300 0 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 6420 120 0 0 {name=R_REPLICA_BASE
w=1u
l=6.2u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 6420 90 0 0 {name=l901 sig_type=std_logic lab=VB}
C {lab_pin.sym} 6420 150 0 0 {name=l902 sig_type=std_logic lab=replica_base}
T {1.66 kohm, the core base feed drop at 1/33 of the current; with C_REPLICA_BASE it keeps the 10 GHz ripple of VB off the replica, whose self-heating stopped the time step} 6570 100 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 6420 260 0 0 {name=C_REPLICA_BASE
model=cap_cmim
w=20u
l=20u
m=1
spiceprefix=X}
C {lab_pin.sym} 6420 230 0 0 {name=l903 sig_type=std_logic lab=replica_base}
C {lab_pin.sym} 6420 290 0 0 {name=l904 sig_type=std_logic lab=VSS}
T {0.6 pF, 16 MHz with the resistor} 6570 240 0 0 0.25 0.25 {}
C {sg13g2_pr/rsil.sym} 6420 400 0 0 {name=R_REPLICA_EMITTER
w=10u
l=13u
model=rsil
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 6420 370 0 0 {name=l905 sig_type=std_logic lab=replica_degen}
C {lab_pin.sym} 6420 430 0 0 {name=l906 sig_type=std_logic lab=replica_emitter}
T {10 ohm: the chokes' 13.5 mV DC drop at 1/33 of the current; it also parts the replica's emitter from the stiff tail drain node, where the time step collapsed} 6570 380 0 0 0.25 0.25 {}
