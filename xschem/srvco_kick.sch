v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------
* srvco_kick.sch  start kick: the preset's falling edge into the tail drains
* ----------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=VCC}
C {iopin.sym} -400 -260 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -220 0 0 {name=p3 lab=PRESET}
C {iopin.sym} -400 -180 0 0 {name=p4 lab=D1}
C {iopin.sym} -400 -140 0 0 {name=p5 lab=D2}
T {input inverter: light load on PRESET} -40 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -60 0 0 {name=MAp
l=0.13u
w=8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=kick_n}
C {lab_pin.sym} -20 -60 0 0 {name=l2 sig_type=std_logic lab=PRESET}
C {lab_pin.sym} 20 -90 0 1 {name=l3 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 20 -60 0 1 {name=l4 sig_type=std_logic lab=VCC}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=MAn
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 30 0 1 {name=l5 sig_type=std_logic lab=kick_n}
C {lab_pin.sym} -20 60 0 0 {name=l6 sig_type=std_logic lab=PRESET}
C {lab_pin.sym} 20 90 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 60 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {4 and 8 um: an estimated 15 fF on PRESET, whose 2 and 4 um driver also serves the bias and bank} 60 -70 0 0 0.2 0.2 {}
T {kick drivers: kick_p follows PRESET, kick_q is its inverse} 360 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -60 0 0 {name=MBp
l=0.13u
w=20u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 -30 0 1 {name=l9 sig_type=std_logic lab=kick_p}
C {lab_pin.sym} 380 -60 0 0 {name=l10 sig_type=std_logic lab=kick_n}
C {lab_pin.sym} 420 -90 0 1 {name=l11 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 420 -60 0 1 {name=l12 sig_type=std_logic lab=VCC}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 60 0 0 {name=MBn
l=0.13u
w=10u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 30 0 1 {name=l13 sig_type=std_logic lab=kick_p}
C {lab_pin.sym} 380 60 0 0 {name=l14 sig_type=std_logic lab=kick_n}
C {lab_pin.sym} 420 90 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 60 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -60 0 0 {name=MCp
l=0.13u
w=20u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 820 -30 0 1 {name=l17 sig_type=std_logic lab=kick_q}
C {lab_pin.sym} 780 -60 0 0 {name=l18 sig_type=std_logic lab=kick_p}
C {lab_pin.sym} 820 -90 0 1 {name=l19 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 820 -60 0 1 {name=l20 sig_type=std_logic lab=VCC}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 60 0 0 {name=MCn
l=0.13u
w=10u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 30 0 1 {name=l21 sig_type=std_logic lab=kick_q}
C {lab_pin.sym} 780 60 0 0 {name=l22 sig_type=std_logic lab=kick_p}
C {lab_pin.sym} 820 90 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 60 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {10 and 20 um: an estimated 60 ohm into 0.3 pF, so each edge takes some 40 ps and carries the 10 GHz content} 460 -70 0 0 0.2 0.2 {}
T {kick_q lags kick_p by one stage (an estimated 15 ps, 54 degrees at 10 GHz): the differential kick keeps about 0.9 of its size} 460 110 0 0 0.2 0.2 {}
T {kick capacitors, one a drain} 1160 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 1200 -60 0 0 {name=CK1
model=cap_cmim
w=14.1e-6
l=14.1e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 1200 -90 0 1 {name=l25 sig_type=std_logic lab=kick_p}
C {lab_pin.sym} 1200 -30 0 1 {name=l26 sig_type=std_logic lab=D1}
C {sg13g2_pr/cap_cmim.sym} 1200 100 0 0 {name=CK2
model=cap_cmim
w=14.1e-6
l=14.1e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 1200 70 0 1 {name=l27 sig_type=std_logic lab=kick_q}
C {lab_pin.sym} 1200 130 0 1 {name=l28 sig_type=std_logic lab=D2}
T {0.3 pF a side: at the preset's end D1 steps down and D2 up, about 100 times the thermal seed by 7 ns after EN} 1260 -80 0 0 0.2 0.2 {}
T {(band 00 at tt and 105 C); the drains sit behind the 10 pF tail filters, off the tank: 0.6 pF moved f by 0.5 MHz (doc/failures.md, section 17)} 1260 -50 0 0 0.2 0.2 {}
T {after the preset kick_p rests at VSS and kick_q at VCC: both capacitors see a driven node, so the two sides stay alike} 1260 80 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1700 -60 0 0 {name=CPP model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1700 -90 0 0 {name=l29 sig_type=std_logic lab=kick_p}
C {lab_pin.sym} 1700 -30 0 0 {name=l30 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1800 -60 0 0 {name=CPQ model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1800 -90 0 0 {name=l31 sig_type=std_logic lab=kick_q}
C {lab_pin.sym} 1800 -30 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {estimated wire loads to the core's drains} 1660 10 0 0 0.2 0.2 {}
