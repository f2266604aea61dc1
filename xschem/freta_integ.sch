v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -600 40 0 0 {name=p2 lab=VSS}
C {ipin.sym} -600 80 0 0 {name=p3 lab=EN}
C {ipin.sym} -600 120 0 0 {name=p4 lab=VBNI}
C {ipin.sym} -600 160 0 0 {name=p5 lab=VBPI}
C {iopin.sym} -600 200 0 0 {name=p6 lab=CM}
C {ipin.sym} -600 240 0 0 {name=p7 lab=OUTP}
C {ipin.sym} -600 280 0 0 {name=p8 lab=OUTN}
C {ipin.sym} -600 320 0 0 {name=p9 lab=REF}
C {ipin.sym} -600 360 0 0 {name=p10 lab=IRST}
C {ipin.sym} -600 400 0 0 {name=p11 lab=FLIP}
C {ipin.sym} -600 440 0 0 {name=p12 lab=SGN}
C {ipin.sym} -600 480 0 0 {name=p13 lab=U0}
C {ipin.sym} -600 520 0 0 {name=p14 lab=U1}
C {ipin.sym} -600 560 0 0 {name=p15 lab=U2}
C {iopin.sym} -600 600 0 0 {name=p16 lab=X}
T {INTEGRATION CAPACITOR, COMMUTATOR AND RESET} -40 -60 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1 model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=PLA}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=PLB}
T {1.0 pF: 0.1 mV/ps with 100 uA units} -60 50 0 0 0.2 0.2 {}
C {pmos_lv.sym} 320 0 0 0 {name=M1 w=8u l=0.13u ng=4 m=1 ad=1.52p as=2.12p pd=9.52u ps=14.12u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 -30 0 0 {name=l3 lab=PLA}
C {lab_pin.sym} 300 0 0 0 {name=l4 lab=FLIP}
C {lab_pin.sym} 340 30 0 0 {name=l5 lab=X}
C {lab_pin.sym} 340 0 0 0 {name=l6 lab=VDD}
T {8u: flips in 50 ps, resets 1 pF in 1.5 ns with M5} 260 50 0 0 0.2 0.2 {}
C {pmos_lv.sym} 640 0 0 0 {name=M2 w=8u l=0.13u ng=4 m=1 ad=1.52p as=2.12p pd=9.52u ps=14.12u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 -30 0 0 {name=l7 lab=PLB}
C {lab_pin.sym} 620 0 0 0 {name=l8 lab=FLIP}
C {lab_pin.sym} 660 30 0 0 {name=l9 lab=CM}
C {lab_pin.sym} 660 0 0 0 {name=l10 lab=VDD}
C {pmos_lv.sym} 960 0 0 0 {name=M3 w=8u l=0.13u ng=4 m=1 ad=1.52p as=2.12p pd=9.52u ps=14.12u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 -30 0 0 {name=l11 lab=PLA}
C {lab_pin.sym} 940 0 0 0 {name=l12 lab=FLIPB}
C {lab_pin.sym} 980 30 0 0 {name=l13 lab=CM}
C {lab_pin.sym} 980 0 0 0 {name=l14 lab=VDD}
C {pmos_lv.sym} 1280 0 0 0 {name=M4 w=8u l=0.13u ng=4 m=1 ad=1.52p as=2.12p pd=9.52u ps=14.12u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 0 {name=l15 lab=PLB}
C {lab_pin.sym} 1260 0 0 0 {name=l16 lab=FLIPB}
C {lab_pin.sym} 1300 30 0 0 {name=l17 lab=X}
C {lab_pin.sym} 1300 0 0 0 {name=l18 lab=VDD}
C {pmos_lv.sym} 1600 0 0 0 {name=M6P w=2u l=0.13u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l19 lab=VDD}
C {lab_pin.sym} 1580 0 0 0 {name=l20 lab=FLIP}
C {lab_pin.sym} 1620 30 0 0 {name=l21 lab=FLIPB}
C {lab_pin.sym} 1620 0 0 0 {name=l22 lab=VDD}
C {nmos_lv.sym} 1920 0 0 0 {name=M6N w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 -30 0 0 {name=l23 lab=FLIPB}
C {lab_pin.sym} 1900 0 0 0 {name=l24 lab=FLIP}
C {lab_pin.sym} 1940 30 0 0 {name=l25 lab=VSS}
C {lab_pin.sym} 1940 0 0 0 {name=l26 lab=VSS}
C {pmos_lv.sym} 2240 0 0 0 {name=M5 w=4u l=0.13u ng=2 m=1 ad=0.76p as=1.36p pd=4.76u ps=9.36u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2260 -30 0 0 {name=l27 lab=CM}
C {lab_pin.sym} 2220 0 0 0 {name=l28 lab=IRSTB}
C {lab_pin.sym} 2260 30 0 0 {name=l29 lab=X}
C {lab_pin.sym} 2260 0 0 0 {name=l30 lab=VDD}
C {pmos_lv.sym} 0 260 0 0 {name=M7 w=2u l=0.13u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l31 lab=X}
C {lab_pin.sym} -20 260 0 0 {name=l32 lab=IRST}
C {lab_pin.sym} 20 290 0 0 {name=l33 lab=X}
C {lab_pin.sym} 20 260 0 0 {name=l34 lab=VDD}
T {half-size dummy takes back the release charge} -60 310 0 0 0.2 0.2 {}
C {pmos_lv.sym} 320 260 0 0 {name=M8P w=2u l=0.13u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 230 0 0 {name=l35 lab=VDD}
C {lab_pin.sym} 300 260 0 0 {name=l36 lab=IRST}
C {lab_pin.sym} 340 290 0 0 {name=l37 lab=IRSTB}
C {lab_pin.sym} 340 260 0 0 {name=l38 lab=VDD}
C {nmos_lv.sym} 640 260 0 0 {name=M8N w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 230 0 0 {name=l39 lab=IRSTB}
C {lab_pin.sym} 620 260 0 0 {name=l40 lab=IRST}
C {lab_pin.sym} 660 290 0 0 {name=l41 lab=VSS}
C {lab_pin.sym} 660 260 0 0 {name=l42 lab=VSS}
T {BIAS AND ENABLE} -40 460 0 0 0.3 0.3 {}
C {nmos_lv.sym} 0 520 0 0 {name=M11 w=4u l=0.5u ng=4 m=1 ad=0.76p as=1.06p pd=5.52u ps=8.12u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 490 0 0 {name=l43 lab=VCP}
C {lab_pin.sym} -20 520 0 0 {name=l44 lab=VBNI}
C {lab_pin.sym} 20 550 0 0 {name=l45 lab=ENB}
C {lab_pin.sym} 20 520 0 0 {name=l46 lab=VSS}
T {40 uA from four VBNI fingers, off while ENB is high} -60 570 0 0 0.2 0.2 {}
C {pmos_lv.sym} 320 520 0 0 {name=M12 w=32u l=0.5u ng=16 m=1 ad=6.08p as=6.68p pd=38.08u ps=42.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 490 0 0 {name=l47 lab=VDD}
C {lab_pin.sym} 300 520 0 0 {name=l48 lab=VBPL}
C {lab_pin.sym} 340 550 0 0 {name=l49 lab=PB}
C {lab_pin.sym} 340 520 0 0 {name=l50 lab=VDD}
T {40 uA for a 20 ns start-up} 260 570 0 0 0.2 0.2 {}
C {pmos_lv.sym} 640 520 0 0 {name=M13 w=6.4u l=0.25u ng=2 m=1 ad=1.216p as=2.176p pd=7.16u ps=14.16u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 490 0 0 {name=l51 lab=PB}
C {lab_pin.sym} 620 520 0 0 {name=l52 lab=VCP}
C {lab_pin.sym} 660 550 0 0 {name=l53 lab=VBPL}
C {lab_pin.sym} 660 520 0 0 {name=l54 lab=VDD}
C {sg13g2_pr/rppd.sym} 960 520 0 0 {name=R1 w=1e-6 l=34.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 490 0 0 {name=l55 lab=VBPL}
C {lab_pin.sym} 960 550 0 0 {name=l56 lab=VCP}
T {9k sets VCP under VBPL for the cascodes} 900 570 0 0 0.2 0.2 {}
C {pmos_lv.sym} 1280 520 0 0 {name=M14 w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 490 0 0 {name=l57 lab=VDD}
C {lab_pin.sym} 1260 520 0 0 {name=l58 lab=EN}
C {lab_pin.sym} 1300 550 0 0 {name=l59 lab=VBPL}
C {lab_pin.sym} 1300 520 0 0 {name=l60 lab=VDD}
T {turns the up sources off} 1220 570 0 0 0.2 0.2 {}
C {pmos_lv.sym} 1600 520 0 0 {name=M15 w=32u l=0.5u ng=16 m=1 ad=6.08p as=6.68p pd=38.08u ps=42.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 490 0 0 {name=l61 lab=VDD}
C {lab_pin.sym} 1580 520 0 0 {name=l62 lab=VBPL}
C {lab_pin.sym} 1620 550 0 0 {name=l63 lab=PR}
C {lab_pin.sym} 1620 520 0 0 {name=l64 lab=VDD}
T {replica, the down sinks copy the up current} 1540 570 0 0 0.2 0.2 {}
C {pmos_lv.sym} 1920 520 0 0 {name=M16 w=6.4u l=0.25u ng=2 m=1 ad=1.216p as=2.176p pd=7.16u ps=14.16u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1940 490 0 0 {name=l65 lab=PR}
C {lab_pin.sym} 1900 520 0 0 {name=l66 lab=VCP}
C {lab_pin.sym} 1940 550 0 0 {name=l67 lab=VCN}
C {lab_pin.sym} 1940 520 0 0 {name=l68 lab=VDD}
C {sg13g2_pr/rppd.sym} 2240 520 0 0 {name=R2 w=1e-6 l=19.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2240 490 0 0 {name=l69 lab=VCN}
C {lab_pin.sym} 2240 550 0 0 {name=l70 lab=VBNL}
T {5k sets VCN over VBNL} 2180 570 0 0 0.2 0.2 {}
C {nmos_lv.sym} 0 780 0 0 {name=M17 w=3.2u l=0.25u ng=1 m=1 ad=1.088p as=1.088p pd=7.08u ps=7.08u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 750 0 0 {name=l71 lab=VBNL}
C {lab_pin.sym} -20 780 0 0 {name=l72 lab=VCN}
C {lab_pin.sym} 20 810 0 0 {name=l73 lab=DR}
C {lab_pin.sym} 20 780 0 0 {name=l74 lab=VSS}
C {nmos_lv.sym} 320 780 0 0 {name=M18 w=4u l=0.5u ng=4 m=1 ad=0.76p as=1.06p pd=5.52u ps=8.12u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 750 0 0 {name=l75 lab=DR}
C {lab_pin.sym} 300 780 0 0 {name=l76 lab=VBNL}
C {lab_pin.sym} 340 810 0 0 {name=l77 lab=VSS}
C {lab_pin.sym} 340 780 0 0 {name=l78 lab=VSS}
T {four fingers of a down sink} 260 830 0 0 0.2 0.2 {}
C {pmos_lv.sym} 640 780 0 0 {name=M20P w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 750 0 0 {name=l79 lab=VDD}
C {lab_pin.sym} 620 780 0 0 {name=l80 lab=EN}
C {lab_pin.sym} 660 810 0 0 {name=l81 lab=ENB}
C {lab_pin.sym} 660 780 0 0 {name=l82 lab=VDD}
T {its NMOS carries the M11 branch} 580 830 0 0 0.2 0.2 {}
C {nmos_lv.sym} 960 780 0 0 {name=M20N w=4u l=0.13u ng=2 m=1 ad=0.76p as=1.36p pd=4.76u ps=9.36u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 750 0 0 {name=l83 lab=ENB}
C {lab_pin.sym} 940 780 0 0 {name=l84 lab=EN}
C {lab_pin.sym} 980 810 0 0 {name=l85 lab=VSS}
C {lab_pin.sym} 980 780 0 0 {name=l86 lab=VSS}
C {nmos_lv.sym} 1280 780 0 0 {name=M19 w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 750 0 0 {name=l87 lab=VBNL}
C {lab_pin.sym} 1260 780 0 0 {name=l88 lab=ENB}
C {lab_pin.sym} 1300 810 0 0 {name=l89 lab=VSS}
C {lab_pin.sym} 1300 780 0 0 {name=l90 lab=VSS}
T {turns the down sinks off} 1220 830 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 780 0 0 {name=C2 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 750 0 0 {name=l91 lab=VDD}
C {lab_pin.sym} 1600 810 0 0 {name=l92 lab=VBPL}
T {0.15 pF keeps start-up near 20 ns} 1540 830 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1920 780 0 0 {name=C3 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1920 750 0 0 {name=l93 lab=VCP}
C {lab_pin.sym} 1920 810 0 0 {name=l94 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 2240 780 0 0 {name=C4 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2240 750 0 0 {name=l95 lab=VCN}
C {lab_pin.sym} 2240 810 0 0 {name=l96 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 1040 0 0 {name=C5 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1010 0 0 {name=l97 lab=VBNL}
C {lab_pin.sym} 0 1070 0 0 {name=l98 lab=VSS}
C {sg13g2_pr/rppd.sym} 320 1040 0 0 {name=R3 w=2e-6 l=17.9e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 1010 0 0 {name=l99 lab=DU}
C {lab_pin.sym} 320 1070 0 0 {name=l100 lab=VSS}
T {up dump near 0.7 V with 300 uA} 260 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 640 1040 0 0 {name=R4 w=2e-6 l=10.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 1010 0 0 {name=l101 lab=VDD}
C {lab_pin.sym} 640 1070 0 0 {name=l102 lab=DD}
T {down dump near 0.8 V with 300 uA} 580 1090 0 0 0.2 0.2 {}
T {PACKET STEERING} -40 1240 0 0 0.3 0.3 {}
C {pmos_lv.sym} 0 1300 0 0 {name=M22P w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1270 0 0 {name=l103 lab=VDD}
C {lab_pin.sym} -20 1300 0 0 {name=l104 lab=SGN}
C {lab_pin.sym} 20 1330 0 0 {name=l105 lab=SGNB}
C {lab_pin.sym} 20 1300 0 0 {name=l106 lab=VDD}
C {nmos_lv.sym} 320 1300 0 0 {name=M22N w=0.5u l=0.13u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 1270 0 0 {name=l107 lab=SGNB}
C {lab_pin.sym} 300 1300 0 0 {name=l108 lab=SGN}
C {lab_pin.sym} 340 1330 0 0 {name=l109 lab=VSS}
C {lab_pin.sym} 340 1300 0 0 {name=l110 lab=VSS}
C {nmos_lv.sym} 640 1300 0 0 {name=M24 w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 1270 0 0 {name=l111 lab=UPE}
C {lab_pin.sym} 620 1300 0 0 {name=l112 lab=SGNB}
C {lab_pin.sym} 660 1330 0 0 {name=l113 lab=OUTN}
C {lab_pin.sym} 660 1300 0 0 {name=l114 lab=VSS}
T {transmission gate muxes pick the edges} 580 1350 0 0 0.2 0.2 {}
C {pmos_lv.sym} 960 1300 0 0 {name=M25 w=2u l=0.13u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 1270 0 0 {name=l115 lab=OUTN}
C {lab_pin.sym} 940 1300 0 0 {name=l116 lab=SGN}
C {lab_pin.sym} 980 1330 0 0 {name=l117 lab=UPE}
C {lab_pin.sym} 980 1300 0 0 {name=l118 lab=VDD}
C {nmos_lv.sym} 1280 1300 0 0 {name=M26 w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 1270 0 0 {name=l119 lab=UPE}
C {lab_pin.sym} 1260 1300 0 0 {name=l120 lab=SGN}
C {lab_pin.sym} 1300 1330 0 0 {name=l121 lab=OUTP}
C {lab_pin.sym} 1300 1300 0 0 {name=l122 lab=VSS}
C {pmos_lv.sym} 1600 1300 0 0 {name=M27 w=2u l=0.13u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1270 0 0 {name=l123 lab=OUTP}
C {lab_pin.sym} 1580 1300 0 0 {name=l124 lab=SGNB}
C {lab_pin.sym} 1620 1330 0 0 {name=l125 lab=UPE}
C {lab_pin.sym} 1620 1300 0 0 {name=l126 lab=VDD}
C {nmos_lv.sym} 1920 1300 0 0 {name=M28 w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 1270 0 0 {name=l127 lab=DNE}
C {lab_pin.sym} 1900 1300 0 0 {name=l128 lab=SGNB}
C {lab_pin.sym} 1940 1330 0 0 {name=l129 lab=OUTP}
C {lab_pin.sym} 1940 1300 0 0 {name=l130 lab=VSS}
C {pmos_lv.sym} 2240 1300 0 0 {name=M29 w=2u l=0.13u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2260 1270 0 0 {name=l131 lab=OUTP}
C {lab_pin.sym} 2220 1300 0 0 {name=l132 lab=SGN}
C {lab_pin.sym} 2260 1330 0 0 {name=l133 lab=DNE}
C {lab_pin.sym} 2260 1300 0 0 {name=l134 lab=VDD}
C {nmos_lv.sym} 0 1560 0 0 {name=M30 w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1530 0 0 {name=l135 lab=DNE}
C {lab_pin.sym} -20 1560 0 0 {name=l136 lab=SGN}
C {lab_pin.sym} 20 1590 0 0 {name=l137 lab=OUTN}
C {lab_pin.sym} 20 1560 0 0 {name=l138 lab=VSS}
C {pmos_lv.sym} 320 1560 0 0 {name=M31 w=2u l=0.13u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 1530 0 0 {name=l139 lab=OUTN}
C {lab_pin.sym} 300 1560 0 0 {name=l140 lab=SGNB}
C {lab_pin.sym} 340 1590 0 0 {name=l141 lab=DNE}
C {lab_pin.sym} 340 1560 0 0 {name=l142 lab=VDD}
C {pmos_lv.sym} 640 1560 0 0 {name=M32P w=2u l=0.13u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 1530 0 0 {name=l143 lab=VDD}
C {lab_pin.sym} 620 1560 0 0 {name=l144 lab=REF}
C {lab_pin.sym} 660 1590 0 0 {name=l145 lab=REFB}
C {lab_pin.sym} 660 1560 0 0 {name=l146 lab=VDD}
C {nmos_lv.sym} 960 1560 0 0 {name=M32N w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 1530 0 0 {name=l147 lab=REFB}
C {lab_pin.sym} 940 1560 0 0 {name=l148 lab=REF}
C {lab_pin.sym} 980 1590 0 0 {name=l149 lab=VSS}
C {lab_pin.sym} 980 1560 0 0 {name=l150 lab=VSS}
C {pmos_lv.sym} 1280 1560 0 0 {name=M34 w=2u l=0.13u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 1530 0 0 {name=l151 lab=VDD}
C {lab_pin.sym} 1260 1560 0 0 {name=l152 lab=UPE}
C {lab_pin.sym} 1300 1590 0 0 {name=l153 lab=UPB}
C {lab_pin.sym} 1300 1560 0 0 {name=l154 lab=VDD}
T {up and down logic are identical} 1220 1610 0 0 0.2 0.2 {}
C {pmos_lv.sym} 1600 1560 0 0 {name=M35 w=2u l=0.13u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1530 0 0 {name=l155 lab=VDD}
C {lab_pin.sym} 1580 1560 0 0 {name=l156 lab=REFB}
C {lab_pin.sym} 1620 1590 0 0 {name=l157 lab=UPB}
C {lab_pin.sym} 1620 1560 0 0 {name=l158 lab=VDD}
C {nmos_lv.sym} 1920 1560 0 0 {name=M36 w=2u l=0.13u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 1530 0 0 {name=l159 lab=UPB}
C {lab_pin.sym} 1900 1560 0 0 {name=l160 lab=UPE}
C {lab_pin.sym} 1940 1590 0 0 {name=l161 lab=UPS}
C {lab_pin.sym} 1940 1560 0 0 {name=l162 lab=VSS}
C {nmos_lv.sym} 2240 1560 0 0 {name=M37 w=2u l=0.13u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 1530 0 0 {name=l163 lab=UPS}
C {lab_pin.sym} 2220 1560 0 0 {name=l164 lab=REFB}
C {lab_pin.sym} 2260 1590 0 0 {name=l165 lab=VSS}
C {lab_pin.sym} 2260 1560 0 0 {name=l166 lab=VSS}
C {pmos_lv.sym} 0 1820 0 0 {name=M38P w=4u l=0.13u ng=2 m=1 ad=0.76p as=1.36p pd=4.76u ps=9.36u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1790 0 0 {name=l167 lab=VDD}
C {lab_pin.sym} -20 1820 0 0 {name=l168 lab=UPB}
C {lab_pin.sym} 20 1850 0 0 {name=l169 lab=UP}
C {lab_pin.sym} 20 1820 0 0 {name=l170 lab=VDD}
C {nmos_lv.sym} 320 1820 0 0 {name=M38N w=2u l=0.13u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 1790 0 0 {name=l171 lab=UP}
C {lab_pin.sym} 300 1820 0 0 {name=l172 lab=UPB}
C {lab_pin.sym} 340 1850 0 0 {name=l173 lab=VSS}
C {lab_pin.sym} 340 1820 0 0 {name=l174 lab=VSS}
C {pmos_lv.sym} 640 1820 0 0 {name=M40 w=2u l=0.13u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 1790 0 0 {name=l175 lab=VDD}
C {lab_pin.sym} 620 1820 0 0 {name=l176 lab=DNE}
C {lab_pin.sym} 660 1850 0 0 {name=l177 lab=DNB}
C {lab_pin.sym} 660 1820 0 0 {name=l178 lab=VDD}
C {pmos_lv.sym} 960 1820 0 0 {name=M41 w=2u l=0.13u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 1790 0 0 {name=l179 lab=VDD}
C {lab_pin.sym} 940 1820 0 0 {name=l180 lab=REFB}
C {lab_pin.sym} 980 1850 0 0 {name=l181 lab=DNB}
C {lab_pin.sym} 980 1820 0 0 {name=l182 lab=VDD}
C {nmos_lv.sym} 1280 1820 0 0 {name=M42 w=2u l=0.13u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 1790 0 0 {name=l183 lab=DNB}
C {lab_pin.sym} 1260 1820 0 0 {name=l184 lab=DNE}
C {lab_pin.sym} 1300 1850 0 0 {name=l185 lab=DNS}
C {lab_pin.sym} 1300 1820 0 0 {name=l186 lab=VSS}
C {nmos_lv.sym} 1600 1820 0 0 {name=M43 w=2u l=0.13u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1790 0 0 {name=l187 lab=DNS}
C {lab_pin.sym} 1580 1820 0 0 {name=l188 lab=REFB}
C {lab_pin.sym} 1620 1850 0 0 {name=l189 lab=VSS}
C {lab_pin.sym} 1620 1820 0 0 {name=l190 lab=VSS}
C {pmos_lv.sym} 1920 1820 0 0 {name=M44P w=4u l=0.13u ng=2 m=1 ad=0.76p as=1.36p pd=4.76u ps=9.36u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1940 1790 0 0 {name=l191 lab=VDD}
C {lab_pin.sym} 1900 1820 0 0 {name=l192 lab=DNB}
C {lab_pin.sym} 1940 1850 0 0 {name=l193 lab=DN}
C {lab_pin.sym} 1940 1820 0 0 {name=l194 lab=VDD}
C {nmos_lv.sym} 2240 1820 0 0 {name=M44N w=2u l=0.13u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 1790 0 0 {name=l195 lab=DN}
C {lab_pin.sym} 2220 1820 0 0 {name=l196 lab=DNB}
C {lab_pin.sym} 2260 1850 0 0 {name=l197 lab=VSS}
C {lab_pin.sym} 2260 1820 0 0 {name=l198 lab=VSS}
T {UNIT CELL 0} -40 2020 0 0 0.3 0.3 {}
C {pmos_lv.sym} 0 2080 0 0 {name=M50 w=2u l=0.13u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2050 0 0 {name=l199 lab=VDD}
C {lab_pin.sym} -20 2080 0 0 {name=l200 lab=UP}
C {lab_pin.sym} 20 2110 0 0 {name=l201 lab=GA0}
C {lab_pin.sym} 20 2080 0 0 {name=l202 lab=VDD}
T {a disabled unit holds its gates on their own charge} -60 2130 0 0 0.2 0.2 {}
C {nmos_lv.sym} 320 2080 0 0 {name=M51 w=2u l=0.13u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 2050 0 0 {name=l203 lab=GA0}
C {lab_pin.sym} 300 2080 0 0 {name=l204 lab=U0}
C {lab_pin.sym} 340 2110 0 0 {name=l205 lab=UPB}
C {lab_pin.sym} 340 2080 0 0 {name=l206 lab=VSS}
T {UPB is the foot, so only enabled units follow UP} 260 2130 0 0 0.2 0.2 {}
C {pmos_lv.sym} 640 2080 0 0 {name=M52P w=2u l=0.13u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 2050 0 0 {name=l207 lab=VDD}
C {lab_pin.sym} 620 2080 0 0 {name=l208 lab=GA0}
C {lab_pin.sym} 660 2110 0 0 {name=l209 lab=GB0}
C {lab_pin.sym} 660 2080 0 0 {name=l210 lab=VDD}
C {nmos_lv.sym} 960 2080 0 0 {name=M52N w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 2050 0 0 {name=l211 lab=GB0}
C {lab_pin.sym} 940 2080 0 0 {name=l212 lab=GA0}
C {lab_pin.sym} 980 2110 0 0 {name=l213 lab=VSS}
C {lab_pin.sym} 980 2080 0 0 {name=l214 lab=VSS}
C {pmos_lv.sym} 1280 2080 0 0 {name=M54 w=80u l=0.5u ng=40 m=1 ad=15.2p as=15.8p pd=95.2u ps=99.8u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 2050 0 0 {name=l215 lab=VDD}
C {lab_pin.sym} 1260 2080 0 0 {name=l216 lab=VBPL}
C {lab_pin.sym} 1300 2110 0 0 {name=l217 lab=US0}
C {lab_pin.sym} 1300 2080 0 0 {name=l218 lab=VDD}
T {100 uA, ten copies of M12} 1220 2130 0 0 0.2 0.2 {}
C {pmos_lv.sym} 1600 2080 0 0 {name=M55 w=4u l=0.13u ng=2 m=1 ad=0.76p as=1.36p pd=4.76u ps=9.36u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 2050 0 0 {name=l219 lab=US0}
C {lab_pin.sym} 1580 2080 0 0 {name=l220 lab=GA0}
C {lab_pin.sym} 1620 2110 0 0 {name=l221 lab=UX0}
C {lab_pin.sym} 1620 2080 0 0 {name=l222 lab=VDD}
T {steering pair under the cascodes} 1540 2130 0 0 0.2 0.2 {}
C {pmos_lv.sym} 1920 2080 0 0 {name=M56 w=4u l=0.13u ng=2 m=1 ad=0.76p as=1.36p pd=4.76u ps=9.36u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1940 2050 0 0 {name=l223 lab=US0}
C {lab_pin.sym} 1900 2080 0 0 {name=l224 lab=GB0}
C {lab_pin.sym} 1940 2110 0 0 {name=l225 lab=UD0}
C {lab_pin.sym} 1940 2080 0 0 {name=l226 lab=VDD}
C {pmos_lv.sym} 2240 2080 0 0 {name=M57 w=16u l=0.25u ng=4 m=1 ad=3.04p as=4.24p pd=17.52u ps=26.12u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2260 2050 0 0 {name=l227 lab=UX0}
C {lab_pin.sym} 2220 2080 0 0 {name=l228 lab=VCP}
C {lab_pin.sym} 2260 2110 0 0 {name=l229 lab=X}
C {lab_pin.sym} 2260 2080 0 0 {name=l230 lab=VDD}
T {fixed cascodes} 2180 2130 0 0 0.2 0.2 {}
C {pmos_lv.sym} 0 2340 0 0 {name=M58 w=16u l=0.25u ng=4 m=1 ad=3.04p as=4.24p pd=17.52u ps=26.12u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2310 0 0 {name=l231 lab=UD0}
C {lab_pin.sym} -20 2340 0 0 {name=l232 lab=VCP}
C {lab_pin.sym} 20 2370 0 0 {name=l233 lab=DU}
C {lab_pin.sym} 20 2340 0 0 {name=l234 lab=VDD}
C {pmos_lv.sym} 320 2340 0 0 {name=M59 w=2u l=0.13u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 2310 0 0 {name=l235 lab=VDD}
C {lab_pin.sym} 300 2340 0 0 {name=l236 lab=DN}
C {lab_pin.sym} 340 2370 0 0 {name=l237 lab=GC0}
C {lab_pin.sym} 340 2340 0 0 {name=l238 lab=VDD}
C {nmos_lv.sym} 640 2340 0 0 {name=M60 w=2u l=0.13u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 2310 0 0 {name=l239 lab=GC0}
C {lab_pin.sym} 620 2340 0 0 {name=l240 lab=U0}
C {lab_pin.sym} 660 2370 0 0 {name=l241 lab=DNB}
C {lab_pin.sym} 660 2340 0 0 {name=l242 lab=VSS}
C {pmos_lv.sym} 960 2340 0 0 {name=M61P w=2u l=0.13u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 2310 0 0 {name=l243 lab=VDD}
C {lab_pin.sym} 940 2340 0 0 {name=l244 lab=GC0}
C {lab_pin.sym} 980 2370 0 0 {name=l245 lab=GD0}
C {lab_pin.sym} 980 2340 0 0 {name=l246 lab=VDD}
C {nmos_lv.sym} 1280 2340 0 0 {name=M61N w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 2310 0 0 {name=l247 lab=GD0}
C {lab_pin.sym} 1260 2340 0 0 {name=l248 lab=GC0}
C {lab_pin.sym} 1300 2370 0 0 {name=l249 lab=VSS}
C {lab_pin.sym} 1300 2340 0 0 {name=l250 lab=VSS}
C {nmos_lv.sym} 1600 2340 0 0 {name=M63 w=10u l=0.5u ng=10 m=1 ad=1.9p as=2.2p pd=13.8u ps=16.4u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 2310 0 0 {name=l251 lab=DS0}
C {lab_pin.sym} 1580 2340 0 0 {name=l252 lab=VBNL}
C {lab_pin.sym} 1620 2370 0 0 {name=l253 lab=VSS}
C {lab_pin.sym} 1620 2340 0 0 {name=l254 lab=VSS}
T {100 uA, ten copies of M18} 1540 2390 0 0 0.2 0.2 {}
C {nmos_lv.sym} 1920 2340 0 0 {name=M64 w=2u l=0.13u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 2310 0 0 {name=l255 lab=DX0}
C {lab_pin.sym} 1900 2340 0 0 {name=l256 lab=GD0}
C {lab_pin.sym} 1940 2370 0 0 {name=l257 lab=DS0}
C {lab_pin.sym} 1940 2340 0 0 {name=l258 lab=VSS}
C {nmos_lv.sym} 2240 2340 0 0 {name=M65 w=2u l=0.13u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 2310 0 0 {name=l259 lab=DE0}
C {lab_pin.sym} 2220 2340 0 0 {name=l260 lab=GC0}
C {lab_pin.sym} 2260 2370 0 0 {name=l261 lab=DS0}
C {lab_pin.sym} 2260 2340 0 0 {name=l262 lab=VSS}
C {nmos_lv.sym} 0 2600 0 0 {name=M66 w=8u l=0.25u ng=2 m=1 ad=1.52p as=2.72p pd=8.76u ps=17.36u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2570 0 0 {name=l263 lab=X}
C {lab_pin.sym} -20 2600 0 0 {name=l264 lab=VCN}
C {lab_pin.sym} 20 2630 0 0 {name=l265 lab=DX0}
C {lab_pin.sym} 20 2600 0 0 {name=l266 lab=VSS}
C {nmos_lv.sym} 320 2600 0 0 {name=M67 w=8u l=0.25u ng=2 m=1 ad=1.52p as=2.72p pd=8.76u ps=17.36u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 2570 0 0 {name=l267 lab=DD}
C {lab_pin.sym} 300 2600 0 0 {name=l268 lab=VCN}
C {lab_pin.sym} 340 2630 0 0 {name=l269 lab=DE0}
C {lab_pin.sym} 340 2600 0 0 {name=l270 lab=VSS}
T {UNIT CELL 1} -40 2800 0 0 0.3 0.3 {}
C {pmos_lv.sym} 0 2860 0 0 {name=M70 w=2u l=0.13u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2830 0 0 {name=l271 lab=VDD}
C {lab_pin.sym} -20 2860 0 0 {name=l272 lab=UP}
C {lab_pin.sym} 20 2890 0 0 {name=l273 lab=GA1}
C {lab_pin.sym} 20 2860 0 0 {name=l274 lab=VDD}
C {nmos_lv.sym} 320 2860 0 0 {name=M71 w=2u l=0.13u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 2830 0 0 {name=l275 lab=GA1}
C {lab_pin.sym} 300 2860 0 0 {name=l276 lab=U1}
C {lab_pin.sym} 340 2890 0 0 {name=l277 lab=UPB}
C {lab_pin.sym} 340 2860 0 0 {name=l278 lab=VSS}
C {pmos_lv.sym} 640 2860 0 0 {name=M72P w=2u l=0.13u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 2830 0 0 {name=l279 lab=VDD}
C {lab_pin.sym} 620 2860 0 0 {name=l280 lab=GA1}
C {lab_pin.sym} 660 2890 0 0 {name=l281 lab=GB1}
C {lab_pin.sym} 660 2860 0 0 {name=l282 lab=VDD}
C {nmos_lv.sym} 960 2860 0 0 {name=M72N w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 2830 0 0 {name=l283 lab=GB1}
C {lab_pin.sym} 940 2860 0 0 {name=l284 lab=GA1}
C {lab_pin.sym} 980 2890 0 0 {name=l285 lab=VSS}
C {lab_pin.sym} 980 2860 0 0 {name=l286 lab=VSS}
C {pmos_lv.sym} 1280 2860 0 0 {name=M74 w=80u l=0.5u ng=40 m=1 ad=15.2p as=15.8p pd=95.2u ps=99.8u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 2830 0 0 {name=l287 lab=VDD}
C {lab_pin.sym} 1260 2860 0 0 {name=l288 lab=VBPL}
C {lab_pin.sym} 1300 2890 0 0 {name=l289 lab=US1}
C {lab_pin.sym} 1300 2860 0 0 {name=l290 lab=VDD}
C {pmos_lv.sym} 1600 2860 0 0 {name=M75 w=4u l=0.13u ng=2 m=1 ad=0.76p as=1.36p pd=4.76u ps=9.36u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 2830 0 0 {name=l291 lab=US1}
C {lab_pin.sym} 1580 2860 0 0 {name=l292 lab=GA1}
C {lab_pin.sym} 1620 2890 0 0 {name=l293 lab=UX1}
C {lab_pin.sym} 1620 2860 0 0 {name=l294 lab=VDD}
C {pmos_lv.sym} 1920 2860 0 0 {name=M76 w=4u l=0.13u ng=2 m=1 ad=0.76p as=1.36p pd=4.76u ps=9.36u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1940 2830 0 0 {name=l295 lab=US1}
C {lab_pin.sym} 1900 2860 0 0 {name=l296 lab=GB1}
C {lab_pin.sym} 1940 2890 0 0 {name=l297 lab=UD1}
C {lab_pin.sym} 1940 2860 0 0 {name=l298 lab=VDD}
C {pmos_lv.sym} 2240 2860 0 0 {name=M77 w=16u l=0.25u ng=4 m=1 ad=3.04p as=4.24p pd=17.52u ps=26.12u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2260 2830 0 0 {name=l299 lab=UX1}
C {lab_pin.sym} 2220 2860 0 0 {name=l300 lab=VCP}
C {lab_pin.sym} 2260 2890 0 0 {name=l301 lab=X}
C {lab_pin.sym} 2260 2860 0 0 {name=l302 lab=VDD}
C {pmos_lv.sym} 0 3120 0 0 {name=M78 w=16u l=0.25u ng=4 m=1 ad=3.04p as=4.24p pd=17.52u ps=26.12u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3090 0 0 {name=l303 lab=UD1}
C {lab_pin.sym} -20 3120 0 0 {name=l304 lab=VCP}
C {lab_pin.sym} 20 3150 0 0 {name=l305 lab=DU}
C {lab_pin.sym} 20 3120 0 0 {name=l306 lab=VDD}
C {pmos_lv.sym} 320 3120 0 0 {name=M79 w=2u l=0.13u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 3090 0 0 {name=l307 lab=VDD}
C {lab_pin.sym} 300 3120 0 0 {name=l308 lab=DN}
C {lab_pin.sym} 340 3150 0 0 {name=l309 lab=GC1}
C {lab_pin.sym} 340 3120 0 0 {name=l310 lab=VDD}
C {nmos_lv.sym} 640 3120 0 0 {name=M80 w=2u l=0.13u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 3090 0 0 {name=l311 lab=GC1}
C {lab_pin.sym} 620 3120 0 0 {name=l312 lab=U1}
C {lab_pin.sym} 660 3150 0 0 {name=l313 lab=DNB}
C {lab_pin.sym} 660 3120 0 0 {name=l314 lab=VSS}
C {pmos_lv.sym} 960 3120 0 0 {name=M81P w=2u l=0.13u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 3090 0 0 {name=l315 lab=VDD}
C {lab_pin.sym} 940 3120 0 0 {name=l316 lab=GC1}
C {lab_pin.sym} 980 3150 0 0 {name=l317 lab=GD1}
C {lab_pin.sym} 980 3120 0 0 {name=l318 lab=VDD}
C {nmos_lv.sym} 1280 3120 0 0 {name=M81N w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 3090 0 0 {name=l319 lab=GD1}
C {lab_pin.sym} 1260 3120 0 0 {name=l320 lab=GC1}
C {lab_pin.sym} 1300 3150 0 0 {name=l321 lab=VSS}
C {lab_pin.sym} 1300 3120 0 0 {name=l322 lab=VSS}
C {nmos_lv.sym} 1600 3120 0 0 {name=M83 w=10u l=0.5u ng=10 m=1 ad=1.9p as=2.2p pd=13.8u ps=16.4u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 3090 0 0 {name=l323 lab=DS1}
C {lab_pin.sym} 1580 3120 0 0 {name=l324 lab=VBNL}
C {lab_pin.sym} 1620 3150 0 0 {name=l325 lab=VSS}
C {lab_pin.sym} 1620 3120 0 0 {name=l326 lab=VSS}
C {nmos_lv.sym} 1920 3120 0 0 {name=M84 w=2u l=0.13u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 3090 0 0 {name=l327 lab=DX1}
C {lab_pin.sym} 1900 3120 0 0 {name=l328 lab=GD1}
C {lab_pin.sym} 1940 3150 0 0 {name=l329 lab=DS1}
C {lab_pin.sym} 1940 3120 0 0 {name=l330 lab=VSS}
C {nmos_lv.sym} 2240 3120 0 0 {name=M85 w=2u l=0.13u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 3090 0 0 {name=l331 lab=DE1}
C {lab_pin.sym} 2220 3120 0 0 {name=l332 lab=GC1}
C {lab_pin.sym} 2260 3150 0 0 {name=l333 lab=DS1}
C {lab_pin.sym} 2260 3120 0 0 {name=l334 lab=VSS}
C {nmos_lv.sym} 0 3380 0 0 {name=M86 w=8u l=0.25u ng=2 m=1 ad=1.52p as=2.72p pd=8.76u ps=17.36u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3350 0 0 {name=l335 lab=X}
C {lab_pin.sym} -20 3380 0 0 {name=l336 lab=VCN}
C {lab_pin.sym} 20 3410 0 0 {name=l337 lab=DX1}
C {lab_pin.sym} 20 3380 0 0 {name=l338 lab=VSS}
C {nmos_lv.sym} 320 3380 0 0 {name=M87 w=8u l=0.25u ng=2 m=1 ad=1.52p as=2.72p pd=8.76u ps=17.36u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 3350 0 0 {name=l339 lab=DD}
C {lab_pin.sym} 300 3380 0 0 {name=l340 lab=VCN}
C {lab_pin.sym} 340 3410 0 0 {name=l341 lab=DE1}
C {lab_pin.sym} 340 3380 0 0 {name=l342 lab=VSS}
T {UNIT CELL 2} -40 3580 0 0 0.3 0.3 {}
C {pmos_lv.sym} 0 3640 0 0 {name=M90 w=2u l=0.13u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3610 0 0 {name=l343 lab=VDD}
C {lab_pin.sym} -20 3640 0 0 {name=l344 lab=UP}
C {lab_pin.sym} 20 3670 0 0 {name=l345 lab=GA2}
C {lab_pin.sym} 20 3640 0 0 {name=l346 lab=VDD}
C {nmos_lv.sym} 320 3640 0 0 {name=M91 w=2u l=0.13u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 3610 0 0 {name=l347 lab=GA2}
C {lab_pin.sym} 300 3640 0 0 {name=l348 lab=U2}
C {lab_pin.sym} 340 3670 0 0 {name=l349 lab=UPB}
C {lab_pin.sym} 340 3640 0 0 {name=l350 lab=VSS}
C {pmos_lv.sym} 640 3640 0 0 {name=M92P w=2u l=0.13u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 3610 0 0 {name=l351 lab=VDD}
C {lab_pin.sym} 620 3640 0 0 {name=l352 lab=GA2}
C {lab_pin.sym} 660 3670 0 0 {name=l353 lab=GB2}
C {lab_pin.sym} 660 3640 0 0 {name=l354 lab=VDD}
C {nmos_lv.sym} 960 3640 0 0 {name=M92N w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 3610 0 0 {name=l355 lab=GB2}
C {lab_pin.sym} 940 3640 0 0 {name=l356 lab=GA2}
C {lab_pin.sym} 980 3670 0 0 {name=l357 lab=VSS}
C {lab_pin.sym} 980 3640 0 0 {name=l358 lab=VSS}
C {pmos_lv.sym} 1280 3640 0 0 {name=M94 w=80u l=0.5u ng=40 m=1 ad=15.2p as=15.8p pd=95.2u ps=99.8u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 3610 0 0 {name=l359 lab=VDD}
C {lab_pin.sym} 1260 3640 0 0 {name=l360 lab=VBPL}
C {lab_pin.sym} 1300 3670 0 0 {name=l361 lab=US2}
C {lab_pin.sym} 1300 3640 0 0 {name=l362 lab=VDD}
C {pmos_lv.sym} 1600 3640 0 0 {name=M95 w=4u l=0.13u ng=2 m=1 ad=0.76p as=1.36p pd=4.76u ps=9.36u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 3610 0 0 {name=l363 lab=US2}
C {lab_pin.sym} 1580 3640 0 0 {name=l364 lab=GA2}
C {lab_pin.sym} 1620 3670 0 0 {name=l365 lab=UX2}
C {lab_pin.sym} 1620 3640 0 0 {name=l366 lab=VDD}
C {pmos_lv.sym} 1920 3640 0 0 {name=M96 w=4u l=0.13u ng=2 m=1 ad=0.76p as=1.36p pd=4.76u ps=9.36u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1940 3610 0 0 {name=l367 lab=US2}
C {lab_pin.sym} 1900 3640 0 0 {name=l368 lab=GB2}
C {lab_pin.sym} 1940 3670 0 0 {name=l369 lab=UD2}
C {lab_pin.sym} 1940 3640 0 0 {name=l370 lab=VDD}
C {pmos_lv.sym} 2240 3640 0 0 {name=M97 w=16u l=0.25u ng=4 m=1 ad=3.04p as=4.24p pd=17.52u ps=26.12u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2260 3610 0 0 {name=l371 lab=UX2}
C {lab_pin.sym} 2220 3640 0 0 {name=l372 lab=VCP}
C {lab_pin.sym} 2260 3670 0 0 {name=l373 lab=X}
C {lab_pin.sym} 2260 3640 0 0 {name=l374 lab=VDD}
C {pmos_lv.sym} 0 3900 0 0 {name=M98 w=16u l=0.25u ng=4 m=1 ad=3.04p as=4.24p pd=17.52u ps=26.12u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3870 0 0 {name=l375 lab=UD2}
C {lab_pin.sym} -20 3900 0 0 {name=l376 lab=VCP}
C {lab_pin.sym} 20 3930 0 0 {name=l377 lab=DU}
C {lab_pin.sym} 20 3900 0 0 {name=l378 lab=VDD}
C {pmos_lv.sym} 320 3900 0 0 {name=M99 w=2u l=0.13u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 3870 0 0 {name=l379 lab=VDD}
C {lab_pin.sym} 300 3900 0 0 {name=l380 lab=DN}
C {lab_pin.sym} 340 3930 0 0 {name=l381 lab=GC2}
C {lab_pin.sym} 340 3900 0 0 {name=l382 lab=VDD}
C {nmos_lv.sym} 640 3900 0 0 {name=M100 w=2u l=0.13u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 3870 0 0 {name=l383 lab=GC2}
C {lab_pin.sym} 620 3900 0 0 {name=l384 lab=U2}
C {lab_pin.sym} 660 3930 0 0 {name=l385 lab=DNB}
C {lab_pin.sym} 660 3900 0 0 {name=l386 lab=VSS}
C {pmos_lv.sym} 960 3900 0 0 {name=M101P w=2u l=0.13u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 3870 0 0 {name=l387 lab=VDD}
C {lab_pin.sym} 940 3900 0 0 {name=l388 lab=GC2}
C {lab_pin.sym} 980 3930 0 0 {name=l389 lab=GD2}
C {lab_pin.sym} 980 3900 0 0 {name=l390 lab=VDD}
C {nmos_lv.sym} 1280 3900 0 0 {name=M101N w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 3870 0 0 {name=l391 lab=GD2}
C {lab_pin.sym} 1260 3900 0 0 {name=l392 lab=GC2}
C {lab_pin.sym} 1300 3930 0 0 {name=l393 lab=VSS}
C {lab_pin.sym} 1300 3900 0 0 {name=l394 lab=VSS}
C {nmos_lv.sym} 1600 3900 0 0 {name=M103 w=10u l=0.5u ng=10 m=1 ad=1.9p as=2.2p pd=13.8u ps=16.4u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 3870 0 0 {name=l395 lab=DS2}
C {lab_pin.sym} 1580 3900 0 0 {name=l396 lab=VBNL}
C {lab_pin.sym} 1620 3930 0 0 {name=l397 lab=VSS}
C {lab_pin.sym} 1620 3900 0 0 {name=l398 lab=VSS}
C {nmos_lv.sym} 1920 3900 0 0 {name=M104 w=2u l=0.13u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 3870 0 0 {name=l399 lab=DX2}
C {lab_pin.sym} 1900 3900 0 0 {name=l400 lab=GD2}
C {lab_pin.sym} 1940 3930 0 0 {name=l401 lab=DS2}
C {lab_pin.sym} 1940 3900 0 0 {name=l402 lab=VSS}
C {nmos_lv.sym} 2240 3900 0 0 {name=M105 w=2u l=0.13u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 3870 0 0 {name=l403 lab=DE2}
C {lab_pin.sym} 2220 3900 0 0 {name=l404 lab=GC2}
C {lab_pin.sym} 2260 3930 0 0 {name=l405 lab=DS2}
C {lab_pin.sym} 2260 3900 0 0 {name=l406 lab=VSS}
C {nmos_lv.sym} 0 4160 0 0 {name=M106 w=8u l=0.25u ng=2 m=1 ad=1.52p as=2.72p pd=8.76u ps=17.36u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 4130 0 0 {name=l407 lab=X}
C {lab_pin.sym} -20 4160 0 0 {name=l408 lab=VCN}
C {lab_pin.sym} 20 4190 0 0 {name=l409 lab=DX2}
C {lab_pin.sym} 20 4160 0 0 {name=l410 lab=VSS}
C {nmos_lv.sym} 320 4160 0 0 {name=M107 w=8u l=0.25u ng=2 m=1 ad=1.52p as=2.72p pd=8.76u ps=17.36u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 4130 0 0 {name=l411 lab=DD}
C {lab_pin.sym} 300 4160 0 0 {name=l412 lab=VCN}
C {lab_pin.sym} 340 4190 0 0 {name=l413 lab=DE2}
C {lab_pin.sym} 340 4160 0 0 {name=l414 lab=VSS}
T {Multi-finger MOS: drains on inner strips 0.38u long, sources on the two outer strips 0.34u and the other inner ones} -600 -120 0 0 0.2 0.2 {}
