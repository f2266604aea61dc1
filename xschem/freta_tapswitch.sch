v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -600 40 0 0 {name=p2 lab=VSS}
C {ipin.sym} -600 80 0 0 {name=p3 lab=TRK}
C {ipin.sym} -600 120 0 0 {name=p4 lab=SEL0}
C {ipin.sym} -600 160 0 0 {name=p5 lab=SEL1}
C {ipin.sym} -600 200 0 0 {name=p6 lab=SEL2}
C {ipin.sym} -600 240 0 0 {name=p7 lab=SEL3}
C {ipin.sym} -600 280 0 0 {name=p8 lab=TAP0}
C {ipin.sym} -600 320 0 0 {name=p9 lab=TAP1}
C {ipin.sym} -600 360 0 0 {name=p10 lab=TAP2}
C {ipin.sym} -600 400 0 0 {name=p11 lab=TAP3}
C {opin.sym} -600 440 0 0 {name=p12 lab=VOUT}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 0 0 0 0 {name=XEN0 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} -60 -20 0 0 {name=l1 lab=TRK}
C {lab_pin.sym} -60 20 0 0 {name=l2 lab=SEL0}
C {lab_pin.sym} 60 0 0 0 {name=l3 lab=ENB0}
T {tap k tracks while TRK and SELk are high} -60 60 0 0 0.2 0.2 {}
C {nmos_lv.sym} 320 0 0 0 {name=MENN0 w=0.5u l=0.13u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 -30 0 0 {name=l4 lab=EN0}
C {lab_pin.sym} 300 0 0 0 {name=l5 lab=ENB0}
C {lab_pin.sym} 340 30 0 0 {name=l6 lab=VSS}
C {lab_pin.sym} 340 0 0 0 {name=l7 lab=VSS}
C {pmos_lv.sym} 640 0 0 0 {name=MENP0 w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 -30 0 0 {name=l8 lab=VDD}
C {lab_pin.sym} 620 0 0 0 {name=l9 lab=ENB0}
C {lab_pin.sym} 660 30 0 0 {name=l10 lab=EN0}
C {lab_pin.sym} 660 0 0 0 {name=l11 lab=VDD}
C {nmos_lv.sym} 960 0 0 0 {name=MSW0 w=2.5u l=0.13u ng=1 m=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -30 0 0 {name=l12 lab=TAP0}
C {lab_pin.sym} 940 0 0 0 {name=l13 lab=GATE0}
C {lab_pin.sym} 980 30 0 0 {name=l14 lab=VOUT}
C {lab_pin.sym} 980 0 0 0 {name=l15 lab=VSS}
T {2.5u: 1e-5 in 1.27 ns from a 650 ohm tap at ss_cold} 900 60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1280 0 0 0 {name=CB0 model=cap_cmim w=9e-6 l=9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1280 -30 0 0 {name=l16 lab=BOOT0}
C {lab_pin.sym} 1280 30 0 0 {name=l17 lab=BOT0}
T {120f like freta_boot} 1220 60 0 0 0.2 0.2 {}
C {pmos_lv.sym} 1600 0 0 0 {name=MCHG0 w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l18 lab=BOOT0}
C {lab_pin.sym} 1580 0 0 0 {name=l19 lab=GATE0}
C {lab_pin.sym} 1620 30 0 0 {name=l20 lab=VDD}
C {lab_pin.sym} 1620 0 0 0 {name=l21 lab=BOOT0}
T {n-well on BOOT} 1540 60 0 0 0.2 0.2 {}
C {nmos_lv.sym} 0 260 0 0 {name=MBOT0 w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l22 lab=BOT0}
C {lab_pin.sym} -20 260 0 0 {name=l23 lab=ENB0}
C {lab_pin.sym} 20 290 0 0 {name=l24 lab=VSS}
C {lab_pin.sym} 20 260 0 0 {name=l25 lab=VSS}
C {pmos_lv.sym} 320 260 0 0 {name=MON0 w=2u l=0.13u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 230 0 0 {name=l26 lab=BOOT0}
C {lab_pin.sym} 300 260 0 0 {name=l27 lab=GOFF0}
C {lab_pin.sym} 340 290 0 0 {name=l28 lab=GATE0}
C {lab_pin.sym} 340 260 0 0 {name=l29 lab=BOOT0}
T {n-well on BOOT} 260 320 0 0 0.2 0.2 {}
C {pmos_lv.sym} 640 260 0 0 {name=MOFF0 w=0.5u l=0.13u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 230 0 0 {name=l30 lab=VDD}
C {lab_pin.sym} 620 260 0 0 {name=l31 lab=EN0}
C {lab_pin.sym} 660 290 0 0 {name=l32 lab=GOFF0}
C {lab_pin.sym} 660 260 0 0 {name=l33 lab=VDD}
C {nmos_lv.sym} 960 260 0 0 {name=MARM0 w=0.5u l=0.13u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 230 0 0 {name=l34 lab=GOFF0}
C {lab_pin.sym} 940 260 0 0 {name=l35 lab=EN0}
C {lab_pin.sym} 980 290 0 0 {name=l36 lab=BOT0}
C {lab_pin.sym} 980 260 0 0 {name=l37 lab=VSS}
C {nmos_lv.sym} 1280 260 0 0 {name=MLATCH0 w=0.5u l=0.13u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 230 0 0 {name=l38 lab=GOFF0}
C {lab_pin.sym} 1260 260 0 0 {name=l39 lab=GATE0}
C {lab_pin.sym} 1300 290 0 0 {name=l40 lab=BOT0}
C {lab_pin.sym} 1300 260 0 0 {name=l41 lab=VSS}
C {nmos_lv.sym} 1600 260 0 0 {name=MIN0 w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 230 0 0 {name=l42 lab=TAP0}
C {lab_pin.sym} 1580 260 0 0 {name=l43 lab=GATE0}
C {lab_pin.sym} 1620 290 0 0 {name=l44 lab=BOT0}
C {lab_pin.sym} 1620 260 0 0 {name=l45 lab=VSS}
C {nmos_lv.sym} 0 520 0 0 {name=MPROT0 w=2u l=0.13u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 490 0 0 {name=l46 lab=GATE0}
C {lab_pin.sym} -20 520 0 0 {name=l47 lab=VDD}
C {lab_pin.sym} 20 550 0 0 {name=l48 lab=DIS0}
C {lab_pin.sym} 20 520 0 0 {name=l49 lab=VSS}
T {protection} -60 580 0 0 0.2 0.2 {}
C {pmos_lv.sym} 320 520 0 0 {name=MCLAMP0 w=0.5u l=0.13u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 490 0 0 {name=l50 lab=VDD}
C {lab_pin.sym} 300 520 0 0 {name=l51 lab=ENB0}
C {lab_pin.sym} 340 550 0 0 {name=l52 lab=DIS0}
C {lab_pin.sym} 340 520 0 0 {name=l53 lab=VDD}
T {parks DIS at VDD in track} 260 580 0 0 0.2 0.2 {}
C {nmos_lv.sym} 640 520 0 0 {name=MDIS0 w=2u l=0.13u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 490 0 0 {name=l54 lab=DIS0}
C {lab_pin.sym} 620 520 0 0 {name=l55 lab=ENB0}
C {lab_pin.sym} 660 550 0 0 {name=l56 lab=VSS}
C {lab_pin.sym} 660 520 0 0 {name=l57 lab=VSS}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 960 520 0 0 {name=XEN1 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 900 500 0 0 {name=l58 lab=TRK}
C {lab_pin.sym} 900 540 0 0 {name=l59 lab=SEL1}
C {lab_pin.sym} 1020 520 0 0 {name=l60 lab=ENB1}
C {nmos_lv.sym} 1280 520 0 0 {name=MENN1 w=0.5u l=0.13u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 490 0 0 {name=l61 lab=EN1}
C {lab_pin.sym} 1260 520 0 0 {name=l62 lab=ENB1}
C {lab_pin.sym} 1300 550 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 1300 520 0 0 {name=l64 lab=VSS}
C {pmos_lv.sym} 1600 520 0 0 {name=MENP1 w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 490 0 0 {name=l65 lab=VDD}
C {lab_pin.sym} 1580 520 0 0 {name=l66 lab=ENB1}
C {lab_pin.sym} 1620 550 0 0 {name=l67 lab=EN1}
C {lab_pin.sym} 1620 520 0 0 {name=l68 lab=VDD}
C {nmos_lv.sym} 0 780 0 0 {name=MSW1 w=2.5u l=0.13u ng=1 m=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 750 0 0 {name=l69 lab=TAP1}
C {lab_pin.sym} -20 780 0 0 {name=l70 lab=GATE1}
C {lab_pin.sym} 20 810 0 0 {name=l71 lab=VOUT}
C {lab_pin.sym} 20 780 0 0 {name=l72 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 320 780 0 0 {name=CB1 model=cap_cmim w=9e-6 l=9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 320 750 0 0 {name=l73 lab=BOOT1}
C {lab_pin.sym} 320 810 0 0 {name=l74 lab=BOT1}
C {pmos_lv.sym} 640 780 0 0 {name=MCHG1 w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 750 0 0 {name=l75 lab=BOOT1}
C {lab_pin.sym} 620 780 0 0 {name=l76 lab=GATE1}
C {lab_pin.sym} 660 810 0 0 {name=l77 lab=VDD}
C {lab_pin.sym} 660 780 0 0 {name=l78 lab=BOOT1}
C {nmos_lv.sym} 960 780 0 0 {name=MBOT1 w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 750 0 0 {name=l79 lab=BOT1}
C {lab_pin.sym} 940 780 0 0 {name=l80 lab=ENB1}
C {lab_pin.sym} 980 810 0 0 {name=l81 lab=VSS}
C {lab_pin.sym} 980 780 0 0 {name=l82 lab=VSS}
C {pmos_lv.sym} 1280 780 0 0 {name=MON1 w=2u l=0.13u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 750 0 0 {name=l83 lab=BOOT1}
C {lab_pin.sym} 1260 780 0 0 {name=l84 lab=GOFF1}
C {lab_pin.sym} 1300 810 0 0 {name=l85 lab=GATE1}
C {lab_pin.sym} 1300 780 0 0 {name=l86 lab=BOOT1}
C {pmos_lv.sym} 1600 780 0 0 {name=MOFF1 w=0.5u l=0.13u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 750 0 0 {name=l87 lab=VDD}
C {lab_pin.sym} 1580 780 0 0 {name=l88 lab=EN1}
C {lab_pin.sym} 1620 810 0 0 {name=l89 lab=GOFF1}
C {lab_pin.sym} 1620 780 0 0 {name=l90 lab=VDD}
C {nmos_lv.sym} 0 1040 0 0 {name=MARM1 w=0.5u l=0.13u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1010 0 0 {name=l91 lab=GOFF1}
C {lab_pin.sym} -20 1040 0 0 {name=l92 lab=EN1}
C {lab_pin.sym} 20 1070 0 0 {name=l93 lab=BOT1}
C {lab_pin.sym} 20 1040 0 0 {name=l94 lab=VSS}
C {nmos_lv.sym} 320 1040 0 0 {name=MLATCH1 w=0.5u l=0.13u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 1010 0 0 {name=l95 lab=GOFF1}
C {lab_pin.sym} 300 1040 0 0 {name=l96 lab=GATE1}
C {lab_pin.sym} 340 1070 0 0 {name=l97 lab=BOT1}
C {lab_pin.sym} 340 1040 0 0 {name=l98 lab=VSS}
C {nmos_lv.sym} 640 1040 0 0 {name=MIN1 w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 1010 0 0 {name=l99 lab=TAP1}
C {lab_pin.sym} 620 1040 0 0 {name=l100 lab=GATE1}
C {lab_pin.sym} 660 1070 0 0 {name=l101 lab=BOT1}
C {lab_pin.sym} 660 1040 0 0 {name=l102 lab=VSS}
C {nmos_lv.sym} 960 1040 0 0 {name=MPROT1 w=2u l=0.13u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 1010 0 0 {name=l103 lab=GATE1}
C {lab_pin.sym} 940 1040 0 0 {name=l104 lab=VDD}
C {lab_pin.sym} 980 1070 0 0 {name=l105 lab=DIS1}
C {lab_pin.sym} 980 1040 0 0 {name=l106 lab=VSS}
C {pmos_lv.sym} 1280 1040 0 0 {name=MCLAMP1 w=0.5u l=0.13u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 1010 0 0 {name=l107 lab=VDD}
C {lab_pin.sym} 1260 1040 0 0 {name=l108 lab=ENB1}
C {lab_pin.sym} 1300 1070 0 0 {name=l109 lab=DIS1}
C {lab_pin.sym} 1300 1040 0 0 {name=l110 lab=VDD}
C {nmos_lv.sym} 1600 1040 0 0 {name=MDIS1 w=2u l=0.13u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1010 0 0 {name=l111 lab=DIS1}
C {lab_pin.sym} 1580 1040 0 0 {name=l112 lab=ENB1}
C {lab_pin.sym} 1620 1070 0 0 {name=l113 lab=VSS}
C {lab_pin.sym} 1620 1040 0 0 {name=l114 lab=VSS}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 0 1300 0 0 {name=XEN2 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} -60 1280 0 0 {name=l115 lab=TRK}
C {lab_pin.sym} -60 1320 0 0 {name=l116 lab=SEL2}
C {lab_pin.sym} 60 1300 0 0 {name=l117 lab=ENB2}
C {nmos_lv.sym} 320 1300 0 0 {name=MENN2 w=0.5u l=0.13u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 1270 0 0 {name=l118 lab=EN2}
C {lab_pin.sym} 300 1300 0 0 {name=l119 lab=ENB2}
C {lab_pin.sym} 340 1330 0 0 {name=l120 lab=VSS}
C {lab_pin.sym} 340 1300 0 0 {name=l121 lab=VSS}
C {pmos_lv.sym} 640 1300 0 0 {name=MENP2 w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 1270 0 0 {name=l122 lab=VDD}
C {lab_pin.sym} 620 1300 0 0 {name=l123 lab=ENB2}
C {lab_pin.sym} 660 1330 0 0 {name=l124 lab=EN2}
C {lab_pin.sym} 660 1300 0 0 {name=l125 lab=VDD}
C {nmos_lv.sym} 960 1300 0 0 {name=MSW2 w=2.5u l=0.13u ng=1 m=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 1270 0 0 {name=l126 lab=TAP2}
C {lab_pin.sym} 940 1300 0 0 {name=l127 lab=GATE2}
C {lab_pin.sym} 980 1330 0 0 {name=l128 lab=VOUT}
C {lab_pin.sym} 980 1300 0 0 {name=l129 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1280 1300 0 0 {name=CB2 model=cap_cmim w=9e-6 l=9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1280 1270 0 0 {name=l130 lab=BOOT2}
C {lab_pin.sym} 1280 1330 0 0 {name=l131 lab=BOT2}
C {pmos_lv.sym} 1600 1300 0 0 {name=MCHG2 w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1270 0 0 {name=l132 lab=BOOT2}
C {lab_pin.sym} 1580 1300 0 0 {name=l133 lab=GATE2}
C {lab_pin.sym} 1620 1330 0 0 {name=l134 lab=VDD}
C {lab_pin.sym} 1620 1300 0 0 {name=l135 lab=BOOT2}
C {nmos_lv.sym} 0 1560 0 0 {name=MBOT2 w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1530 0 0 {name=l136 lab=BOT2}
C {lab_pin.sym} -20 1560 0 0 {name=l137 lab=ENB2}
C {lab_pin.sym} 20 1590 0 0 {name=l138 lab=VSS}
C {lab_pin.sym} 20 1560 0 0 {name=l139 lab=VSS}
C {pmos_lv.sym} 320 1560 0 0 {name=MON2 w=2u l=0.13u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 1530 0 0 {name=l140 lab=BOOT2}
C {lab_pin.sym} 300 1560 0 0 {name=l141 lab=GOFF2}
C {lab_pin.sym} 340 1590 0 0 {name=l142 lab=GATE2}
C {lab_pin.sym} 340 1560 0 0 {name=l143 lab=BOOT2}
C {pmos_lv.sym} 640 1560 0 0 {name=MOFF2 w=0.5u l=0.13u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 1530 0 0 {name=l144 lab=VDD}
C {lab_pin.sym} 620 1560 0 0 {name=l145 lab=EN2}
C {lab_pin.sym} 660 1590 0 0 {name=l146 lab=GOFF2}
C {lab_pin.sym} 660 1560 0 0 {name=l147 lab=VDD}
C {nmos_lv.sym} 960 1560 0 0 {name=MARM2 w=0.5u l=0.13u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 1530 0 0 {name=l148 lab=GOFF2}
C {lab_pin.sym} 940 1560 0 0 {name=l149 lab=EN2}
C {lab_pin.sym} 980 1590 0 0 {name=l150 lab=BOT2}
C {lab_pin.sym} 980 1560 0 0 {name=l151 lab=VSS}
C {nmos_lv.sym} 1280 1560 0 0 {name=MLATCH2 w=0.5u l=0.13u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 1530 0 0 {name=l152 lab=GOFF2}
C {lab_pin.sym} 1260 1560 0 0 {name=l153 lab=GATE2}
C {lab_pin.sym} 1300 1590 0 0 {name=l154 lab=BOT2}
C {lab_pin.sym} 1300 1560 0 0 {name=l155 lab=VSS}
C {nmos_lv.sym} 1600 1560 0 0 {name=MIN2 w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1530 0 0 {name=l156 lab=TAP2}
C {lab_pin.sym} 1580 1560 0 0 {name=l157 lab=GATE2}
C {lab_pin.sym} 1620 1590 0 0 {name=l158 lab=BOT2}
C {lab_pin.sym} 1620 1560 0 0 {name=l159 lab=VSS}
C {nmos_lv.sym} 0 1820 0 0 {name=MPROT2 w=2u l=0.13u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1790 0 0 {name=l160 lab=GATE2}
C {lab_pin.sym} -20 1820 0 0 {name=l161 lab=VDD}
C {lab_pin.sym} 20 1850 0 0 {name=l162 lab=DIS2}
C {lab_pin.sym} 20 1820 0 0 {name=l163 lab=VSS}
C {pmos_lv.sym} 320 1820 0 0 {name=MCLAMP2 w=0.5u l=0.13u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 1790 0 0 {name=l164 lab=VDD}
C {lab_pin.sym} 300 1820 0 0 {name=l165 lab=ENB2}
C {lab_pin.sym} 340 1850 0 0 {name=l166 lab=DIS2}
C {lab_pin.sym} 340 1820 0 0 {name=l167 lab=VDD}
C {nmos_lv.sym} 640 1820 0 0 {name=MDIS2 w=2u l=0.13u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 1790 0 0 {name=l168 lab=DIS2}
C {lab_pin.sym} 620 1820 0 0 {name=l169 lab=ENB2}
C {lab_pin.sym} 660 1850 0 0 {name=l170 lab=VSS}
C {lab_pin.sym} 660 1820 0 0 {name=l171 lab=VSS}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 960 1820 0 0 {name=XEN3 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 900 1800 0 0 {name=l172 lab=TRK}
C {lab_pin.sym} 900 1840 0 0 {name=l173 lab=SEL3}
C {lab_pin.sym} 1020 1820 0 0 {name=l174 lab=ENB3}
C {nmos_lv.sym} 1280 1820 0 0 {name=MENN3 w=0.5u l=0.13u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 1790 0 0 {name=l175 lab=EN3}
C {lab_pin.sym} 1260 1820 0 0 {name=l176 lab=ENB3}
C {lab_pin.sym} 1300 1850 0 0 {name=l177 lab=VSS}
C {lab_pin.sym} 1300 1820 0 0 {name=l178 lab=VSS}
C {pmos_lv.sym} 1600 1820 0 0 {name=MENP3 w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1790 0 0 {name=l179 lab=VDD}
C {lab_pin.sym} 1580 1820 0 0 {name=l180 lab=ENB3}
C {lab_pin.sym} 1620 1850 0 0 {name=l181 lab=EN3}
C {lab_pin.sym} 1620 1820 0 0 {name=l182 lab=VDD}
C {nmos_lv.sym} 0 2080 0 0 {name=MSW3 w=2.5u l=0.13u ng=1 m=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2050 0 0 {name=l183 lab=TAP3}
C {lab_pin.sym} -20 2080 0 0 {name=l184 lab=GATE3}
C {lab_pin.sym} 20 2110 0 0 {name=l185 lab=VOUT}
C {lab_pin.sym} 20 2080 0 0 {name=l186 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 320 2080 0 0 {name=CB3 model=cap_cmim w=9e-6 l=9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 320 2050 0 0 {name=l187 lab=BOOT3}
C {lab_pin.sym} 320 2110 0 0 {name=l188 lab=BOT3}
C {pmos_lv.sym} 640 2080 0 0 {name=MCHG3 w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 2050 0 0 {name=l189 lab=BOOT3}
C {lab_pin.sym} 620 2080 0 0 {name=l190 lab=GATE3}
C {lab_pin.sym} 660 2110 0 0 {name=l191 lab=VDD}
C {lab_pin.sym} 660 2080 0 0 {name=l192 lab=BOOT3}
C {nmos_lv.sym} 960 2080 0 0 {name=MBOT3 w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 2050 0 0 {name=l193 lab=BOT3}
C {lab_pin.sym} 940 2080 0 0 {name=l194 lab=ENB3}
C {lab_pin.sym} 980 2110 0 0 {name=l195 lab=VSS}
C {lab_pin.sym} 980 2080 0 0 {name=l196 lab=VSS}
C {pmos_lv.sym} 1280 2080 0 0 {name=MON3 w=2u l=0.13u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 2050 0 0 {name=l197 lab=BOOT3}
C {lab_pin.sym} 1260 2080 0 0 {name=l198 lab=GOFF3}
C {lab_pin.sym} 1300 2110 0 0 {name=l199 lab=GATE3}
C {lab_pin.sym} 1300 2080 0 0 {name=l200 lab=BOOT3}
C {pmos_lv.sym} 1600 2080 0 0 {name=MOFF3 w=0.5u l=0.13u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 2050 0 0 {name=l201 lab=VDD}
C {lab_pin.sym} 1580 2080 0 0 {name=l202 lab=EN3}
C {lab_pin.sym} 1620 2110 0 0 {name=l203 lab=GOFF3}
C {lab_pin.sym} 1620 2080 0 0 {name=l204 lab=VDD}
C {nmos_lv.sym} 0 2340 0 0 {name=MARM3 w=0.5u l=0.13u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2310 0 0 {name=l205 lab=GOFF3}
C {lab_pin.sym} -20 2340 0 0 {name=l206 lab=EN3}
C {lab_pin.sym} 20 2370 0 0 {name=l207 lab=BOT3}
C {lab_pin.sym} 20 2340 0 0 {name=l208 lab=VSS}
C {nmos_lv.sym} 320 2340 0 0 {name=MLATCH3 w=0.5u l=0.13u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 2310 0 0 {name=l209 lab=GOFF3}
C {lab_pin.sym} 300 2340 0 0 {name=l210 lab=GATE3}
C {lab_pin.sym} 340 2370 0 0 {name=l211 lab=BOT3}
C {lab_pin.sym} 340 2340 0 0 {name=l212 lab=VSS}
C {nmos_lv.sym} 640 2340 0 0 {name=MIN3 w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 2310 0 0 {name=l213 lab=TAP3}
C {lab_pin.sym} 620 2340 0 0 {name=l214 lab=GATE3}
C {lab_pin.sym} 660 2370 0 0 {name=l215 lab=BOT3}
C {lab_pin.sym} 660 2340 0 0 {name=l216 lab=VSS}
C {nmos_lv.sym} 960 2340 0 0 {name=MPROT3 w=2u l=0.13u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 2310 0 0 {name=l217 lab=GATE3}
C {lab_pin.sym} 940 2340 0 0 {name=l218 lab=VDD}
C {lab_pin.sym} 980 2370 0 0 {name=l219 lab=DIS3}
C {lab_pin.sym} 980 2340 0 0 {name=l220 lab=VSS}
C {pmos_lv.sym} 1280 2340 0 0 {name=MCLAMP3 w=0.5u l=0.13u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 2310 0 0 {name=l221 lab=VDD}
C {lab_pin.sym} 1260 2340 0 0 {name=l222 lab=ENB3}
C {lab_pin.sym} 1300 2370 0 0 {name=l223 lab=DIS3}
C {lab_pin.sym} 1300 2340 0 0 {name=l224 lab=VDD}
C {nmos_lv.sym} 1600 2340 0 0 {name=MDIS3 w=2u l=0.13u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 2310 0 0 {name=l225 lab=DIS3}
C {lab_pin.sym} 1580 2340 0 0 {name=l226 lab=ENB3}
C {lab_pin.sym} 1620 2370 0 0 {name=l227 lab=VSS}
C {lab_pin.sym} 1620 2340 0 0 {name=l228 lab=VSS}
T {Each tap is the freta_boot circuit with its own enable.} -600 -200 0 0 0.3 0.3 {}
