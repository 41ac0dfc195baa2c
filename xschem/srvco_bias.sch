v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {# ----------------------------------------------------------------------
# srvco_bias.sch  bias mirror, VTAIL preset, loop and gate filter, references
# ----------------------------------------------------------------------} -40 -200 0 0 0.3 0.3 {font=monospace}
C {iopin.sym} 40 -80 0 0 {name=p0 lab=VCC}
C {iopin.sym} 160 -80 0 0 {name=p1 lab=VSS}
C {ipin.sym} 280 -80 0 0 {name=p2 lab=IREF}
C {ipin.sym} 400 -80 0 0 {name=p3 lab=EN}
C {opin.sym} 520 -80 0 0 {name=p4 lab=VB}
C {opin.sym} 640 -80 0 0 {name=p5 lab=VTAIL}
C {opin.sym} 760 -80 0 0 {name=p6 lab=VVAR}
C {opin.sym} 880 -80 0 0 {name=p7 lab=PRESET}
T {Enable} 0 0 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 100 0 0 {name=MN_EN_N
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 140 70 0 1 {name=l1 sig_type=std_logic lab=enable_n}
C {lab_pin.sym} 100 100 0 0 {name=l2 sig_type=std_logic lab=EN}
C {lab_pin.sym} 140 130 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 140 100 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 240 0 0 {name=MP_EN_N
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 140 270 0 1 {name=l5 sig_type=std_logic lab=enable_n}
C {lab_pin.sym} 100 240 0 0 {name=l6 sig_type=std_logic lab=EN}
C {lab_pin.sym} 140 210 0 1 {name=l7 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 140 240 0 1 {name=l8 sig_type=std_logic lab=VCC}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 380 0 0 {name=MN_EN_ON
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 140 350 0 1 {name=l9 sig_type=std_logic lab=enable_on}
C {lab_pin.sym} 100 380 0 0 {name=l10 sig_type=std_logic lab=enable_n}
C {lab_pin.sym} 140 410 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 140 380 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 520 0 0 {name=MP_EN_ON
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 140 550 0 1 {name=l13 sig_type=std_logic lab=enable_on}
C {lab_pin.sym} 100 520 0 0 {name=l14 sig_type=std_logic lab=enable_n}
C {lab_pin.sym} 140 490 0 1 {name=l15 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 140 520 0 1 {name=l16 sig_type=std_logic lab=VCC}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 660 0 0 {name=MN_OFF_TAIL
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 140 630 0 1 {name=l17 sig_type=std_logic lab=VTAIL}
C {lab_pin.sym} 100 660 0 0 {name=l18 sig_type=std_logic lab=enable_n}
C {lab_pin.sym} 140 690 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 140 660 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {tail gates off while disabled; small, since its leakage drops across the gate filter} 270 640 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 800 0 0 {name=MN_OFF_LOOP
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 140 770 0 1 {name=l21 sig_type=std_logic lab=vtail_loop}
C {lab_pin.sym} 100 800 0 0 {name=l22 sig_type=std_logic lab=enable_n}
C {lab_pin.sym} 140 830 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 140 800 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {loop node off while disabled} 270 780 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 940 0 0 {name=MP_OFF_GATE
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 140 970 0 1 {name=l25 sig_type=std_logic lab=pmos_gate}
C {lab_pin.sym} 100 940 0 0 {name=l26 sig_type=std_logic lab=enable_on}
C {lab_pin.sym} 140 910 0 1 {name=l27 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 140 940 0 1 {name=l28 sig_type=std_logic lab=VCC}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 1080 0 0 {name=MN_OFF_VVAR
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 140 1050 0 1 {name=l29 sig_type=std_logic lab=VVAR}
C {lab_pin.sym} 100 1080 0 0 {name=l30 sig_type=std_logic lab=enable_n}
C {lab_pin.sym} 140 1110 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 140 1080 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 1220 0 0 {name=MN_OFF_DIFFERENCE
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 140 1190 0 1 {name=l33 sig_type=std_logic lab=difference}
C {lab_pin.sym} 100 1220 0 0 {name=l34 sig_type=std_logic lab=enable_n}
C {lab_pin.sym} 140 1250 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 140 1220 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 1360 0 0 {name=MP_OFF_COLLECTOR
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 140 1390 0 1 {name=l37 sig_type=std_logic lab=collector}
C {lab_pin.sym} 100 1360 0 0 {name=l38 sig_type=std_logic lab=enable_on}
C {lab_pin.sym} 140 1330 0 1 {name=l39 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 140 1360 0 1 {name=l40 sig_type=std_logic lab=VCC}
T {Mirror} 900 0 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 100 0 0 {name=MN_REF
l=0.5u
w=8u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1040 70 0 1 {name=l41 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 1000 100 0 0 {name=l42 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 1040 130 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1040 100 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {100 uA; IREF stays on its diode while disabled, so the filtered reference needs no charging at EN} 1170 80 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 240 0 0 {name=MN_GATE
l=0.5u
w=16u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1040 210 0 1 {name=l45 sig_type=std_logic lab=gate_switch}
C {lab_pin.sym} 1000 240 0 0 {name=l46 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 1040 270 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1040 240 0 1 {name=l48 sig_type=std_logic lab=VSS}
T {200 uA: the loop pull-up mirror (1.5x in MP_TAIL)} 1170 220 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 380 0 0 {name=MN_GATE_EN
l=0.13u
w=40u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1040 350 0 1 {name=l49 sig_type=std_logic lab=pmos_gate}
C {lab_pin.sym} 1000 380 0 0 {name=l50 sig_type=std_logic lab=enable_on}
C {lab_pin.sym} 1040 410 0 1 {name=l51 sig_type=std_logic lab=gate_switch}
C {lab_pin.sym} 1040 380 0 1 {name=l52 sig_type=std_logic lab=VSS}
T {opens the 200 uA while disabled; wide, about 10 mV at 200 uA} 1170 360 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 520 0 0 {name=MP_DIODE
l=0.2u
w=20u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1040 550 0 1 {name=l53 sig_type=std_logic lab=pmos_gate}
C {lab_pin.sym} 1000 520 0 0 {name=l54 sig_type=std_logic lab=pmos_gate}
C {lab_pin.sym} 1040 490 0 1 {name=l55 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 1040 520 0 1 {name=l56 sig_type=std_logic lab=VCC}
T {200 uA} 1170 500 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1020 660 0 0 {name=C_IREF_WIRE
model=cparasitic
C=50f
spiceprefix=X}
C {lab_pin.sym} 1020 630 0 0 {name=l57 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 1020 690 0 0 {name=l58 sig_type=std_logic lab=VSS}
T {Filtered reference} 1800 0 0 0 0.4 0.4 {}
C {sg13g2_pr/rhigh.sym} 1920 100 0 0 {name=R_FILTER_1
w=0.5u
l=23u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1920 70 0 0 {name=l59 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 1920 130 0 0 {name=l60 sig_type=std_logic lab=filter_1}
T {1.2 Mohm in 16 pieces, so .noise sees its spread capacitance} 2070 80 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 1920 240 0 0 {name=R_FILTER_2
w=0.5u
l=23u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1920 210 0 0 {name=l61 sig_type=std_logic lab=filter_1}
C {lab_pin.sym} 1920 270 0 0 {name=l62 sig_type=std_logic lab=filter_2}
C {sg13g2_pr/rhigh.sym} 1920 380 0 0 {name=R_FILTER_3
w=0.5u
l=23u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1920 350 0 0 {name=l63 sig_type=std_logic lab=filter_2}
C {lab_pin.sym} 1920 410 0 0 {name=l64 sig_type=std_logic lab=filter_3}
C {sg13g2_pr/rhigh.sym} 1920 520 0 0 {name=R_FILTER_4
w=0.5u
l=23u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1920 490 0 0 {name=l65 sig_type=std_logic lab=filter_3}
C {lab_pin.sym} 1920 550 0 0 {name=l66 sig_type=std_logic lab=filter_4}
C {sg13g2_pr/rhigh.sym} 1920 660 0 0 {name=R_FILTER_5
w=0.5u
l=23u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1920 630 0 0 {name=l67 sig_type=std_logic lab=filter_4}
C {lab_pin.sym} 1920 690 0 0 {name=l68 sig_type=std_logic lab=filter_5}
C {sg13g2_pr/rhigh.sym} 1920 800 0 0 {name=R_FILTER_6
w=0.5u
l=23u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1920 770 0 0 {name=l69 sig_type=std_logic lab=filter_5}
C {lab_pin.sym} 1920 830 0 0 {name=l70 sig_type=std_logic lab=filter_6}
C {sg13g2_pr/rhigh.sym} 1920 940 0 0 {name=R_FILTER_7
w=0.5u
l=23u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1920 910 0 0 {name=l71 sig_type=std_logic lab=filter_6}
C {lab_pin.sym} 1920 970 0 0 {name=l72 sig_type=std_logic lab=filter_7}
C {sg13g2_pr/rhigh.sym} 1920 1080 0 0 {name=R_FILTER_8
w=0.5u
l=23u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1920 1050 0 0 {name=l73 sig_type=std_logic lab=filter_7}
C {lab_pin.sym} 1920 1110 0 0 {name=l74 sig_type=std_logic lab=filter_8}
C {sg13g2_pr/rhigh.sym} 1920 1220 0 0 {name=R_FILTER_9
w=0.5u
l=23u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1920 1190 0 0 {name=l75 sig_type=std_logic lab=filter_8}
C {lab_pin.sym} 1920 1250 0 0 {name=l76 sig_type=std_logic lab=filter_9}
C {sg13g2_pr/rhigh.sym} 1920 1360 0 0 {name=R_FILTER_10
w=0.5u
l=23u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1920 1330 0 0 {name=l77 sig_type=std_logic lab=filter_9}
C {lab_pin.sym} 1920 1390 0 0 {name=l78 sig_type=std_logic lab=filter_10}
C {sg13g2_pr/rhigh.sym} 1920 1500 0 0 {name=R_FILTER_11
w=0.5u
l=23u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1920 1470 0 0 {name=l79 sig_type=std_logic lab=filter_10}
C {lab_pin.sym} 1920 1530 0 0 {name=l80 sig_type=std_logic lab=filter_11}
C {sg13g2_pr/rhigh.sym} 1920 1640 0 0 {name=R_FILTER_12
w=0.5u
l=23u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1920 1610 0 0 {name=l81 sig_type=std_logic lab=filter_11}
C {lab_pin.sym} 1920 1670 0 0 {name=l82 sig_type=std_logic lab=filter_12}
C {sg13g2_pr/rhigh.sym} 1920 1780 0 0 {name=R_FILTER_13
w=0.5u
l=23u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1920 1750 0 0 {name=l83 sig_type=std_logic lab=filter_12}
C {lab_pin.sym} 1920 1810 0 0 {name=l84 sig_type=std_logic lab=filter_13}
C {sg13g2_pr/rhigh.sym} 1920 1920 0 0 {name=R_FILTER_14
w=0.5u
l=23u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1920 1890 0 0 {name=l85 sig_type=std_logic lab=filter_13}
C {lab_pin.sym} 1920 1950 0 0 {name=l86 sig_type=std_logic lab=filter_14}
C {sg13g2_pr/rhigh.sym} 1920 2060 0 0 {name=R_FILTER_15
w=0.5u
l=23u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1920 2030 0 0 {name=l87 sig_type=std_logic lab=filter_14}
C {lab_pin.sym} 1920 2090 0 0 {name=l88 sig_type=std_logic lab=filter_15}
C {sg13g2_pr/rhigh.sym} 1920 2200 0 0 {name=R_FILTER_16
w=0.5u
l=23u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1920 2170 0 0 {name=l89 sig_type=std_logic lab=filter_15}
C {lab_pin.sym} 1920 2230 0 0 {name=l90 sig_type=std_logic lab=iref_quiet}
C {sg13g2_pr/cap_cmim.sym} 1920 2340 0 0 {name=C_FILTER
model=cap_cmim
w=113u
l=113u
m=1
spiceprefix=X}
C {lab_pin.sym} 1920 2310 0 0 {name=l91 sig_type=std_logic lab=iref_quiet}
C {lab_pin.sym} 1920 2370 0 0 {name=l92 sig_type=std_logic lab=VSS}
T {19 pF, 7 kHz with the line: IREF noise at 1 MHz down 43 dB on both references} 2070 2320 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 2480 0 0 {name=MN_FILTER_SHORT
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1940 2450 0 1 {name=l93 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 1900 2480 0 0 {name=l94 sig_type=std_logic lab=PRE}
C {lab_pin.sym} 1940 2510 0 1 {name=l95 sig_type=std_logic lab=iref_quiet}
C {lab_pin.sym} 1940 2480 0 1 {name=l96 sig_type=std_logic lab=VSS}
T {shorts the line until PRE falls; IREF is alive while disabled, so the capacitor is already charged at EN} 2070 2460 0 0 0.25 0.25 {}
T {One-shot preset} 2700 0 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 2820 100 0 0 {name=R_SHOT
w=0.5u
l=16u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 2820 70 0 0 {name=l97 sig_type=std_logic lab=enable_on}
C {lab_pin.sym} 2820 130 0 0 {name=l98 sig_type=std_logic lab=shot_rc}
T {about 9 kohm into 0.5 pF: the preset ends 3.7 to 6.1 ns after EN (bias_start)} 2970 80 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 2820 240 0 0 {name=C_SHOT
model=cap_cmim
w=18u
l=18u
m=1
spiceprefix=X}
C {lab_pin.sym} 2820 210 0 0 {name=l99 sig_type=std_logic lab=shot_rc}
C {lab_pin.sym} 2820 270 0 0 {name=l100 sig_type=std_logic lab=VSS}
T {resistor-fed, so its node is fixed in the DC solution} 2970 220 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2820 380 0 0 {name=MN_SHOT_N
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2840 350 0 1 {name=l101 sig_type=std_logic lab=shot_n}
C {lab_pin.sym} 2800 380 0 0 {name=l102 sig_type=std_logic lab=shot_rc}
C {lab_pin.sym} 2840 410 0 1 {name=l103 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2840 380 0 1 {name=l104 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2820 520 0 0 {name=MP_SHOT_N
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2840 550 0 1 {name=l105 sig_type=std_logic lab=shot_n}
C {lab_pin.sym} 2800 520 0 0 {name=l106 sig_type=std_logic lab=shot_rc}
C {lab_pin.sym} 2840 490 0 1 {name=l107 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 2840 520 0 1 {name=l108 sig_type=std_logic lab=VCC}
C {sg13g2_pr/sg13_lv_nmos.sym} 2820 660 0 0 {name=MN_NAND_A
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2840 630 0 1 {name=l109 sig_type=std_logic lab=preset_n}
C {lab_pin.sym} 2800 660 0 0 {name=l110 sig_type=std_logic lab=enable_on}
C {lab_pin.sym} 2840 690 0 1 {name=l111 sig_type=std_logic lab=nand_mid}
C {lab_pin.sym} 2840 660 0 1 {name=l112 sig_type=std_logic lab=VSS}
T {preset = EN and not shot_rc; PRESET also drives the bank's plate precharge} 2970 640 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2820 800 0 0 {name=MN_NAND_B
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2840 770 0 1 {name=l113 sig_type=std_logic lab=nand_mid}
C {lab_pin.sym} 2800 800 0 0 {name=l114 sig_type=std_logic lab=shot_n}
C {lab_pin.sym} 2840 830 0 1 {name=l115 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2840 800 0 1 {name=l116 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2820 940 0 0 {name=MP_NAND_A
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2840 970 0 1 {name=l117 sig_type=std_logic lab=preset_n}
C {lab_pin.sym} 2800 940 0 0 {name=l118 sig_type=std_logic lab=enable_on}
C {lab_pin.sym} 2840 910 0 1 {name=l119 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 2840 940 0 1 {name=l120 sig_type=std_logic lab=VCC}
C {sg13g2_pr/sg13_lv_pmos.sym} 2820 1080 0 0 {name=MP_NAND_B
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2840 1110 0 1 {name=l121 sig_type=std_logic lab=preset_n}
C {lab_pin.sym} 2800 1080 0 0 {name=l122 sig_type=std_logic lab=shot_n}
C {lab_pin.sym} 2840 1050 0 1 {name=l123 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 2840 1080 0 1 {name=l124 sig_type=std_logic lab=VCC}
C {sg13g2_pr/sg13_lv_nmos.sym} 2820 1220 0 0 {name=MN_PRESET
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2840 1190 0 1 {name=l125 sig_type=std_logic lab=PRESET}
C {lab_pin.sym} 2800 1220 0 0 {name=l126 sig_type=std_logic lab=preset_n}
C {lab_pin.sym} 2840 1250 0 1 {name=l127 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2840 1220 0 1 {name=l128 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2820 1360 0 0 {name=MP_PRESET
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2840 1390 0 1 {name=l129 sig_type=std_logic lab=PRESET}
C {lab_pin.sym} 2800 1360 0 0 {name=l130 sig_type=std_logic lab=preset_n}
C {lab_pin.sym} 2840 1330 0 1 {name=l131 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 2840 1360 0 1 {name=l132 sig_type=std_logic lab=VCC}
T {VTAIL master} 3600 0 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3720 100 0 0 {name=MN_PRESET_REF
l=0.5u
w=160u
ng=16
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3740 70 0 1 {name=l133 sig_type=std_logic lab=preset_switch}
C {lab_pin.sym} 3700 100 0 0 {name=l134 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 3740 130 0 1 {name=l135 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3740 100 0 1 {name=l136 sig_type=std_logic lab=VSS}
T {2 mA, 20x IREF} 3870 80 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3720 240 0 0 {name=MN_PRESET_SW
l=0.13u
w=40u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3740 210 0 1 {name=l137 sig_type=std_logic lab=preset_diode}
C {lab_pin.sym} 3700 240 0 0 {name=l138 sig_type=std_logic lab=PRESET}
C {lab_pin.sym} 3740 270 0 1 {name=l139 sig_type=std_logic lab=preset_switch}
C {lab_pin.sym} 3740 240 0 1 {name=l140 sig_type=std_logic lab=VSS}
T {on during the preset only} 3870 220 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3720 380 0 0 {name=MP_PRESET_DIODE
l=0.2u
w=200u
ng=20
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 3740 410 0 1 {name=l141 sig_type=std_logic lab=preset_diode}
C {lab_pin.sym} 3700 380 0 0 {name=l142 sig_type=std_logic lab=preset_diode}
C {lab_pin.sym} 3740 350 0 1 {name=l143 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 3740 380 0 1 {name=l144 sig_type=std_logic lab=VCC}
T {10 uA/um, as MP_DIODE} 3870 360 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3720 520 0 0 {name=MP_PRESET_OFF
l=0.13u
w=40u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 3740 550 0 1 {name=l145 sig_type=std_logic lab=preset_diode}
C {lab_pin.sym} 3700 520 0 0 {name=l146 sig_type=std_logic lab=PRESET}
C {lab_pin.sym} 3740 490 0 1 {name=l147 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 3740 520 0 1 {name=l148 sig_type=std_logic lab=VCC}
T {holds the feeds off by their gates, so no node floats outside the preset; wide, so the feed stops with the master} 3870 500 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3720 660 0 0 {name=MP_FEED
l=0.2u
w=1200u
ng=120
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 3740 690 0 1 {name=l149 sig_type=std_logic lab=vtail_loop}
C {lab_pin.sym} 3700 660 0 0 {name=l150 sig_type=std_logic lab=preset_diode}
C {lab_pin.sym} 3740 630 0 1 {name=l151 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 3740 660 0 1 {name=l152 sig_type=std_logic lab=VCC}
T {12 mA into the loop node and through the gate short: 55 pF of gate filter and tail gate to 0.6 V in about 3 ns} 3870 640 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3720 800 0 0 {name=MN_MASTER
l=0.13u
w=880u
ng=83
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3740 770 0 1 {name=l153 sig_type=std_logic lab=master_drain}
C {lab_pin.sym} 3700 800 0 0 {name=l154 sig_type=std_logic lab=VTAIL}
C {lab_pin.sym} 3740 830 0 1 {name=l155 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3740 800 0 1 {name=l156 sig_type=std_logic lab=VSS}
T {gate on the tails side of the short; tail fingers at 12 mA, set for 100 to 103 % at fast_hot at the end of the preset, where a high preset overshoots} 3870 780 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3720 940 0 0 {name=MN_CASCODE
l=0.13u
w=1200u
ng=120
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3740 910 0 1 {name=l157 sig_type=std_logic lab=vtail_loop}
C {lab_pin.sym} 3700 940 0 0 {name=l158 sig_type=std_logic lab=level}
C {lab_pin.sym} 3740 970 0 1 {name=l159 sig_type=std_logic lab=master_drain}
C {lab_pin.sym} 3740 940 0 1 {name=l160 sig_type=std_logic lab=VSS}
T {closes the master as a diode and holds its drain at the replica emitter, the tails V_DS} 3870 920 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3720 1080 0 0 {name=MP_LEVEL_FEED
l=0.2u
w=15u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 3740 1110 0 1 {name=l161 sig_type=std_logic lab=level}
C {lab_pin.sym} 3700 1080 0 0 {name=l162 sig_type=std_logic lab=preset_diode}
C {lab_pin.sym} 3740 1050 0 1 {name=l163 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 3740 1080 0 1 {name=l164 sig_type=std_logic lab=VCC}
T {about 0.15 mA, the cascode density; widened for its lower V_SD} 3870 1060 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3720 1220 0 0 {name=MN_LEVEL
l=0.13u
w=10u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3740 1190 0 1 {name=l165 sig_type=std_logic lab=level}
C {lab_pin.sym} 3700 1220 0 0 {name=l166 sig_type=std_logic lab=level}
C {lab_pin.sym} 3740 1250 0 1 {name=l167 sig_type=std_logic lab=replica_emitter}
C {lab_pin.sym} 3740 1220 0 1 {name=l168 sig_type=std_logic lab=VSS}
T {one V_GS above the replica emitter; its current is taken from the replica, so it is kept small} 3870 1200 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3720 1360 0 0 {name=MN_LEVEL_OFF
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3740 1330 0 1 {name=l169 sig_type=std_logic lab=level}
C {lab_pin.sym} 3700 1360 0 0 {name=l170 sig_type=std_logic lab=preset_n}
C {lab_pin.sym} 3740 1390 0 1 {name=l171 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3740 1360 0 1 {name=l172 sig_type=std_logic lab=VSS}
T {cascode off after the preset; 1 um left the master sinking 2 ns after the feed and dipped the tails to 40 %, 8 um cut it before the feed and pushed them 20 % over} 3870 1340 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3720 1500 0 0 {name=MN_DRAIN_OFF
l=0.13u
w=8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3740 1470 0 1 {name=l173 sig_type=std_logic lab=master_drain}
C {lab_pin.sym} 3700 1500 0 0 {name=l174 sig_type=std_logic lab=preset_n}
C {lab_pin.sym} 3740 1530 0 1 {name=l175 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3740 1500 0 1 {name=l176 sig_type=std_logic lab=VSS}
T {master drain held at VSS after the preset: no current} 3870 1480 0 0 0.25 0.25 {}
T {Tail current loop} 4500 0 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 4620 100 0 0 {name=R_REPLICA_BASE
w=1u
l=6.2u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 4620 70 0 0 {name=l177 sig_type=std_logic lab=VB}
C {lab_pin.sym} 4620 130 0 0 {name=l178 sig_type=std_logic lab=replica_base}
T {1.66 kohm, the core base feed drop at 1/33 of the current; with C_REPLICA_BASE it keeps the 10 GHz ripple of VB off the replica, whose self-heating stopped the time step} 4770 80 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 4620 240 0 0 {name=C_REPLICA_BASE
model=cap_cmim
w=20u
l=20u
m=1
spiceprefix=X}
C {lab_pin.sym} 4620 210 0 0 {name=l179 sig_type=std_logic lab=replica_base}
C {lab_pin.sym} 4620 270 0 0 {name=l180 sig_type=std_logic lab=VSS}
T {0.6 pF, 16 MHz with the resistor} 4770 220 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 4620 380 0 0 {name=Q_REPLICA
model="npn13G2 selft=0"
spiceprefix=X
Nx=5
}
C {lab_pin.sym} 4640 350 0 1 {name=l181 sig_type=std_logic lab=collector}
C {lab_pin.sym} 4600 380 0 0 {name=l182 sig_type=std_logic lab=replica_base}
C {lab_pin.sym} 4640 410 0 1 {name=l183 sig_type=std_logic lab=replica_degen}
C {lab_pin.sym} 4640 380 0 1 {name=l184 sig_type=std_logic lab=VSS}
T {one core side at 1/33 of the current; no self-heating, whose thermal node went NaN in mismatch samples} 4770 360 0 0 0.25 0.25 {}
C {sg13g2_pr/rsil.sym} 4620 520 0 0 {name=R_REPLICA_EMITTER
w=10u
l=13u
model=rsil
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 4620 490 0 0 {name=l185 sig_type=std_logic lab=replica_degen}
C {lab_pin.sym} 4620 550 0 0 {name=l186 sig_type=std_logic lab=replica_emitter}
T {10 ohm: the chokes' 13.5 mV DC drop at 1/33 of the current; it also parts the replica's emitter from the stiff tail drain node, where the time step collapsed} 4770 500 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4620 660 0 0 {name=MN_REPLICA
l=0.13u
w=60u
ng=6
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 4640 630 0 1 {name=l187 sig_type=std_logic lab=replica_emitter}
C {lab_pin.sym} 4600 660 0 0 {name=l188 sig_type=std_logic lab=vtail_loop}
C {lab_pin.sym} 4640 690 0 1 {name=l189 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4640 660 0 1 {name=l190 sig_type=std_logic lab=VSS}
T {tail fingers, 1.3 mA at 44 mA a tail} 4770 640 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4620 800 0 0 {name=MP_COLLECTOR
l=0.5u
w=480u
ng=48
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 4640 830 0 1 {name=l191 sig_type=std_logic lab=collector}
C {lab_pin.sym} 4600 800 0 0 {name=l192 sig_type=std_logic lab=collector}
C {lab_pin.sym} 4640 770 0 1 {name=l193 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 4640 800 0 1 {name=l194 sig_type=std_logic lab=VCC}
T {senses the replica collector; wide, so its low V_SG keeps the replica out of saturation (V_BC 0.5 V at tt, 0.7 V with 120 um); L 0.2 um settled faster but spread the tails 43 to 46.5 mA over the corners} 4770 780 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4620 940 0 0 {name=MP_COPY
l=0.5u
w=80u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 4640 970 0 1 {name=l195 sig_type=std_logic lab=difference}
C {lab_pin.sym} 4600 940 0 0 {name=l196 sig_type=std_logic lab=collector}
C {lab_pin.sym} 4640 910 0 1 {name=l197 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 4640 940 0 1 {name=l198 sig_type=std_logic lab=VCC}
T {1/6 copy, about 210 uA} 4770 920 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4620 1080 0 0 {name=MN_LOOP
l=0.5u
w=16.3u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 4640 1050 0 1 {name=l199 sig_type=std_logic lab=difference}
C {lab_pin.sym} 4600 1080 0 0 {name=l200 sig_type=std_logic lab=iref_quiet}
C {lab_pin.sym} 4640 1110 0 1 {name=l201 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4640 1080 0 1 {name=l202 sig_type=std_logic lab=VSS}
T {about 192 uA reference from the filtered IREF; sets the tails at 43 mA at tt with the gate filter drop} 4770 1060 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4620 1220 0 0 {name=MN_DIFFERENCE
l=0.5u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 4640 1190 0 1 {name=l203 sig_type=std_logic lab=difference}
C {lab_pin.sym} 4600 1220 0 0 {name=l204 sig_type=std_logic lab=difference}
C {lab_pin.sym} 4640 1250 0 1 {name=l205 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4640 1220 0 1 {name=l206 sig_type=std_logic lab=VSS}
T {25 uA excess, IREF density} 4770 1200 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4620 1360 0 0 {name=MN_SINK
l=0.5u
w=24u
ng=6
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 4640 1330 0 1 {name=l207 sig_type=std_logic lab=vtail_loop}
C {lab_pin.sym} 4600 1360 0 0 {name=l208 sig_type=std_logic lab=difference}
C {lab_pin.sym} 4640 1390 0 1 {name=l209 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4640 1360 0 1 {name=l210 sig_type=std_logic lab=VSS}
T {pulls VTAIL down, 12x the difference current} 4770 1340 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4620 1500 0 0 {name=MP_TAIL
l=0.2u
w=30u
ng=3
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 4640 1530 0 1 {name=l211 sig_type=std_logic lab=vtail_loop}
C {lab_pin.sym} 4600 1500 0 0 {name=l212 sig_type=std_logic lab=pmos_gate}
C {lab_pin.sym} 4640 1470 0 1 {name=l213 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 4640 1500 0 1 {name=l214 sig_type=std_logic lab=VCC}
T {300 uA pull-up, loop output: it charges the gate filter after the preset (100 uA left the tank amplitude creeping 15 % from 22 to 40 ns at slow_cold, 200 uA 1.7 % in the last 10 ns)} 4770 1480 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 4620 1640 0 0 {name=C_TAIL
model=cap_cmim
w=100u
l=100u
m=1
spiceprefix=X}
C {lab_pin.sym} 4620 1610 0 0 {name=l215 sig_type=std_logic lab=vtail_loop}
C {lab_pin.sym} 4620 1670 0 0 {name=l216 sig_type=std_logic lab=VSS}
T {15 pF, bottom plate on VSS: the loop load after PRE opens the gate short; with the 300 uA pull-up and 12x sink, 9.6 pF left 40 to 45 degrees (4 pF gave 37 with 100 uA)} 4770 1620 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 4620 1780 0 0 {name=C_TAIL_WIRE
model=cparasitic
C=100f
spiceprefix=X}
C {lab_pin.sym} 4620 1750 0 0 {name=l217 sig_type=std_logic lab=vtail_loop}
C {lab_pin.sym} 4620 1810 0 0 {name=l218 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 4620 1920 0 0 {name=C_COLLECTOR_WIRE
model=cparasitic
C=30f
spiceprefix=X}
C {lab_pin.sym} 4620 1890 0 0 {name=l219 sig_type=std_logic lab=collector}
C {lab_pin.sym} 4620 1950 0 0 {name=l220 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 4620 2060 0 0 {name=C_EMITTER_WIRE
model=cparasitic
C=20f
spiceprefix=X}
C {lab_pin.sym} 4620 2030 0 0 {name=l221 sig_type=std_logic lab=replica_emitter}
C {lab_pin.sym} 4620 2090 0 0 {name=l222 sig_type=std_logic lab=VSS}
T {VB} 5400 0 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5520 100 0 0 {name=MN_VX
l=0.5u
w=96u
ng=12
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 5540 70 0 1 {name=l223 sig_type=std_logic lab=vx_drain}
C {lab_pin.sym} 5500 100 0 0 {name=l224 sig_type=std_logic lab=iref_quiet}
C {lab_pin.sym} 5540 130 0 1 {name=l225 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5540 100 0 1 {name=l226 sig_type=std_logic lab=VSS}
T {1.2 mA from the filtered IREF, 12x its density} 5670 80 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5520 240 0 0 {name=MN_VX_EN
l=0.13u
w=80u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 5540 210 0 1 {name=l227 sig_type=std_logic lab=VB}
C {lab_pin.sym} 5500 240 0 0 {name=l228 sig_type=std_logic lab=enable_on}
C {lab_pin.sym} 5540 270 0 1 {name=l229 sig_type=std_logic lab=vx_drain}
C {lab_pin.sym} 5540 240 0 1 {name=l230 sig_type=std_logic lab=VSS}
T {opens the sink while disabled, since IREF stays alive} 5670 220 0 0 0.25 0.25 {}
C {sg13g2_pr/rsil.sym} 5520 380 0 0 {name=R_X
w=8u
l=17.1u
model=rsil
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 5520 350 0 0 {name=l231 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 5520 410 0 0 {name=l232 sig_type=std_logic lab=VB}
T {16 ohm: half, with twice the sink current, for half the thermal noise at VB} 5670 360 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 5520 520 0 0 {name=C_VB
model=cap_cmim
w=80u
l=80u
m=1
spiceprefix=X}
C {lab_pin.sym} 5520 490 0 0 {name=l233 sig_type=std_logic lab=VB}
C {lab_pin.sym} 5520 550 0 0 {name=l234 sig_type=std_logic lab=VCC}
T {10 pF to VCC, bottom plate on VCC} 5670 500 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 5520 660 0 0 {name=C_VB_PLATE
model=cparasitic
C=960f
spiceprefix=X}
C {lab_pin.sym} 5520 630 0 0 {name=l235 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 5520 690 0 0 {name=l236 sig_type=std_logic lab=VSS}
T {bottom plate} 5670 640 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 5520 800 0 0 {name=C_VB_WIRE
model=cparasitic
C=50f
spiceprefix=X}
C {lab_pin.sym} 5520 770 0 0 {name=l237 sig_type=std_logic lab=VB}
C {lab_pin.sym} 5520 830 0 0 {name=l238 sig_type=std_logic lab=VSS}
T {VVAR} 6300 0 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6420 100 0 0 {name=MN_VVAR_REF
l=0.5u
w=8u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 6440 70 0 1 {name=l239 sig_type=std_logic lab=vvar_sink}
C {lab_pin.sym} 6400 100 0 0 {name=l240 sig_type=std_logic lab=iref_quiet}
C {lab_pin.sym} 6440 130 0 1 {name=l241 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 6440 100 0 1 {name=l242 sig_type=std_logic lab=VSS}
T {100 uA from the filtered IREF, not VCC: the plate reference follows neither supply nor IREF noise} 6570 80 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6420 240 0 0 {name=MN_VVAR_EN
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 6440 210 0 1 {name=l243 sig_type=std_logic lab=vvar_gate}
C {lab_pin.sym} 6400 240 0 0 {name=l244 sig_type=std_logic lab=enable_on}
C {lab_pin.sym} 6440 270 0 1 {name=l245 sig_type=std_logic lab=vvar_sink}
C {lab_pin.sym} 6440 240 0 1 {name=l246 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 6420 380 0 0 {name=MP_VVAR_DIODE
l=1u
w=10u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 6440 410 0 1 {name=l247 sig_type=std_logic lab=vvar_gate}
C {lab_pin.sym} 6400 380 0 0 {name=l248 sig_type=std_logic lab=vvar_gate}
C {lab_pin.sym} 6440 350 0 1 {name=l249 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 6440 380 0 1 {name=l250 sig_type=std_logic lab=VCC}
T {1 um: low output conductance for the supply slope} 6570 360 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6420 520 0 0 {name=MP_VVAR_OFF
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 6440 550 0 1 {name=l251 sig_type=std_logic lab=vvar_gate}
C {lab_pin.sym} 6400 520 0 0 {name=l252 sig_type=std_logic lab=enable_on}
C {lab_pin.sym} 6440 490 0 1 {name=l253 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 6440 520 0 1 {name=l254 sig_type=std_logic lab=VCC}
C {sg13g2_pr/sg13_lv_pmos.sym} 6420 660 0 0 {name=MP_VVAR_COPY
l=1u
w=10u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 6440 690 0 1 {name=l255 sig_type=std_logic lab=VVAR}
C {lab_pin.sym} 6400 660 0 0 {name=l256 sig_type=std_logic lab=vvar_gate}
C {lab_pin.sym} 6440 630 0 1 {name=l257 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 6440 660 0 1 {name=l258 sig_type=std_logic lab=VCC}
C {sg13g2_pr/rppd.sym} 6420 800 0 0 {name=R_VVAR
w=1u
l=24.7u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 6420 770 0 0 {name=l259 sig_type=std_logic lab=VVAR}
C {lab_pin.sym} 6420 830 0 0 {name=l260 sig_type=std_logic lab=VSS}
T {about 6 kohm at 100 uA: 0.6 V. The plates see it through 10 Mohm lines, so no filter capacitor; it settles in ns} 6570 780 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 6420 940 0 0 {name=C_VVAR_WIRE
model=cparasitic
C=100f
spiceprefix=X}
C {lab_pin.sym} 6420 910 0 0 {name=l261 sig_type=std_logic lab=VVAR}
C {lab_pin.sym} 6420 970 0 0 {name=l262 sig_type=std_logic lab=VSS}
T {Precharge delay} 7200 0 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 7320 100 0 0 {name=R_RAMP
w=0.5u
l=170u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 7320 70 0 0 {name=l263 sig_type=std_logic lab=enable_on}
C {lab_pin.sym} 7320 130 0 0 {name=l264 sig_type=std_logic lab=ramp}
T {about 90 kohm into 1 pF: PRE falls 44 to 68 ns after EN (bias_start); a resistor, not a current source, so the ramp node is fixed in the DC solution} 7470 80 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 7320 240 0 0 {name=C_RAMP
model=cap_cmim
w=26u
l=26u
m=1
spiceprefix=X}
C {lab_pin.sym} 7320 210 0 0 {name=l265 sig_type=std_logic lab=ramp}
C {lab_pin.sym} 7320 270 0 0 {name=l266 sig_type=std_logic lab=VSS}
T {1 pF, bottom plate on VSS} 7470 220 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 7320 380 0 0 {name=MN_DELAY_A
l=1u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 7340 350 0 1 {name=l267 sig_type=std_logic lab=delay_a}
C {lab_pin.sym} 7300 380 0 0 {name=l268 sig_type=std_logic lab=ramp}
C {lab_pin.sym} 7340 410 0 1 {name=l269 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 7340 380 0 1 {name=l270 sig_type=std_logic lab=VSS}
T {long, slow input} 7470 360 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 7320 520 0 0 {name=MP_DELAY_A
l=1u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 7340 550 0 1 {name=l271 sig_type=std_logic lab=delay_a}
C {lab_pin.sym} 7300 520 0 0 {name=l272 sig_type=std_logic lab=ramp}
C {lab_pin.sym} 7340 490 0 1 {name=l273 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 7340 520 0 1 {name=l274 sig_type=std_logic lab=VCC}
C {sg13g2_pr/sg13_lv_nmos.sym} 7320 660 0 0 {name=MN_DELAY_B
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 7340 630 0 1 {name=l275 sig_type=std_logic lab=delay_b}
C {lab_pin.sym} 7300 660 0 0 {name=l276 sig_type=std_logic lab=delay_a}
C {lab_pin.sym} 7340 690 0 1 {name=l277 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 7340 660 0 1 {name=l278 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 7320 800 0 0 {name=MP_DELAY_B
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 7340 830 0 1 {name=l279 sig_type=std_logic lab=delay_b}
C {lab_pin.sym} 7300 800 0 0 {name=l280 sig_type=std_logic lab=delay_a}
C {lab_pin.sym} 7340 770 0 1 {name=l281 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 7340 800 0 1 {name=l282 sig_type=std_logic lab=VCC}
C {sg13g2_pr/sg13_lv_nmos.sym} 7320 940 0 0 {name=MN_PRE
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 7340 910 0 1 {name=l283 sig_type=std_logic lab=PRE}
C {lab_pin.sym} 7300 940 0 0 {name=l284 sig_type=std_logic lab=delay_b}
C {lab_pin.sym} 7340 970 0 1 {name=l285 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 7340 940 0 1 {name=l286 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 7320 1080 0 0 {name=MP_PRE
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 7340 1110 0 1 {name=l287 sig_type=std_logic lab=PRE}
C {lab_pin.sym} 7300 1080 0 0 {name=l288 sig_type=std_logic lab=delay_b}
C {lab_pin.sym} 7340 1050 0 1 {name=l289 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 7340 1080 0 1 {name=l290 sig_type=std_logic lab=VCC}
C {sg13g2_pr/sg13_lv_nmos.sym} 7320 1220 0 0 {name=MN_RAMP_CLEAR
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 7340 1190 0 1 {name=l_mn_ramp_clear_d sig_type=std_logic lab=ramp}
C {lab_pin.sym} 7300 1220 0 0 {name=l_mn_ramp_clear_g sig_type=std_logic lab=enable_n}
C {lab_pin.sym} 7340 1250 0 1 {name=l_mn_ramp_clear_s sig_type=std_logic lab=VSS}
C {lab_pin.sym} 7340 1220 0 1 {name=l_mn_ramp_clear_b sig_type=std_logic lab=VSS}
T {pulls the ramp down while EN is low (PRE rises about 3 ns after EN falls), so the gate short closes before the next EN edge; through R_RAMP alone that takes about 90 ns} 7470 1200 0 0 0.25 0.25 {}
T {Tail gate filter} 8100 0 0 0 0.4 0.4 {}
C {sg13g2_pr/rhigh.sym} 8220 100 0 0 {name=R_GATE_1
w=0.5u
l=23u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 8220 70 0 0 {name=l291 sig_type=std_logic lab=vtail_loop}
C {lab_pin.sym} 8220 130 0 0 {name=l292 sig_type=std_logic lab=gate_filter_1}
T {1.2 Mohm in 16 pieces: the loop devices reach the gates 49 dB down at 1 MHz; larger would drop the gates 2.8 nA of leakage (fast_hot) where the loop cannot see it} 8370 80 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 8220 240 0 0 {name=R_GATE_2
w=0.5u
l=23u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 8220 210 0 0 {name=l293 sig_type=std_logic lab=gate_filter_1}
C {lab_pin.sym} 8220 270 0 0 {name=l294 sig_type=std_logic lab=gate_filter_2}
C {sg13g2_pr/rhigh.sym} 8220 380 0 0 {name=R_GATE_3
w=0.5u
l=23u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 8220 350 0 0 {name=l295 sig_type=std_logic lab=gate_filter_2}
C {lab_pin.sym} 8220 410 0 0 {name=l296 sig_type=std_logic lab=gate_filter_3}
C {sg13g2_pr/rhigh.sym} 8220 520 0 0 {name=R_GATE_4
w=0.5u
l=23u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 8220 490 0 0 {name=l297 sig_type=std_logic lab=gate_filter_3}
C {lab_pin.sym} 8220 550 0 0 {name=l298 sig_type=std_logic lab=gate_filter_4}
C {sg13g2_pr/rhigh.sym} 8220 660 0 0 {name=R_GATE_5
w=0.5u
l=23u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 8220 630 0 0 {name=l299 sig_type=std_logic lab=gate_filter_4}
C {lab_pin.sym} 8220 690 0 0 {name=l300 sig_type=std_logic lab=gate_filter_5}
C {sg13g2_pr/rhigh.sym} 8220 800 0 0 {name=R_GATE_6
w=0.5u
l=23u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 8220 770 0 0 {name=l301 sig_type=std_logic lab=gate_filter_5}
C {lab_pin.sym} 8220 830 0 0 {name=l302 sig_type=std_logic lab=gate_filter_6}
C {sg13g2_pr/rhigh.sym} 8220 940 0 0 {name=R_GATE_7
w=0.5u
l=23u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 8220 910 0 0 {name=l303 sig_type=std_logic lab=gate_filter_6}
C {lab_pin.sym} 8220 970 0 0 {name=l304 sig_type=std_logic lab=gate_filter_7}
C {sg13g2_pr/rhigh.sym} 8220 1080 0 0 {name=R_GATE_8
w=0.5u
l=23u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 8220 1050 0 0 {name=l305 sig_type=std_logic lab=gate_filter_7}
C {lab_pin.sym} 8220 1110 0 0 {name=l306 sig_type=std_logic lab=gate_filter_8}
C {sg13g2_pr/rhigh.sym} 8220 1220 0 0 {name=R_GATE_9
w=0.5u
l=23u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 8220 1190 0 0 {name=l307 sig_type=std_logic lab=gate_filter_8}
C {lab_pin.sym} 8220 1250 0 0 {name=l308 sig_type=std_logic lab=gate_filter_9}
C {sg13g2_pr/rhigh.sym} 8220 1360 0 0 {name=R_GATE_10
w=0.5u
l=23u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 8220 1330 0 0 {name=l309 sig_type=std_logic lab=gate_filter_9}
C {lab_pin.sym} 8220 1390 0 0 {name=l310 sig_type=std_logic lab=gate_filter_10}
C {sg13g2_pr/rhigh.sym} 8220 1500 0 0 {name=R_GATE_11
w=0.5u
l=23u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 8220 1470 0 0 {name=l311 sig_type=std_logic lab=gate_filter_10}
C {lab_pin.sym} 8220 1530 0 0 {name=l312 sig_type=std_logic lab=gate_filter_11}
C {sg13g2_pr/rhigh.sym} 8220 1640 0 0 {name=R_GATE_12
w=0.5u
l=23u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 8220 1610 0 0 {name=l313 sig_type=std_logic lab=gate_filter_11}
C {lab_pin.sym} 8220 1670 0 0 {name=l314 sig_type=std_logic lab=gate_filter_12}
C {sg13g2_pr/rhigh.sym} 8220 1780 0 0 {name=R_GATE_13
w=0.5u
l=23u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 8220 1750 0 0 {name=l315 sig_type=std_logic lab=gate_filter_12}
C {lab_pin.sym} 8220 1810 0 0 {name=l316 sig_type=std_logic lab=gate_filter_13}
C {sg13g2_pr/rhigh.sym} 8220 1920 0 0 {name=R_GATE_14
w=0.5u
l=23u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 8220 1890 0 0 {name=l317 sig_type=std_logic lab=gate_filter_13}
C {lab_pin.sym} 8220 1950 0 0 {name=l318 sig_type=std_logic lab=gate_filter_14}
C {sg13g2_pr/rhigh.sym} 8220 2060 0 0 {name=R_GATE_15
w=0.5u
l=23u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 8220 2030 0 0 {name=l319 sig_type=std_logic lab=gate_filter_14}
C {lab_pin.sym} 8220 2090 0 0 {name=l320 sig_type=std_logic lab=gate_filter_15}
C {sg13g2_pr/rhigh.sym} 8220 2200 0 0 {name=R_GATE_16
w=0.5u
l=23u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 8220 2170 0 0 {name=l321 sig_type=std_logic lab=gate_filter_15}
C {lab_pin.sym} 8220 2230 0 0 {name=l322 sig_type=std_logic lab=VTAIL}
C {sg13g2_pr/cap_cmim.sym} 8220 2340 0 0 {name=C_GATE_1
model=cap_cmim
w=80u
l=80u
m=1
spiceprefix=X}
C {lab_pin.sym} 8220 2310 0 0 {name=l323 sig_type=std_logic lab=VTAIL}
C {lab_pin.sym} 8220 2370 0 0 {name=l324 sig_type=std_logic lab=VSS}
T {5 x 9.6 pF with the 8 pF of tail gates: the line noise at 1 MHz under 0.6 nV/rtHz at fast_hot} 8370 2320 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 8220 2480 0 0 {name=C_GATE_2
model=cap_cmim
w=80u
l=80u
m=1
spiceprefix=X}
C {lab_pin.sym} 8220 2450 0 0 {name=l325 sig_type=std_logic lab=VTAIL}
C {lab_pin.sym} 8220 2510 0 0 {name=l326 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 8220 2620 0 0 {name=C_GATE_3
model=cap_cmim
w=80u
l=80u
m=1
spiceprefix=X}
C {lab_pin.sym} 8220 2590 0 0 {name=l327 sig_type=std_logic lab=VTAIL}
C {lab_pin.sym} 8220 2650 0 0 {name=l328 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 8220 2760 0 0 {name=C_GATE_4
model=cap_cmim
w=80u
l=80u
m=1
spiceprefix=X}
C {lab_pin.sym} 8220 2730 0 0 {name=l329 sig_type=std_logic lab=VTAIL}
C {lab_pin.sym} 8220 2790 0 0 {name=l330 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 8220 2900 0 0 {name=C_GATE_5
model=cap_cmim
w=80u
l=80u
m=1
spiceprefix=X}
C {lab_pin.sym} 8220 2870 0 0 {name=l331 sig_type=std_logic lab=VTAIL}
C {lab_pin.sym} 8220 2930 0 0 {name=l332 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 8220 3040 0 0 {name=MP_GATE_SHORT
l=0.13u
w=600u
ng=60
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 8240 3070 0 1 {name=l333 sig_type=std_logic lab=VTAIL}
C {lab_pin.sym} 8200 3040 0 0 {name=l334 sig_type=std_logic lab=short_p}
C {lab_pin.sym} 8240 3010 0 1 {name=l335 sig_type=std_logic lab=vtail_loop}
C {lab_pin.sym} 8240 3040 0 1 {name=l336 sig_type=std_logic lab=vtail_loop}
T {shorts the line until PRE falls and carries the preset; well on the loop node, so no junction leaks onto the gates} 8370 3020 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 8220 3180 0 0 {name=MN_GATE_SHORT
l=0.13u
w=300u
ng=30
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 8240 3150 0 1 {name=l337 sig_type=std_logic lab=VTAIL}
C {lab_pin.sym} 8200 3180 0 0 {name=l338 sig_type=std_logic lab=short_n}
C {lab_pin.sym} 8240 3210 0 1 {name=l339 sig_type=std_logic lab=vtail_loop}
C {lab_pin.sym} 8240 3180 0 1 {name=l340 sig_type=std_logic lab=VSS}
T {its charge balances the PMOS at release to about 1 mV} 8370 3160 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 8220 3320 0 0 {name=MP_SHORT_N_UP
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 8240 3350 0 1 {name=l341 sig_type=std_logic lab=short_n}
C {lab_pin.sym} 8200 3320 0 0 {name=l342 sig_type=std_logic lab=delay_b}
C {lab_pin.sym} 8240 3290 0 1 {name=l343 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 8240 3320 0 1 {name=l344 sig_type=std_logic lab=VCC}
T {short closes at once} 8370 3300 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 8220 3460 0 0 {name=MN_SHORT_N_DOWN
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 8240 3430 0 1 {name=l345 sig_type=std_logic lab=short_n_slow}
C {lab_pin.sym} 8200 3460 0 0 {name=l346 sig_type=std_logic lab=delay_b}
C {lab_pin.sym} 8240 3490 0 1 {name=l347 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 8240 3460 0 1 {name=l348 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rhigh.sym} 8220 3600 0 0 {name=R_SHORT_N
w=0.5u
l=74u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 8220 3570 0 0 {name=l349 sig_type=std_logic lab=short_n}
C {lab_pin.sym} 8220 3630 0 0 {name=l350 sig_type=std_logic lab=short_n_slow}
T {and opens over about 0.5 us, so its charge returns to the loop side} 8370 3580 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 8220 3740 0 0 {name=C_SHORT_N
model=cap_cmim
w=40u
l=40u
m=1
spiceprefix=X}
C {lab_pin.sym} 8220 3710 0 0 {name=l351 sig_type=std_logic lab=short_n}
C {lab_pin.sym} 8220 3770 0 0 {name=l352 sig_type=std_logic lab=VSS}
T {2.4 pF: keeps the ramp resistor noise off the gates through the overlap} 8370 3720 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 8220 3880 0 0 {name=MN_SHORT_P_DOWN
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 8240 3850 0 1 {name=l353 sig_type=std_logic lab=short_p}
C {lab_pin.sym} 8200 3880 0 0 {name=l354 sig_type=std_logic lab=PRE}
C {lab_pin.sym} 8240 3910 0 1 {name=l355 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 8240 3880 0 1 {name=l356 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 8220 4020 0 0 {name=MP_SHORT_P_UP
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 8240 4050 0 1 {name=l357 sig_type=std_logic lab=short_p_slow}
C {lab_pin.sym} 8200 4020 0 0 {name=l358 sig_type=std_logic lab=PRE}
C {lab_pin.sym} 8240 3990 0 1 {name=l359 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 8240 4020 0 1 {name=l360 sig_type=std_logic lab=VCC}
C {sg13g2_pr/rhigh.sym} 8220 4160 0 0 {name=R_SHORT_P
w=0.5u
l=74u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 8220 4130 0 0 {name=l361 sig_type=std_logic lab=short_p_slow}
C {lab_pin.sym} 8220 4190 0 0 {name=l362 sig_type=std_logic lab=short_p}
C {sg13g2_pr/cap_cmim.sym} 8220 4300 0 0 {name=C_SHORT_P
model=cap_cmim
w=40u
l=40u
m=1
spiceprefix=X}
C {lab_pin.sym} 8220 4270 0 0 {name=l363 sig_type=std_logic lab=short_p}
C {lab_pin.sym} 8220 4330 0 0 {name=l364 sig_type=std_logic lab=VSS}
T {No loop boost during PRE: a switched 4x pull-up and sink on the loop node settled VTAIL in 6 to 13 ns,} 4770 1760 0 0 0.25 0.25 {}
T {but with it the whole macro's operating point at fast_hot did not converge in any of five gatings (doc/failures.md, section 7)} 4770 1790 0 0 0.25 0.25 {}
