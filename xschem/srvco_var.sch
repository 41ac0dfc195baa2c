v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -560 0 0 {name=p1 lab=VSS}
C {iopin.sym} -600 -520 0 0 {name=p2 lab=X}
C {iopin.sym} -600 -480 0 0 {name=p3 lab=Y}
C {ipin.sym} -600 -440 0 0 {name=p4 lab=VTUNE}
T {----------------------------------------------------------------------
srvco_var.sch  MOS varactor pairs with megohm bias lines
----------------------------------------------------------------------} -600 -800 0 0 0.3 0.3 {}
T {DC block and varactor pair, X side} -600 -120 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_rfcmim.sym} -400 0 0 0 {name=Cblock_x model=cap_rfcmim w=130u l=52u wfeed=20e-6 spiceprefix=X}
C {lab_pin.sym} -400 -30 0 0 {name=l10 sig_type=std_logic lab=outer_x}
C {lab_pin.sym} -400 30 0 0 {name=l11 sig_type=std_logic lab=X}
C {lab_pin.sym} -430 0 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {10 pF: the kit model's substrate loss grows with area (about
30 uS a pF), so the outer node's noise is cut in its line instead.
Bottom plate on the tank side, which loses less than on outer} -360 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -160 0 0 0 {name=Mvar_outer_x l=0.3u w=140u ng=70 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -140 30 0 0 {name=l15 sig_type=std_logic lab=middle_x}
C {lab_pin.sym} -180 0 0 0 {name=l16 sig_type=std_logic lab=outer_x}
C {lab_pin.sym} -140 -30 0 0 {name=l17 sig_type=std_logic lab=middle_x}
C {lab_pin.sym} -140 0 0 0 {name=l18 sig_type=std_logic lab=middle_x}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 0 0 0 {name=Mvar_inner_x l=0.3u w=140u ng=70 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 30 0 0 {name=l20 sig_type=std_logic lab=common}
C {lab_pin.sym} 80 0 0 0 {name=l21 sig_type=std_logic lab=middle_x}
C {lab_pin.sym} 120 -30 0 0 {name=l22 sig_type=std_logic lab=common}
C {lab_pin.sym} 120 0 0 0 {name=l23 sig_type=std_logic lab=common}
T {inversion step near -0.37 V gate to well,
L = 0.3u for Cmax/Cmin 2.7, 2u fingers} -130 60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 320 0 0 0 {name=Cwire_outer_x model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l26 sig_type=std_logic lab=outer_x}
C {lab_pin.sym} 320 30 0 0 {name=l27 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 420 0 0 0 {name=Cwell_middle_x model=cparasitic C=40f spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l29 sig_type=std_logic lab=middle_x}
C {lab_pin.sym} 420 30 0 0 {name=l30 sig_type=std_logic lab=VSS}
T {well and wire estimates} 300 60 0 0 0.2 0.2 {}
T {Bias lines, X side} -600 160 0 0 0.4 0.4 {}
T {outer and middle lines in rhigh: at 1 MHz a long line's conductance
falls with the square root of its sheet resistance, so these read
about 0.35 uS against 0.76 for rppd. The outer node relaxes with
R C of about 50 us after EN, which the tuning loop must ride out} 600 230 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} -400 250 0 0 {name=Rbias_outer_x_1 w=0.5e-6 l=100u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -400 220 0 0 {name=l34 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -400 280 0 0 {name=l35 sig_type=std_logic lab=bias_outer_x_1}
C {sg13g2_pr/rhigh.sym} -340 250 0 0 {name=Rbias_outer_x_2 w=0.5e-6 l=100u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -340 220 0 0 {name=l37 sig_type=std_logic lab=bias_outer_x_1}
C {lab_pin.sym} -340 280 0 0 {name=l38 sig_type=std_logic lab=bias_outer_x_2}
C {sg13g2_pr/rhigh.sym} -280 250 0 0 {name=Rbias_outer_x_3 w=0.5e-6 l=100u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -280 220 0 0 {name=l40 sig_type=std_logic lab=bias_outer_x_2}
C {lab_pin.sym} -280 280 0 0 {name=l41 sig_type=std_logic lab=bias_outer_x_3}
C {sg13g2_pr/rhigh.sym} -220 250 0 0 {name=Rbias_outer_x_4 w=0.5e-6 l=100u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -220 220 0 0 {name=l43 sig_type=std_logic lab=bias_outer_x_3}
C {lab_pin.sym} -220 280 0 0 {name=l44 sig_type=std_logic lab=bias_outer_x_4}
C {sg13g2_pr/rhigh.sym} -160 250 0 0 {name=Rbias_outer_x_5 w=0.5e-6 l=100u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -160 220 0 0 {name=l46 sig_type=std_logic lab=bias_outer_x_4}
C {lab_pin.sym} -160 280 0 0 {name=l47 sig_type=std_logic lab=bias_outer_x_5}
C {sg13g2_pr/rhigh.sym} -100 250 0 0 {name=Rbias_outer_x_6 w=0.5e-6 l=100u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -100 220 0 0 {name=l49 sig_type=std_logic lab=bias_outer_x_5}
C {lab_pin.sym} -100 280 0 0 {name=l50 sig_type=std_logic lab=bias_outer_x_6}
C {sg13g2_pr/rhigh.sym} -40 250 0 0 {name=Rbias_outer_x_7 w=0.5e-6 l=100u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -40 220 0 0 {name=l52 sig_type=std_logic lab=bias_outer_x_6}
C {lab_pin.sym} -40 280 0 0 {name=l53 sig_type=std_logic lab=bias_outer_x_7}
C {sg13g2_pr/rhigh.sym} 20 250 0 0 {name=Rbias_outer_x_8 w=0.5e-6 l=100u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 20 220 0 0 {name=l55 sig_type=std_logic lab=bias_outer_x_7}
C {lab_pin.sym} 20 280 0 0 {name=l56 sig_type=std_logic lab=bias_outer_x_8}
C {sg13g2_pr/rhigh.sym} 80 250 0 0 {name=Rbias_outer_x_9 w=0.5e-6 l=100u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 80 220 0 0 {name=l58 sig_type=std_logic lab=bias_outer_x_8}
C {lab_pin.sym} 80 280 0 0 {name=l59 sig_type=std_logic lab=bias_outer_x_9}
C {sg13g2_pr/rhigh.sym} 140 250 0 0 {name=Rbias_outer_x_10 w=0.5e-6 l=100u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 140 220 0 0 {name=l61 sig_type=std_logic lab=bias_outer_x_9}
C {lab_pin.sym} 140 280 0 0 {name=l62 sig_type=std_logic lab=bias_outer_x_10}
C {sg13g2_pr/rhigh.sym} 200 250 0 0 {name=Rbias_outer_x_11 w=0.5e-6 l=100u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 220 0 0 {name=l64 sig_type=std_logic lab=bias_outer_x_10}
C {lab_pin.sym} 200 280 0 0 {name=l65 sig_type=std_logic lab=bias_outer_x_11}
C {sg13g2_pr/rhigh.sym} 260 250 0 0 {name=Rbias_outer_x_12 w=0.5e-6 l=100u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 220 0 0 {name=l67 sig_type=std_logic lab=bias_outer_x_11}
C {lab_pin.sym} 260 280 0 0 {name=l68 sig_type=std_logic lab=bias_outer_x_12}
C {sg13g2_pr/rhigh.sym} 320 250 0 0 {name=Rbias_outer_x_13 w=0.5e-6 l=100u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 220 0 0 {name=l70 sig_type=std_logic lab=bias_outer_x_12}
C {lab_pin.sym} 320 280 0 0 {name=l71 sig_type=std_logic lab=bias_outer_x_13}
C {sg13g2_pr/rhigh.sym} 380 250 0 0 {name=Rbias_outer_x_14 w=0.5e-6 l=100u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 380 220 0 0 {name=l73 sig_type=std_logic lab=bias_outer_x_13}
C {lab_pin.sym} 380 280 0 0 {name=l74 sig_type=std_logic lab=bias_outer_x_14}
C {sg13g2_pr/rhigh.sym} 440 250 0 0 {name=Rbias_outer_x_15 w=0.5e-6 l=100u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 440 220 0 0 {name=l76 sig_type=std_logic lab=bias_outer_x_14}
C {lab_pin.sym} 440 280 0 0 {name=l77 sig_type=std_logic lab=bias_outer_x_15}
C {sg13g2_pr/rhigh.sym} 500 250 0 0 {name=Rbias_outer_x_16 w=0.5e-6 l=100u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 220 0 0 {name=l79 sig_type=std_logic lab=bias_outer_x_15}
C {lab_pin.sym} 500 280 0 0 {name=l80 sig_type=std_logic lab=outer_x}
C {sg13g2_pr/rhigh.sym} -400 350 0 0 {name=Rbias_upper_x_1 w=0.5e-6 l=100u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -400 320 0 0 {name=l82 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} -400 380 0 0 {name=l83 sig_type=std_logic lab=bias_upper_x_1}
C {sg13g2_pr/rhigh.sym} -340 350 0 0 {name=Rbias_upper_x_2 w=0.5e-6 l=100u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -340 320 0 0 {name=l85 sig_type=std_logic lab=bias_upper_x_1}
C {lab_pin.sym} -340 380 0 0 {name=l86 sig_type=std_logic lab=bias_upper_x_2}
C {sg13g2_pr/rhigh.sym} -280 350 0 0 {name=Rbias_upper_x_3 w=0.5e-6 l=100u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -280 320 0 0 {name=l88 sig_type=std_logic lab=bias_upper_x_2}
C {lab_pin.sym} -280 380 0 0 {name=l89 sig_type=std_logic lab=bias_upper_x_3}
C {sg13g2_pr/rhigh.sym} -220 350 0 0 {name=Rbias_upper_x_4 w=0.5e-6 l=100u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -220 320 0 0 {name=l91 sig_type=std_logic lab=bias_upper_x_3}
C {lab_pin.sym} -220 380 0 0 {name=l92 sig_type=std_logic lab=bias_upper_x_4}
C {sg13g2_pr/rhigh.sym} -160 350 0 0 {name=Rbias_upper_x_5 w=0.5e-6 l=100u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -160 320 0 0 {name=l94 sig_type=std_logic lab=bias_upper_x_4}
C {lab_pin.sym} -160 380 0 0 {name=l95 sig_type=std_logic lab=bias_upper_x_5}
C {sg13g2_pr/rhigh.sym} -100 350 0 0 {name=Rbias_upper_x_6 w=0.5e-6 l=100u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -100 320 0 0 {name=l97 sig_type=std_logic lab=bias_upper_x_5}
C {lab_pin.sym} -100 380 0 0 {name=l98 sig_type=std_logic lab=bias_upper_x_6}
C {sg13g2_pr/rhigh.sym} -40 350 0 0 {name=Rbias_upper_x_7 w=0.5e-6 l=100u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -40 320 0 0 {name=l100 sig_type=std_logic lab=bias_upper_x_6}
C {lab_pin.sym} -40 380 0 0 {name=l101 sig_type=std_logic lab=bias_upper_x_7}
C {sg13g2_pr/rhigh.sym} 20 350 0 0 {name=Rbias_upper_x_8 w=0.5e-6 l=100u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 20 320 0 0 {name=l103 sig_type=std_logic lab=bias_upper_x_7}
C {lab_pin.sym} 20 380 0 0 {name=l104 sig_type=std_logic lab=bias_upper_x_8}
C {sg13g2_pr/rhigh.sym} 80 350 0 0 {name=Rbias_upper_x_9 w=0.5e-6 l=100u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 80 320 0 0 {name=l106 sig_type=std_logic lab=bias_upper_x_8}
C {lab_pin.sym} 80 380 0 0 {name=l107 sig_type=std_logic lab=bias_upper_x_9}
C {sg13g2_pr/rhigh.sym} 140 350 0 0 {name=Rbias_upper_x_10 w=0.5e-6 l=100u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 140 320 0 0 {name=l109 sig_type=std_logic lab=bias_upper_x_9}
C {lab_pin.sym} 140 380 0 0 {name=l110 sig_type=std_logic lab=bias_upper_x_10}
C {sg13g2_pr/rhigh.sym} 200 350 0 0 {name=Rbias_upper_x_11 w=0.5e-6 l=100u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 320 0 0 {name=l112 sig_type=std_logic lab=bias_upper_x_10}
C {lab_pin.sym} 200 380 0 0 {name=l113 sig_type=std_logic lab=bias_upper_x_11}
C {sg13g2_pr/rhigh.sym} 260 350 0 0 {name=Rbias_upper_x_12 w=0.5e-6 l=100u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 320 0 0 {name=l115 sig_type=std_logic lab=bias_upper_x_11}
C {lab_pin.sym} 260 380 0 0 {name=l116 sig_type=std_logic lab=bias_upper_x_12}
C {sg13g2_pr/rhigh.sym} 320 350 0 0 {name=Rbias_upper_x_13 w=0.5e-6 l=100u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 320 0 0 {name=l118 sig_type=std_logic lab=bias_upper_x_12}
C {lab_pin.sym} 320 380 0 0 {name=l119 sig_type=std_logic lab=bias_upper_x_13}
C {sg13g2_pr/rhigh.sym} 380 350 0 0 {name=Rbias_upper_x_14 w=0.5e-6 l=100u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 380 320 0 0 {name=l121 sig_type=std_logic lab=bias_upper_x_13}
C {lab_pin.sym} 380 380 0 0 {name=l122 sig_type=std_logic lab=bias_upper_x_14}
C {sg13g2_pr/rhigh.sym} 440 350 0 0 {name=Rbias_upper_x_15 w=0.5e-6 l=100u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 440 320 0 0 {name=l124 sig_type=std_logic lab=bias_upper_x_14}
C {lab_pin.sym} 440 380 0 0 {name=l125 sig_type=std_logic lab=bias_upper_x_15}
C {sg13g2_pr/rhigh.sym} 500 350 0 0 {name=Rbias_upper_x_16 w=0.5e-6 l=100u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 320 0 0 {name=l127 sig_type=std_logic lab=bias_upper_x_15}
C {lab_pin.sym} 500 380 0 0 {name=l128 sig_type=std_logic lab=bias_upper_x_16}
C {sg13g2_pr/rhigh.sym} 560 350 0 0 {name=Rbias_upper_x_17 w=0.5e-6 l=100u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 560 320 0 0 {name=l130 sig_type=std_logic lab=bias_upper_x_16}
C {lab_pin.sym} 560 380 0 0 {name=l131 sig_type=std_logic lab=bias_upper_x_17}
C {sg13g2_pr/rhigh.sym} 620 350 0 0 {name=Rbias_upper_x_18 w=0.5e-6 l=100u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 620 320 0 0 {name=l133 sig_type=std_logic lab=bias_upper_x_17}
C {lab_pin.sym} 620 380 0 0 {name=l134 sig_type=std_logic lab=bias_upper_x_18}
C {sg13g2_pr/rhigh.sym} 680 350 0 0 {name=Rbias_upper_x_19 w=0.5e-6 l=100u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 680 320 0 0 {name=l136 sig_type=std_logic lab=bias_upper_x_18}
C {lab_pin.sym} 680 380 0 0 {name=l137 sig_type=std_logic lab=bias_upper_x_19}
C {sg13g2_pr/rhigh.sym} 740 350 0 0 {name=Rbias_upper_x_20 w=0.5e-6 l=100u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 740 320 0 0 {name=l139 sig_type=std_logic lab=bias_upper_x_19}
C {lab_pin.sym} 740 380 0 0 {name=l140 sig_type=std_logic lab=bias_upper_x_20}
C {sg13g2_pr/rhigh.sym} 800 350 0 0 {name=Rbias_upper_x_21 w=0.5e-6 l=100u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 320 0 0 {name=l142 sig_type=std_logic lab=bias_upper_x_20}
C {lab_pin.sym} 800 380 0 0 {name=l143 sig_type=std_logic lab=bias_upper_x_21}
C {sg13g2_pr/rhigh.sym} 860 350 0 0 {name=Rbias_upper_x_22 w=0.5e-6 l=100u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 860 320 0 0 {name=l145 sig_type=std_logic lab=bias_upper_x_21}
C {lab_pin.sym} 860 380 0 0 {name=l146 sig_type=std_logic lab=bias_upper_x_22}
C {sg13g2_pr/rhigh.sym} 920 350 0 0 {name=Rbias_upper_x_23 w=0.5e-6 l=100u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 920 320 0 0 {name=l148 sig_type=std_logic lab=bias_upper_x_22}
C {lab_pin.sym} 920 380 0 0 {name=l149 sig_type=std_logic lab=bias_upper_x_23}
C {sg13g2_pr/rhigh.sym} 980 350 0 0 {name=Rbias_upper_x_24 w=0.5e-6 l=100u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 980 320 0 0 {name=l151 sig_type=std_logic lab=bias_upper_x_23}
C {lab_pin.sym} 980 380 0 0 {name=l152 sig_type=std_logic lab=middle_x}
C {sg13g2_pr/rhigh.sym} -400 450 0 0 {name=Rbias_lower_x_1 w=0.5e-6 l=100u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -400 420 0 0 {name=l154 sig_type=std_logic lab=middle_x}
C {lab_pin.sym} -400 480 0 0 {name=l155 sig_type=std_logic lab=bias_lower_x_1}
C {sg13g2_pr/rhigh.sym} -340 450 0 0 {name=Rbias_lower_x_2 w=0.5e-6 l=100u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -340 420 0 0 {name=l157 sig_type=std_logic lab=bias_lower_x_1}
C {lab_pin.sym} -340 480 0 0 {name=l158 sig_type=std_logic lab=bias_lower_x_2}
C {sg13g2_pr/rhigh.sym} -280 450 0 0 {name=Rbias_lower_x_3 w=0.5e-6 l=100u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -280 420 0 0 {name=l160 sig_type=std_logic lab=bias_lower_x_2}
C {lab_pin.sym} -280 480 0 0 {name=l161 sig_type=std_logic lab=bias_lower_x_3}
C {sg13g2_pr/rhigh.sym} -220 450 0 0 {name=Rbias_lower_x_4 w=0.5e-6 l=100u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -220 420 0 0 {name=l163 sig_type=std_logic lab=bias_lower_x_3}
C {lab_pin.sym} -220 480 0 0 {name=l164 sig_type=std_logic lab=bias_lower_x_4}
C {sg13g2_pr/rhigh.sym} -160 450 0 0 {name=Rbias_lower_x_5 w=0.5e-6 l=100u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -160 420 0 0 {name=l166 sig_type=std_logic lab=bias_lower_x_4}
C {lab_pin.sym} -160 480 0 0 {name=l167 sig_type=std_logic lab=bias_lower_x_5}
C {sg13g2_pr/rhigh.sym} -100 450 0 0 {name=Rbias_lower_x_6 w=0.5e-6 l=100u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -100 420 0 0 {name=l169 sig_type=std_logic lab=bias_lower_x_5}
C {lab_pin.sym} -100 480 0 0 {name=l170 sig_type=std_logic lab=bias_lower_x_6}
C {sg13g2_pr/rhigh.sym} -40 450 0 0 {name=Rbias_lower_x_7 w=0.5e-6 l=100u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -40 420 0 0 {name=l172 sig_type=std_logic lab=bias_lower_x_6}
C {lab_pin.sym} -40 480 0 0 {name=l173 sig_type=std_logic lab=bias_lower_x_7}
C {sg13g2_pr/rhigh.sym} 20 450 0 0 {name=Rbias_lower_x_8 w=0.5e-6 l=100u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 20 420 0 0 {name=l175 sig_type=std_logic lab=bias_lower_x_7}
C {lab_pin.sym} 20 480 0 0 {name=l176 sig_type=std_logic lab=bias_lower_x_8}
C {sg13g2_pr/rhigh.sym} 80 450 0 0 {name=Rbias_lower_x_9 w=0.5e-6 l=100u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 80 420 0 0 {name=l178 sig_type=std_logic lab=bias_lower_x_8}
C {lab_pin.sym} 80 480 0 0 {name=l179 sig_type=std_logic lab=bias_lower_x_9}
C {sg13g2_pr/rhigh.sym} 140 450 0 0 {name=Rbias_lower_x_10 w=0.5e-6 l=100u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 140 420 0 0 {name=l181 sig_type=std_logic lab=bias_lower_x_9}
C {lab_pin.sym} 140 480 0 0 {name=l182 sig_type=std_logic lab=bias_lower_x_10}
C {sg13g2_pr/rhigh.sym} 200 450 0 0 {name=Rbias_lower_x_11 w=0.5e-6 l=100u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 420 0 0 {name=l184 sig_type=std_logic lab=bias_lower_x_10}
C {lab_pin.sym} 200 480 0 0 {name=l185 sig_type=std_logic lab=bias_lower_x_11}
C {sg13g2_pr/rhigh.sym} 260 450 0 0 {name=Rbias_lower_x_12 w=0.5e-6 l=100u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 420 0 0 {name=l187 sig_type=std_logic lab=bias_lower_x_11}
C {lab_pin.sym} 260 480 0 0 {name=l188 sig_type=std_logic lab=bias_lower_x_12}
C {sg13g2_pr/rhigh.sym} 320 450 0 0 {name=Rbias_lower_x_13 w=0.5e-6 l=100u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 420 0 0 {name=l190 sig_type=std_logic lab=bias_lower_x_12}
C {lab_pin.sym} 320 480 0 0 {name=l191 sig_type=std_logic lab=bias_lower_x_13}
C {sg13g2_pr/rhigh.sym} 380 450 0 0 {name=Rbias_lower_x_14 w=0.5e-6 l=100u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 380 420 0 0 {name=l193 sig_type=std_logic lab=bias_lower_x_13}
C {lab_pin.sym} 380 480 0 0 {name=l194 sig_type=std_logic lab=bias_lower_x_14}
C {sg13g2_pr/rhigh.sym} 440 450 0 0 {name=Rbias_lower_x_15 w=0.5e-6 l=100u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 440 420 0 0 {name=l196 sig_type=std_logic lab=bias_lower_x_14}
C {lab_pin.sym} 440 480 0 0 {name=l197 sig_type=std_logic lab=bias_lower_x_15}
C {sg13g2_pr/rhigh.sym} 500 450 0 0 {name=Rbias_lower_x_16 w=0.5e-6 l=100u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 420 0 0 {name=l199 sig_type=std_logic lab=bias_lower_x_15}
C {lab_pin.sym} 500 480 0 0 {name=l200 sig_type=std_logic lab=bias_lower_x_16}
C {sg13g2_pr/rhigh.sym} 560 450 0 0 {name=Rbias_lower_x_17 w=0.5e-6 l=100u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 560 420 0 0 {name=l202 sig_type=std_logic lab=bias_lower_x_16}
C {lab_pin.sym} 560 480 0 0 {name=l203 sig_type=std_logic lab=bias_lower_x_17}
C {sg13g2_pr/rhigh.sym} 620 450 0 0 {name=Rbias_lower_x_18 w=0.5e-6 l=100u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 620 420 0 0 {name=l205 sig_type=std_logic lab=bias_lower_x_17}
C {lab_pin.sym} 620 480 0 0 {name=l206 sig_type=std_logic lab=bias_lower_x_18}
C {sg13g2_pr/rhigh.sym} 680 450 0 0 {name=Rbias_lower_x_19 w=0.5e-6 l=100u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 680 420 0 0 {name=l208 sig_type=std_logic lab=bias_lower_x_18}
C {lab_pin.sym} 680 480 0 0 {name=l209 sig_type=std_logic lab=bias_lower_x_19}
C {sg13g2_pr/rhigh.sym} 740 450 0 0 {name=Rbias_lower_x_20 w=0.5e-6 l=100u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 740 420 0 0 {name=l211 sig_type=std_logic lab=bias_lower_x_19}
C {lab_pin.sym} 740 480 0 0 {name=l212 sig_type=std_logic lab=bias_lower_x_20}
C {sg13g2_pr/rhigh.sym} 800 450 0 0 {name=Rbias_lower_x_21 w=0.5e-6 l=100u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 420 0 0 {name=l214 sig_type=std_logic lab=bias_lower_x_20}
C {lab_pin.sym} 800 480 0 0 {name=l215 sig_type=std_logic lab=bias_lower_x_21}
C {sg13g2_pr/rhigh.sym} 860 450 0 0 {name=Rbias_lower_x_22 w=0.5e-6 l=100u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 860 420 0 0 {name=l217 sig_type=std_logic lab=bias_lower_x_21}
C {lab_pin.sym} 860 480 0 0 {name=l218 sig_type=std_logic lab=bias_lower_x_22}
C {sg13g2_pr/rhigh.sym} 920 450 0 0 {name=Rbias_lower_x_23 w=0.5e-6 l=100u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 920 420 0 0 {name=l220 sig_type=std_logic lab=bias_lower_x_22}
C {lab_pin.sym} 920 480 0 0 {name=l221 sig_type=std_logic lab=bias_lower_x_23}
C {sg13g2_pr/rhigh.sym} 980 450 0 0 {name=Rbias_lower_x_24 w=0.5e-6 l=100u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 980 420 0 0 {name=l223 sig_type=std_logic lab=bias_lower_x_23}
C {lab_pin.sym} 980 480 0 0 {name=l224 sig_type=std_logic lab=VSS}
T {middle at VTUNE/2, 3.5 Mohm Thevenin} 1100 400 0 0 0.2 0.2 {}
T {DC block and varactor pair, Y side} -600 580 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_rfcmim.sym} -400 700 0 0 {name=Cblock_y model=cap_rfcmim w=130u l=52u wfeed=20e-6 spiceprefix=X}
C {lab_pin.sym} -400 670 0 0 {name=l228 sig_type=std_logic lab=outer_y}
C {lab_pin.sym} -400 730 0 0 {name=l229 sig_type=std_logic lab=Y}
C {lab_pin.sym} -430 700 0 0 {name=l230 sig_type=std_logic lab=VSS}
T {10 pF: the kit model's substrate loss grows with area (about
30 uS a pF), so the outer node's noise is cut in its line instead.
Bottom plate on the tank side, which loses less than on outer} -360 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -160 700 0 0 {name=Mvar_outer_y l=0.3u w=140u ng=70 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -140 730 0 0 {name=l233 sig_type=std_logic lab=middle_y}
C {lab_pin.sym} -180 700 0 0 {name=l234 sig_type=std_logic lab=outer_y}
C {lab_pin.sym} -140 670 0 0 {name=l235 sig_type=std_logic lab=middle_y}
C {lab_pin.sym} -140 700 0 0 {name=l236 sig_type=std_logic lab=middle_y}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 700 0 0 {name=Mvar_inner_y l=0.3u w=140u ng=70 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 730 0 0 {name=l238 sig_type=std_logic lab=common}
C {lab_pin.sym} 80 700 0 0 {name=l239 sig_type=std_logic lab=middle_y}
C {lab_pin.sym} 120 670 0 0 {name=l240 sig_type=std_logic lab=common}
C {lab_pin.sym} 120 700 0 0 {name=l241 sig_type=std_logic lab=common}
T {inversion step near -0.37 V gate to well,
L = 0.3u for Cmax/Cmin 2.7, 2u fingers} -130 760 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 320 700 0 0 {name=Cwire_outer_y model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 320 670 0 0 {name=l244 sig_type=std_logic lab=outer_y}
C {lab_pin.sym} 320 730 0 0 {name=l245 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 420 700 0 0 {name=Cwell_middle_y model=cparasitic C=40f spiceprefix=X}
C {lab_pin.sym} 420 670 0 0 {name=l247 sig_type=std_logic lab=middle_y}
C {lab_pin.sym} 420 730 0 0 {name=l248 sig_type=std_logic lab=VSS}
T {well and wire estimates} 300 760 0 0 0.2 0.2 {}
T {Bias lines, Y side} -600 860 0 0 0.4 0.4 {}
T {outer and middle lines in rhigh: at 1 MHz a long line's conductance
falls with the square root of its sheet resistance, so these read
about 0.35 uS against 0.76 for rppd. The outer node relaxes with
R C of about 50 us after EN, which the tuning loop must ride out} 600 930 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} -400 950 0 0 {name=Rbias_outer_y_1 w=0.5e-6 l=100u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -400 920 0 0 {name=l252 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -400 980 0 0 {name=l253 sig_type=std_logic lab=bias_outer_y_1}
C {sg13g2_pr/rhigh.sym} -340 950 0 0 {name=Rbias_outer_y_2 w=0.5e-6 l=100u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -340 920 0 0 {name=l255 sig_type=std_logic lab=bias_outer_y_1}
C {lab_pin.sym} -340 980 0 0 {name=l256 sig_type=std_logic lab=bias_outer_y_2}
C {sg13g2_pr/rhigh.sym} -280 950 0 0 {name=Rbias_outer_y_3 w=0.5e-6 l=100u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -280 920 0 0 {name=l258 sig_type=std_logic lab=bias_outer_y_2}
C {lab_pin.sym} -280 980 0 0 {name=l259 sig_type=std_logic lab=bias_outer_y_3}
C {sg13g2_pr/rhigh.sym} -220 950 0 0 {name=Rbias_outer_y_4 w=0.5e-6 l=100u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -220 920 0 0 {name=l261 sig_type=std_logic lab=bias_outer_y_3}
C {lab_pin.sym} -220 980 0 0 {name=l262 sig_type=std_logic lab=bias_outer_y_4}
C {sg13g2_pr/rhigh.sym} -160 950 0 0 {name=Rbias_outer_y_5 w=0.5e-6 l=100u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -160 920 0 0 {name=l264 sig_type=std_logic lab=bias_outer_y_4}
C {lab_pin.sym} -160 980 0 0 {name=l265 sig_type=std_logic lab=bias_outer_y_5}
C {sg13g2_pr/rhigh.sym} -100 950 0 0 {name=Rbias_outer_y_6 w=0.5e-6 l=100u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -100 920 0 0 {name=l267 sig_type=std_logic lab=bias_outer_y_5}
C {lab_pin.sym} -100 980 0 0 {name=l268 sig_type=std_logic lab=bias_outer_y_6}
C {sg13g2_pr/rhigh.sym} -40 950 0 0 {name=Rbias_outer_y_7 w=0.5e-6 l=100u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -40 920 0 0 {name=l270 sig_type=std_logic lab=bias_outer_y_6}
C {lab_pin.sym} -40 980 0 0 {name=l271 sig_type=std_logic lab=bias_outer_y_7}
C {sg13g2_pr/rhigh.sym} 20 950 0 0 {name=Rbias_outer_y_8 w=0.5e-6 l=100u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 20 920 0 0 {name=l273 sig_type=std_logic lab=bias_outer_y_7}
C {lab_pin.sym} 20 980 0 0 {name=l274 sig_type=std_logic lab=bias_outer_y_8}
C {sg13g2_pr/rhigh.sym} 80 950 0 0 {name=Rbias_outer_y_9 w=0.5e-6 l=100u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 80 920 0 0 {name=l276 sig_type=std_logic lab=bias_outer_y_8}
C {lab_pin.sym} 80 980 0 0 {name=l277 sig_type=std_logic lab=bias_outer_y_9}
C {sg13g2_pr/rhigh.sym} 140 950 0 0 {name=Rbias_outer_y_10 w=0.5e-6 l=100u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 140 920 0 0 {name=l279 sig_type=std_logic lab=bias_outer_y_9}
C {lab_pin.sym} 140 980 0 0 {name=l280 sig_type=std_logic lab=bias_outer_y_10}
C {sg13g2_pr/rhigh.sym} 200 950 0 0 {name=Rbias_outer_y_11 w=0.5e-6 l=100u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 920 0 0 {name=l282 sig_type=std_logic lab=bias_outer_y_10}
C {lab_pin.sym} 200 980 0 0 {name=l283 sig_type=std_logic lab=bias_outer_y_11}
C {sg13g2_pr/rhigh.sym} 260 950 0 0 {name=Rbias_outer_y_12 w=0.5e-6 l=100u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 920 0 0 {name=l285 sig_type=std_logic lab=bias_outer_y_11}
C {lab_pin.sym} 260 980 0 0 {name=l286 sig_type=std_logic lab=bias_outer_y_12}
C {sg13g2_pr/rhigh.sym} 320 950 0 0 {name=Rbias_outer_y_13 w=0.5e-6 l=100u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 920 0 0 {name=l288 sig_type=std_logic lab=bias_outer_y_12}
C {lab_pin.sym} 320 980 0 0 {name=l289 sig_type=std_logic lab=bias_outer_y_13}
C {sg13g2_pr/rhigh.sym} 380 950 0 0 {name=Rbias_outer_y_14 w=0.5e-6 l=100u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 380 920 0 0 {name=l291 sig_type=std_logic lab=bias_outer_y_13}
C {lab_pin.sym} 380 980 0 0 {name=l292 sig_type=std_logic lab=bias_outer_y_14}
C {sg13g2_pr/rhigh.sym} 440 950 0 0 {name=Rbias_outer_y_15 w=0.5e-6 l=100u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 440 920 0 0 {name=l294 sig_type=std_logic lab=bias_outer_y_14}
C {lab_pin.sym} 440 980 0 0 {name=l295 sig_type=std_logic lab=bias_outer_y_15}
C {sg13g2_pr/rhigh.sym} 500 950 0 0 {name=Rbias_outer_y_16 w=0.5e-6 l=100u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 920 0 0 {name=l297 sig_type=std_logic lab=bias_outer_y_15}
C {lab_pin.sym} 500 980 0 0 {name=l298 sig_type=std_logic lab=outer_y}
C {sg13g2_pr/rhigh.sym} -400 1050 0 0 {name=Rbias_upper_y_1 w=0.5e-6 l=100u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -400 1020 0 0 {name=l300 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} -400 1080 0 0 {name=l301 sig_type=std_logic lab=bias_upper_y_1}
C {sg13g2_pr/rhigh.sym} -340 1050 0 0 {name=Rbias_upper_y_2 w=0.5e-6 l=100u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -340 1020 0 0 {name=l303 sig_type=std_logic lab=bias_upper_y_1}
C {lab_pin.sym} -340 1080 0 0 {name=l304 sig_type=std_logic lab=bias_upper_y_2}
C {sg13g2_pr/rhigh.sym} -280 1050 0 0 {name=Rbias_upper_y_3 w=0.5e-6 l=100u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -280 1020 0 0 {name=l306 sig_type=std_logic lab=bias_upper_y_2}
C {lab_pin.sym} -280 1080 0 0 {name=l307 sig_type=std_logic lab=bias_upper_y_3}
C {sg13g2_pr/rhigh.sym} -220 1050 0 0 {name=Rbias_upper_y_4 w=0.5e-6 l=100u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -220 1020 0 0 {name=l309 sig_type=std_logic lab=bias_upper_y_3}
C {lab_pin.sym} -220 1080 0 0 {name=l310 sig_type=std_logic lab=bias_upper_y_4}
C {sg13g2_pr/rhigh.sym} -160 1050 0 0 {name=Rbias_upper_y_5 w=0.5e-6 l=100u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -160 1020 0 0 {name=l312 sig_type=std_logic lab=bias_upper_y_4}
C {lab_pin.sym} -160 1080 0 0 {name=l313 sig_type=std_logic lab=bias_upper_y_5}
C {sg13g2_pr/rhigh.sym} -100 1050 0 0 {name=Rbias_upper_y_6 w=0.5e-6 l=100u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -100 1020 0 0 {name=l315 sig_type=std_logic lab=bias_upper_y_5}
C {lab_pin.sym} -100 1080 0 0 {name=l316 sig_type=std_logic lab=bias_upper_y_6}
C {sg13g2_pr/rhigh.sym} -40 1050 0 0 {name=Rbias_upper_y_7 w=0.5e-6 l=100u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -40 1020 0 0 {name=l318 sig_type=std_logic lab=bias_upper_y_6}
C {lab_pin.sym} -40 1080 0 0 {name=l319 sig_type=std_logic lab=bias_upper_y_7}
C {sg13g2_pr/rhigh.sym} 20 1050 0 0 {name=Rbias_upper_y_8 w=0.5e-6 l=100u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 20 1020 0 0 {name=l321 sig_type=std_logic lab=bias_upper_y_7}
C {lab_pin.sym} 20 1080 0 0 {name=l322 sig_type=std_logic lab=bias_upper_y_8}
C {sg13g2_pr/rhigh.sym} 80 1050 0 0 {name=Rbias_upper_y_9 w=0.5e-6 l=100u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 80 1020 0 0 {name=l324 sig_type=std_logic lab=bias_upper_y_8}
C {lab_pin.sym} 80 1080 0 0 {name=l325 sig_type=std_logic lab=bias_upper_y_9}
C {sg13g2_pr/rhigh.sym} 140 1050 0 0 {name=Rbias_upper_y_10 w=0.5e-6 l=100u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 140 1020 0 0 {name=l327 sig_type=std_logic lab=bias_upper_y_9}
C {lab_pin.sym} 140 1080 0 0 {name=l328 sig_type=std_logic lab=bias_upper_y_10}
C {sg13g2_pr/rhigh.sym} 200 1050 0 0 {name=Rbias_upper_y_11 w=0.5e-6 l=100u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 1020 0 0 {name=l330 sig_type=std_logic lab=bias_upper_y_10}
C {lab_pin.sym} 200 1080 0 0 {name=l331 sig_type=std_logic lab=bias_upper_y_11}
C {sg13g2_pr/rhigh.sym} 260 1050 0 0 {name=Rbias_upper_y_12 w=0.5e-6 l=100u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 1020 0 0 {name=l333 sig_type=std_logic lab=bias_upper_y_11}
C {lab_pin.sym} 260 1080 0 0 {name=l334 sig_type=std_logic lab=bias_upper_y_12}
C {sg13g2_pr/rhigh.sym} 320 1050 0 0 {name=Rbias_upper_y_13 w=0.5e-6 l=100u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 1020 0 0 {name=l336 sig_type=std_logic lab=bias_upper_y_12}
C {lab_pin.sym} 320 1080 0 0 {name=l337 sig_type=std_logic lab=bias_upper_y_13}
C {sg13g2_pr/rhigh.sym} 380 1050 0 0 {name=Rbias_upper_y_14 w=0.5e-6 l=100u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 380 1020 0 0 {name=l339 sig_type=std_logic lab=bias_upper_y_13}
C {lab_pin.sym} 380 1080 0 0 {name=l340 sig_type=std_logic lab=bias_upper_y_14}
C {sg13g2_pr/rhigh.sym} 440 1050 0 0 {name=Rbias_upper_y_15 w=0.5e-6 l=100u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 440 1020 0 0 {name=l342 sig_type=std_logic lab=bias_upper_y_14}
C {lab_pin.sym} 440 1080 0 0 {name=l343 sig_type=std_logic lab=bias_upper_y_15}
C {sg13g2_pr/rhigh.sym} 500 1050 0 0 {name=Rbias_upper_y_16 w=0.5e-6 l=100u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 1020 0 0 {name=l345 sig_type=std_logic lab=bias_upper_y_15}
C {lab_pin.sym} 500 1080 0 0 {name=l346 sig_type=std_logic lab=bias_upper_y_16}
C {sg13g2_pr/rhigh.sym} 560 1050 0 0 {name=Rbias_upper_y_17 w=0.5e-6 l=100u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 560 1020 0 0 {name=l348 sig_type=std_logic lab=bias_upper_y_16}
C {lab_pin.sym} 560 1080 0 0 {name=l349 sig_type=std_logic lab=bias_upper_y_17}
C {sg13g2_pr/rhigh.sym} 620 1050 0 0 {name=Rbias_upper_y_18 w=0.5e-6 l=100u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 620 1020 0 0 {name=l351 sig_type=std_logic lab=bias_upper_y_17}
C {lab_pin.sym} 620 1080 0 0 {name=l352 sig_type=std_logic lab=bias_upper_y_18}
C {sg13g2_pr/rhigh.sym} 680 1050 0 0 {name=Rbias_upper_y_19 w=0.5e-6 l=100u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 680 1020 0 0 {name=l354 sig_type=std_logic lab=bias_upper_y_18}
C {lab_pin.sym} 680 1080 0 0 {name=l355 sig_type=std_logic lab=bias_upper_y_19}
C {sg13g2_pr/rhigh.sym} 740 1050 0 0 {name=Rbias_upper_y_20 w=0.5e-6 l=100u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 740 1020 0 0 {name=l357 sig_type=std_logic lab=bias_upper_y_19}
C {lab_pin.sym} 740 1080 0 0 {name=l358 sig_type=std_logic lab=bias_upper_y_20}
C {sg13g2_pr/rhigh.sym} 800 1050 0 0 {name=Rbias_upper_y_21 w=0.5e-6 l=100u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 1020 0 0 {name=l360 sig_type=std_logic lab=bias_upper_y_20}
C {lab_pin.sym} 800 1080 0 0 {name=l361 sig_type=std_logic lab=bias_upper_y_21}
C {sg13g2_pr/rhigh.sym} 860 1050 0 0 {name=Rbias_upper_y_22 w=0.5e-6 l=100u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 860 1020 0 0 {name=l363 sig_type=std_logic lab=bias_upper_y_21}
C {lab_pin.sym} 860 1080 0 0 {name=l364 sig_type=std_logic lab=bias_upper_y_22}
C {sg13g2_pr/rhigh.sym} 920 1050 0 0 {name=Rbias_upper_y_23 w=0.5e-6 l=100u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 920 1020 0 0 {name=l366 sig_type=std_logic lab=bias_upper_y_22}
C {lab_pin.sym} 920 1080 0 0 {name=l367 sig_type=std_logic lab=bias_upper_y_23}
C {sg13g2_pr/rhigh.sym} 980 1050 0 0 {name=Rbias_upper_y_24 w=0.5e-6 l=100u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 980 1020 0 0 {name=l369 sig_type=std_logic lab=bias_upper_y_23}
C {lab_pin.sym} 980 1080 0 0 {name=l370 sig_type=std_logic lab=middle_y}
C {sg13g2_pr/rhigh.sym} -400 1150 0 0 {name=Rbias_lower_y_1 w=0.5e-6 l=100u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -400 1120 0 0 {name=l372 sig_type=std_logic lab=middle_y}
C {lab_pin.sym} -400 1180 0 0 {name=l373 sig_type=std_logic lab=bias_lower_y_1}
C {sg13g2_pr/rhigh.sym} -340 1150 0 0 {name=Rbias_lower_y_2 w=0.5e-6 l=100u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -340 1120 0 0 {name=l375 sig_type=std_logic lab=bias_lower_y_1}
C {lab_pin.sym} -340 1180 0 0 {name=l376 sig_type=std_logic lab=bias_lower_y_2}
C {sg13g2_pr/rhigh.sym} -280 1150 0 0 {name=Rbias_lower_y_3 w=0.5e-6 l=100u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -280 1120 0 0 {name=l378 sig_type=std_logic lab=bias_lower_y_2}
C {lab_pin.sym} -280 1180 0 0 {name=l379 sig_type=std_logic lab=bias_lower_y_3}
C {sg13g2_pr/rhigh.sym} -220 1150 0 0 {name=Rbias_lower_y_4 w=0.5e-6 l=100u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -220 1120 0 0 {name=l381 sig_type=std_logic lab=bias_lower_y_3}
C {lab_pin.sym} -220 1180 0 0 {name=l382 sig_type=std_logic lab=bias_lower_y_4}
C {sg13g2_pr/rhigh.sym} -160 1150 0 0 {name=Rbias_lower_y_5 w=0.5e-6 l=100u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -160 1120 0 0 {name=l384 sig_type=std_logic lab=bias_lower_y_4}
C {lab_pin.sym} -160 1180 0 0 {name=l385 sig_type=std_logic lab=bias_lower_y_5}
C {sg13g2_pr/rhigh.sym} -100 1150 0 0 {name=Rbias_lower_y_6 w=0.5e-6 l=100u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -100 1120 0 0 {name=l387 sig_type=std_logic lab=bias_lower_y_5}
C {lab_pin.sym} -100 1180 0 0 {name=l388 sig_type=std_logic lab=bias_lower_y_6}
C {sg13g2_pr/rhigh.sym} -40 1150 0 0 {name=Rbias_lower_y_7 w=0.5e-6 l=100u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -40 1120 0 0 {name=l390 sig_type=std_logic lab=bias_lower_y_6}
C {lab_pin.sym} -40 1180 0 0 {name=l391 sig_type=std_logic lab=bias_lower_y_7}
C {sg13g2_pr/rhigh.sym} 20 1150 0 0 {name=Rbias_lower_y_8 w=0.5e-6 l=100u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 20 1120 0 0 {name=l393 sig_type=std_logic lab=bias_lower_y_7}
C {lab_pin.sym} 20 1180 0 0 {name=l394 sig_type=std_logic lab=bias_lower_y_8}
C {sg13g2_pr/rhigh.sym} 80 1150 0 0 {name=Rbias_lower_y_9 w=0.5e-6 l=100u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 80 1120 0 0 {name=l396 sig_type=std_logic lab=bias_lower_y_8}
C {lab_pin.sym} 80 1180 0 0 {name=l397 sig_type=std_logic lab=bias_lower_y_9}
C {sg13g2_pr/rhigh.sym} 140 1150 0 0 {name=Rbias_lower_y_10 w=0.5e-6 l=100u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 140 1120 0 0 {name=l399 sig_type=std_logic lab=bias_lower_y_9}
C {lab_pin.sym} 140 1180 0 0 {name=l400 sig_type=std_logic lab=bias_lower_y_10}
C {sg13g2_pr/rhigh.sym} 200 1150 0 0 {name=Rbias_lower_y_11 w=0.5e-6 l=100u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 1120 0 0 {name=l402 sig_type=std_logic lab=bias_lower_y_10}
C {lab_pin.sym} 200 1180 0 0 {name=l403 sig_type=std_logic lab=bias_lower_y_11}
C {sg13g2_pr/rhigh.sym} 260 1150 0 0 {name=Rbias_lower_y_12 w=0.5e-6 l=100u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 1120 0 0 {name=l405 sig_type=std_logic lab=bias_lower_y_11}
C {lab_pin.sym} 260 1180 0 0 {name=l406 sig_type=std_logic lab=bias_lower_y_12}
C {sg13g2_pr/rhigh.sym} 320 1150 0 0 {name=Rbias_lower_y_13 w=0.5e-6 l=100u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 1120 0 0 {name=l408 sig_type=std_logic lab=bias_lower_y_12}
C {lab_pin.sym} 320 1180 0 0 {name=l409 sig_type=std_logic lab=bias_lower_y_13}
C {sg13g2_pr/rhigh.sym} 380 1150 0 0 {name=Rbias_lower_y_14 w=0.5e-6 l=100u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 380 1120 0 0 {name=l411 sig_type=std_logic lab=bias_lower_y_13}
C {lab_pin.sym} 380 1180 0 0 {name=l412 sig_type=std_logic lab=bias_lower_y_14}
C {sg13g2_pr/rhigh.sym} 440 1150 0 0 {name=Rbias_lower_y_15 w=0.5e-6 l=100u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 440 1120 0 0 {name=l414 sig_type=std_logic lab=bias_lower_y_14}
C {lab_pin.sym} 440 1180 0 0 {name=l415 sig_type=std_logic lab=bias_lower_y_15}
C {sg13g2_pr/rhigh.sym} 500 1150 0 0 {name=Rbias_lower_y_16 w=0.5e-6 l=100u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 1120 0 0 {name=l417 sig_type=std_logic lab=bias_lower_y_15}
C {lab_pin.sym} 500 1180 0 0 {name=l418 sig_type=std_logic lab=bias_lower_y_16}
C {sg13g2_pr/rhigh.sym} 560 1150 0 0 {name=Rbias_lower_y_17 w=0.5e-6 l=100u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 560 1120 0 0 {name=l420 sig_type=std_logic lab=bias_lower_y_16}
C {lab_pin.sym} 560 1180 0 0 {name=l421 sig_type=std_logic lab=bias_lower_y_17}
C {sg13g2_pr/rhigh.sym} 620 1150 0 0 {name=Rbias_lower_y_18 w=0.5e-6 l=100u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 620 1120 0 0 {name=l423 sig_type=std_logic lab=bias_lower_y_17}
C {lab_pin.sym} 620 1180 0 0 {name=l424 sig_type=std_logic lab=bias_lower_y_18}
C {sg13g2_pr/rhigh.sym} 680 1150 0 0 {name=Rbias_lower_y_19 w=0.5e-6 l=100u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 680 1120 0 0 {name=l426 sig_type=std_logic lab=bias_lower_y_18}
C {lab_pin.sym} 680 1180 0 0 {name=l427 sig_type=std_logic lab=bias_lower_y_19}
C {sg13g2_pr/rhigh.sym} 740 1150 0 0 {name=Rbias_lower_y_20 w=0.5e-6 l=100u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 740 1120 0 0 {name=l429 sig_type=std_logic lab=bias_lower_y_19}
C {lab_pin.sym} 740 1180 0 0 {name=l430 sig_type=std_logic lab=bias_lower_y_20}
C {sg13g2_pr/rhigh.sym} 800 1150 0 0 {name=Rbias_lower_y_21 w=0.5e-6 l=100u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 1120 0 0 {name=l432 sig_type=std_logic lab=bias_lower_y_20}
C {lab_pin.sym} 800 1180 0 0 {name=l433 sig_type=std_logic lab=bias_lower_y_21}
C {sg13g2_pr/rhigh.sym} 860 1150 0 0 {name=Rbias_lower_y_22 w=0.5e-6 l=100u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 860 1120 0 0 {name=l435 sig_type=std_logic lab=bias_lower_y_21}
C {lab_pin.sym} 860 1180 0 0 {name=l436 sig_type=std_logic lab=bias_lower_y_22}
C {sg13g2_pr/rhigh.sym} 920 1150 0 0 {name=Rbias_lower_y_23 w=0.5e-6 l=100u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 920 1120 0 0 {name=l438 sig_type=std_logic lab=bias_lower_y_22}
C {lab_pin.sym} 920 1180 0 0 {name=l439 sig_type=std_logic lab=bias_lower_y_23}
C {sg13g2_pr/rhigh.sym} 980 1150 0 0 {name=Rbias_lower_y_24 w=0.5e-6 l=100u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 980 1120 0 0 {name=l441 sig_type=std_logic lab=bias_lower_y_23}
C {lab_pin.sym} 980 1180 0 0 {name=l442 sig_type=std_logic lab=VSS}
T {middle at VTUNE/2, 3.5 Mohm Thevenin} 1100 1100 0 0 0.2 0.2 {}
T {Common node} -600 1380 0 0 0.4 0.4 {}
T {0.5 Mohm line: holds the leakage offset near 1.5 mV at fast_hot and
sets the tuning pole (R C about 44 us)} 600 1630 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -400 1500 0 0 {name=Ccommon_1 model=cap_cmim w=70u l=70u m=1 spiceprefix=X}
C {lab_pin.sym} -400 1470 0 0 {name=l600 sig_type=std_logic lab=common}
C {lab_pin.sym} -400 1530 0 0 {name=l601 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} -340 1500 0 0 {name=Ccommon_2 model=cap_cmim w=70u l=70u m=1 spiceprefix=X}
C {lab_pin.sym} -340 1470 0 0 {name=l602 sig_type=std_logic lab=common}
C {lab_pin.sym} -340 1530 0 0 {name=l603 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} -280 1500 0 0 {name=Ccommon_3 model=cap_cmim w=70u l=70u m=1 spiceprefix=X}
C {lab_pin.sym} -280 1470 0 0 {name=l604 sig_type=std_logic lab=common}
C {lab_pin.sym} -280 1530 0 0 {name=l605 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} -220 1500 0 0 {name=Ccommon_4 model=cap_cmim w=70u l=70u m=1 spiceprefix=X}
C {lab_pin.sym} -220 1470 0 0 {name=l606 sig_type=std_logic lab=common}
C {lab_pin.sym} -220 1530 0 0 {name=l607 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} -160 1500 0 0 {name=Ccommon_5 model=cap_cmim w=70u l=70u m=1 spiceprefix=X}
C {lab_pin.sym} -160 1470 0 0 {name=l608 sig_type=std_logic lab=common}
C {lab_pin.sym} -160 1530 0 0 {name=l609 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} -100 1500 0 0 {name=Ccommon_6 model=cap_cmim w=70u l=70u m=1 spiceprefix=X}
C {lab_pin.sym} -100 1470 0 0 {name=l610 sig_type=std_logic lab=common}
C {lab_pin.sym} -100 1530 0 0 {name=l611 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} -40 1500 0 0 {name=Ccommon_7 model=cap_cmim w=70u l=70u m=1 spiceprefix=X}
C {lab_pin.sym} -40 1470 0 0 {name=l612 sig_type=std_logic lab=common}
C {lab_pin.sym} -40 1530 0 0 {name=l613 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 20 1500 0 0 {name=Ccommon_8 model=cap_cmim w=70u l=70u m=1 spiceprefix=X}
C {lab_pin.sym} 20 1470 0 0 {name=l614 sig_type=std_logic lab=common}
C {lab_pin.sym} 20 1530 0 0 {name=l615 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 80 1500 0 0 {name=Ccommon_9 model=cap_cmim w=70u l=70u m=1 spiceprefix=X}
C {lab_pin.sym} 80 1470 0 0 {name=l616 sig_type=std_logic lab=common}
C {lab_pin.sym} 80 1530 0 0 {name=l617 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 140 1500 0 0 {name=Ccommon_10 model=cap_cmim w=70u l=70u m=1 spiceprefix=X}
C {lab_pin.sym} 140 1470 0 0 {name=l618 sig_type=std_logic lab=common}
C {lab_pin.sym} 140 1530 0 0 {name=l619 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 200 1500 0 0 {name=Ccommon_11 model=cap_cmim w=70u l=70u m=1 spiceprefix=X}
C {lab_pin.sym} 200 1470 0 0 {name=l620 sig_type=std_logic lab=common}
C {lab_pin.sym} 200 1530 0 0 {name=l621 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 260 1500 0 0 {name=Ccommon_12 model=cap_cmim w=70u l=70u m=1 spiceprefix=X}
C {lab_pin.sym} 260 1470 0 0 {name=l622 sig_type=std_logic lab=common}
C {lab_pin.sym} 260 1530 0 0 {name=l623 sig_type=std_logic lab=VSS}
T {88 pF in PCells of at most 8 pF: the EN step reaches common through the
inner varactors and must stay under 5 mV. Common carries no differential
current, so this capacitance costs no tank loss} -400 1560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 400 1500 0 0 {name=Cwell_common model=cparasitic C=80f spiceprefix=X}
C {lab_pin.sym} 400 1470 0 0 {name=l624 sig_type=std_logic lab=common}
C {lab_pin.sym} 400 1530 0 0 {name=l625 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 500 1500 0 0 {name=Cplate_common model=cparasitic C=360f spiceprefix=X}
C {lab_pin.sym} 500 1470 0 0 {name=l626 sig_type=std_logic lab=common}
C {lab_pin.sym} 500 1530 0 0 {name=l627 sig_type=std_logic lab=VSS}
T {well and wire; MIM bottom plates at 0.006 fF/um2} 400 1560 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -400 1650 0 0 {name=Rbias_common_1 w=0.5e-6 l=60u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -400 1620 0 0 {name=l453 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} -400 1680 0 0 {name=l454 sig_type=std_logic lab=bias_common_1}
C {sg13g2_pr/rppd.sym} -340 1650 0 0 {name=Rbias_common_2 w=0.5e-6 l=60u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -340 1620 0 0 {name=l456 sig_type=std_logic lab=bias_common_1}
C {lab_pin.sym} -340 1680 0 0 {name=l457 sig_type=std_logic lab=bias_common_2}
C {sg13g2_pr/rppd.sym} -280 1650 0 0 {name=Rbias_common_3 w=0.5e-6 l=60u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -280 1620 0 0 {name=l459 sig_type=std_logic lab=bias_common_2}
C {lab_pin.sym} -280 1680 0 0 {name=l460 sig_type=std_logic lab=bias_common_3}
C {sg13g2_pr/rppd.sym} -220 1650 0 0 {name=Rbias_common_4 w=0.5e-6 l=60u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -220 1620 0 0 {name=l462 sig_type=std_logic lab=bias_common_3}
C {lab_pin.sym} -220 1680 0 0 {name=l463 sig_type=std_logic lab=bias_common_4}
C {sg13g2_pr/rppd.sym} -160 1650 0 0 {name=Rbias_common_5 w=0.5e-6 l=60u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -160 1620 0 0 {name=l465 sig_type=std_logic lab=bias_common_4}
C {lab_pin.sym} -160 1680 0 0 {name=l466 sig_type=std_logic lab=bias_common_5}
C {sg13g2_pr/rppd.sym} -100 1650 0 0 {name=Rbias_common_6 w=0.5e-6 l=60u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -100 1620 0 0 {name=l468 sig_type=std_logic lab=bias_common_5}
C {lab_pin.sym} -100 1680 0 0 {name=l469 sig_type=std_logic lab=bias_common_6}
C {sg13g2_pr/rppd.sym} -40 1650 0 0 {name=Rbias_common_7 w=0.5e-6 l=60u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -40 1620 0 0 {name=l471 sig_type=std_logic lab=bias_common_6}
C {lab_pin.sym} -40 1680 0 0 {name=l472 sig_type=std_logic lab=bias_common_7}
C {sg13g2_pr/rppd.sym} 20 1650 0 0 {name=Rbias_common_8 w=0.5e-6 l=60u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 20 1620 0 0 {name=l474 sig_type=std_logic lab=bias_common_7}
C {lab_pin.sym} 20 1680 0 0 {name=l475 sig_type=std_logic lab=bias_common_8}
C {sg13g2_pr/rppd.sym} 80 1650 0 0 {name=Rbias_common_9 w=0.5e-6 l=60u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 80 1620 0 0 {name=l477 sig_type=std_logic lab=bias_common_8}
C {lab_pin.sym} 80 1680 0 0 {name=l478 sig_type=std_logic lab=bias_common_9}
C {sg13g2_pr/rppd.sym} 140 1650 0 0 {name=Rbias_common_10 w=0.5e-6 l=60u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 140 1620 0 0 {name=l480 sig_type=std_logic lab=bias_common_9}
C {lab_pin.sym} 140 1680 0 0 {name=l481 sig_type=std_logic lab=bias_common_10}
C {sg13g2_pr/rppd.sym} 200 1650 0 0 {name=Rbias_common_11 w=0.5e-6 l=60u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 1620 0 0 {name=l483 sig_type=std_logic lab=bias_common_10}
C {lab_pin.sym} 200 1680 0 0 {name=l484 sig_type=std_logic lab=bias_common_11}
C {sg13g2_pr/rppd.sym} 260 1650 0 0 {name=Rbias_common_12 w=0.5e-6 l=60u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 1620 0 0 {name=l486 sig_type=std_logic lab=bias_common_11}
C {lab_pin.sym} 260 1680 0 0 {name=l487 sig_type=std_logic lab=bias_common_12}
C {sg13g2_pr/rppd.sym} 320 1650 0 0 {name=Rbias_common_13 w=0.5e-6 l=60u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 1620 0 0 {name=l489 sig_type=std_logic lab=bias_common_12}
C {lab_pin.sym} 320 1680 0 0 {name=l490 sig_type=std_logic lab=bias_common_13}
C {sg13g2_pr/rppd.sym} 380 1650 0 0 {name=Rbias_common_14 w=0.5e-6 l=60u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 380 1620 0 0 {name=l492 sig_type=std_logic lab=bias_common_13}
C {lab_pin.sym} 380 1680 0 0 {name=l493 sig_type=std_logic lab=bias_common_14}
C {sg13g2_pr/rppd.sym} 440 1650 0 0 {name=Rbias_common_15 w=0.5e-6 l=60u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 440 1620 0 0 {name=l495 sig_type=std_logic lab=bias_common_14}
C {lab_pin.sym} 440 1680 0 0 {name=l496 sig_type=std_logic lab=bias_common_15}
C {sg13g2_pr/rppd.sym} 500 1650 0 0 {name=Rbias_common_16 w=0.5e-6 l=60u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 1620 0 0 {name=l498 sig_type=std_logic lab=bias_common_15}
C {lab_pin.sym} 500 1680 0 0 {name=l499 sig_type=std_logic lab=common}
