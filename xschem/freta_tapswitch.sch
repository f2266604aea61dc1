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
T {The taps are DC, so each boost capacitor is recharged to its own tap in hold and MON and MPD take their gates from the tap. BOOT then swings from TAP to TAP + VDD and no device sees more than VDD in steady state.} -600 -200 0 0 0.3 0.3 {}
C {pmos_lv.sym} 0 0 0 0 {name=MENA0 w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=TRK}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=ENB0}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {tap k tracks on TRK and SELk} -60 60 0 0 0.2 0.2 {}
C {pmos_lv.sym} 320 0 0 0 {name=MENB0 w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 -30 0 0 {name=l5 lab=VDD}
C {lab_pin.sym} 300 0 0 0 {name=l6 lab=SEL0}
C {lab_pin.sym} 340 30 0 0 {name=l7 lab=ENB0}
C {lab_pin.sym} 340 0 0 0 {name=l8 lab=VDD}
C {nmos_lv.sym} 640 0 0 0 {name=MENC0 w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 -30 0 0 {name=l9 lab=ENB0}
C {lab_pin.sym} 620 0 0 0 {name=l10 lab=TRK}
C {lab_pin.sym} 660 30 0 0 {name=l11 lab=STACK0}
C {lab_pin.sym} 660 0 0 0 {name=l12 lab=VSS}
C {nmos_lv.sym} 960 0 0 0 {name=MEND0 w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -30 0 0 {name=l13 lab=STACK0}
C {lab_pin.sym} 940 0 0 0 {name=l14 lab=SEL0}
C {lab_pin.sym} 980 30 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 980 0 0 0 {name=l16 lab=VSS}
C {pmos_lv.sym} 1280 0 0 0 {name=MKICKP0 w=3u l=0.13u ng=1 m=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 1260 0 0 0 {name=l18 lab=ENB0}
C {lab_pin.sym} 1300 30 0 0 {name=l19 lab=BOT0}
C {lab_pin.sym} 1300 0 0 0 {name=l20 lab=VDD}
T {3u: lifts CB in 50 ps} 1220 60 0 0 0.2 0.2 {}
C {nmos_lv.sym} 1600 0 0 0 {name=MKICKN0 w=1.5u l=0.13u ng=1 m=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l21 lab=BOT0}
C {lab_pin.sym} 1580 0 0 0 {name=l22 lab=ENB0}
C {lab_pin.sym} 1620 30 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 1620 0 0 0 {name=l24 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 260 0 0 {name=CB0 model=cap_cmim w=9e-6 l=9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 230 0 0 {name=l25 lab=BOOT0}
C {lab_pin.sym} 0 290 0 0 {name=l26 lab=BOT0}
T {120f: boost about 0.9 VDD} -60 320 0 0 0.2 0.2 {}
C {pmos_lv.sym} 320 260 0 0 {name=MCHG0 w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 230 0 0 {name=l27 lab=BOOT0}
C {lab_pin.sym} 300 260 0 0 {name=l28 lab=GATE0}
C {lab_pin.sym} 340 290 0 0 {name=l29 lab=TAP0}
C {lab_pin.sym} 340 260 0 0 {name=l30 lab=BOOT0}
T {refills BOOT from the tap in hold, n-well on BOOT} 260 320 0 0 0.2 0.2 {}
C {pmos_lv.sym} 640 260 0 0 {name=MON0 w=2u l=0.13u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 230 0 0 {name=l31 lab=BOOT0}
C {lab_pin.sym} 620 260 0 0 {name=l32 lab=TAP0}
C {lab_pin.sym} 660 290 0 0 {name=l33 lab=GATE0}
C {lab_pin.sym} 660 260 0 0 {name=l34 lab=BOOT0}
T {gate on the tap: on only while BOOT is kicked} 580 320 0 0 0.2 0.2 {}
C {nmos_lv.sym} 960 260 0 0 {name=MPD0 w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 230 0 0 {name=l35 lab=GATE0}
C {lab_pin.sym} 940 260 0 0 {name=l36 lab=TAP0}
C {lab_pin.sym} 980 290 0 0 {name=l37 lab=BOT0}
C {lab_pin.sym} 980 260 0 0 {name=l38 lab=VSS}
T {GATE follows BOT to ground in hold} 900 320 0 0 0.2 0.2 {}
C {nmos_lv.sym} 1280 260 0 0 {name=MSW0 w=2.5u l=0.13u ng=1 m=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 230 0 0 {name=l39 lab=TAP0}
C {lab_pin.sym} 1260 260 0 0 {name=l40 lab=GATE0}
C {lab_pin.sym} 1300 290 0 0 {name=l41 lab=VOUT}
C {lab_pin.sym} 1300 260 0 0 {name=l42 lab=VSS}
T {2.5u: 1e-5 from a 650 ohm tap at ss_cold} 1220 320 0 0 0.2 0.2 {}
C {pmos_lv.sym} 1600 260 0 0 {name=MENA1 w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 230 0 0 {name=l43 lab=VDD}
C {lab_pin.sym} 1580 260 0 0 {name=l44 lab=TRK}
C {lab_pin.sym} 1620 290 0 0 {name=l45 lab=ENB1}
C {lab_pin.sym} 1620 260 0 0 {name=l46 lab=VDD}
C {pmos_lv.sym} 0 520 0 0 {name=MENB1 w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 490 0 0 {name=l47 lab=VDD}
C {lab_pin.sym} -20 520 0 0 {name=l48 lab=SEL1}
C {lab_pin.sym} 20 550 0 0 {name=l49 lab=ENB1}
C {lab_pin.sym} 20 520 0 0 {name=l50 lab=VDD}
C {nmos_lv.sym} 320 520 0 0 {name=MENC1 w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 490 0 0 {name=l51 lab=ENB1}
C {lab_pin.sym} 300 520 0 0 {name=l52 lab=TRK}
C {lab_pin.sym} 340 550 0 0 {name=l53 lab=STACK1}
C {lab_pin.sym} 340 520 0 0 {name=l54 lab=VSS}
C {nmos_lv.sym} 640 520 0 0 {name=MEND1 w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 490 0 0 {name=l55 lab=STACK1}
C {lab_pin.sym} 620 520 0 0 {name=l56 lab=SEL1}
C {lab_pin.sym} 660 550 0 0 {name=l57 lab=VSS}
C {lab_pin.sym} 660 520 0 0 {name=l58 lab=VSS}
C {pmos_lv.sym} 960 520 0 0 {name=MKICKP1 w=3u l=0.13u ng=1 m=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 490 0 0 {name=l59 lab=VDD}
C {lab_pin.sym} 940 520 0 0 {name=l60 lab=ENB1}
C {lab_pin.sym} 980 550 0 0 {name=l61 lab=BOT1}
C {lab_pin.sym} 980 520 0 0 {name=l62 lab=VDD}
C {nmos_lv.sym} 1280 520 0 0 {name=MKICKN1 w=1.5u l=0.13u ng=1 m=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 490 0 0 {name=l63 lab=BOT1}
C {lab_pin.sym} 1260 520 0 0 {name=l64 lab=ENB1}
C {lab_pin.sym} 1300 550 0 0 {name=l65 lab=VSS}
C {lab_pin.sym} 1300 520 0 0 {name=l66 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1600 520 0 0 {name=CB1 model=cap_cmim w=9e-6 l=9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 490 0 0 {name=l67 lab=BOOT1}
C {lab_pin.sym} 1600 550 0 0 {name=l68 lab=BOT1}
C {pmos_lv.sym} 0 780 0 0 {name=MCHG1 w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 750 0 0 {name=l69 lab=BOOT1}
C {lab_pin.sym} -20 780 0 0 {name=l70 lab=GATE1}
C {lab_pin.sym} 20 810 0 0 {name=l71 lab=TAP1}
C {lab_pin.sym} 20 780 0 0 {name=l72 lab=BOOT1}
C {pmos_lv.sym} 320 780 0 0 {name=MON1 w=2u l=0.13u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 750 0 0 {name=l73 lab=BOOT1}
C {lab_pin.sym} 300 780 0 0 {name=l74 lab=TAP1}
C {lab_pin.sym} 340 810 0 0 {name=l75 lab=GATE1}
C {lab_pin.sym} 340 780 0 0 {name=l76 lab=BOOT1}
C {nmos_lv.sym} 640 780 0 0 {name=MPD1 w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 750 0 0 {name=l77 lab=GATE1}
C {lab_pin.sym} 620 780 0 0 {name=l78 lab=TAP1}
C {lab_pin.sym} 660 810 0 0 {name=l79 lab=BOT1}
C {lab_pin.sym} 660 780 0 0 {name=l80 lab=VSS}
C {nmos_lv.sym} 960 780 0 0 {name=MSW1 w=2.5u l=0.13u ng=1 m=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 750 0 0 {name=l81 lab=TAP1}
C {lab_pin.sym} 940 780 0 0 {name=l82 lab=GATE1}
C {lab_pin.sym} 980 810 0 0 {name=l83 lab=VOUT}
C {lab_pin.sym} 980 780 0 0 {name=l84 lab=VSS}
C {pmos_lv.sym} 1280 780 0 0 {name=MENA2 w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 750 0 0 {name=l85 lab=VDD}
C {lab_pin.sym} 1260 780 0 0 {name=l86 lab=TRK}
C {lab_pin.sym} 1300 810 0 0 {name=l87 lab=ENB2}
C {lab_pin.sym} 1300 780 0 0 {name=l88 lab=VDD}
C {pmos_lv.sym} 1600 780 0 0 {name=MENB2 w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 750 0 0 {name=l89 lab=VDD}
C {lab_pin.sym} 1580 780 0 0 {name=l90 lab=SEL2}
C {lab_pin.sym} 1620 810 0 0 {name=l91 lab=ENB2}
C {lab_pin.sym} 1620 780 0 0 {name=l92 lab=VDD}
C {nmos_lv.sym} 0 1040 0 0 {name=MENC2 w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1010 0 0 {name=l93 lab=ENB2}
C {lab_pin.sym} -20 1040 0 0 {name=l94 lab=TRK}
C {lab_pin.sym} 20 1070 0 0 {name=l95 lab=STACK2}
C {lab_pin.sym} 20 1040 0 0 {name=l96 lab=VSS}
C {nmos_lv.sym} 320 1040 0 0 {name=MEND2 w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 1010 0 0 {name=l97 lab=STACK2}
C {lab_pin.sym} 300 1040 0 0 {name=l98 lab=SEL2}
C {lab_pin.sym} 340 1070 0 0 {name=l99 lab=VSS}
C {lab_pin.sym} 340 1040 0 0 {name=l100 lab=VSS}
C {pmos_lv.sym} 640 1040 0 0 {name=MKICKP2 w=3u l=0.13u ng=1 m=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 1010 0 0 {name=l101 lab=VDD}
C {lab_pin.sym} 620 1040 0 0 {name=l102 lab=ENB2}
C {lab_pin.sym} 660 1070 0 0 {name=l103 lab=BOT2}
C {lab_pin.sym} 660 1040 0 0 {name=l104 lab=VDD}
C {nmos_lv.sym} 960 1040 0 0 {name=MKICKN2 w=1.5u l=0.13u ng=1 m=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 1010 0 0 {name=l105 lab=BOT2}
C {lab_pin.sym} 940 1040 0 0 {name=l106 lab=ENB2}
C {lab_pin.sym} 980 1070 0 0 {name=l107 lab=VSS}
C {lab_pin.sym} 980 1040 0 0 {name=l108 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1280 1040 0 0 {name=CB2 model=cap_cmim w=9e-6 l=9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1280 1010 0 0 {name=l109 lab=BOOT2}
C {lab_pin.sym} 1280 1070 0 0 {name=l110 lab=BOT2}
C {pmos_lv.sym} 1600 1040 0 0 {name=MCHG2 w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1010 0 0 {name=l111 lab=BOOT2}
C {lab_pin.sym} 1580 1040 0 0 {name=l112 lab=GATE2}
C {lab_pin.sym} 1620 1070 0 0 {name=l113 lab=TAP2}
C {lab_pin.sym} 1620 1040 0 0 {name=l114 lab=BOOT2}
C {pmos_lv.sym} 0 1300 0 0 {name=MON2 w=2u l=0.13u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1270 0 0 {name=l115 lab=BOOT2}
C {lab_pin.sym} -20 1300 0 0 {name=l116 lab=TAP2}
C {lab_pin.sym} 20 1330 0 0 {name=l117 lab=GATE2}
C {lab_pin.sym} 20 1300 0 0 {name=l118 lab=BOOT2}
C {nmos_lv.sym} 320 1300 0 0 {name=MPD2 w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 1270 0 0 {name=l119 lab=GATE2}
C {lab_pin.sym} 300 1300 0 0 {name=l120 lab=TAP2}
C {lab_pin.sym} 340 1330 0 0 {name=l121 lab=BOT2}
C {lab_pin.sym} 340 1300 0 0 {name=l122 lab=VSS}
C {nmos_lv.sym} 640 1300 0 0 {name=MSW2 w=2.5u l=0.13u ng=1 m=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 1270 0 0 {name=l123 lab=TAP2}
C {lab_pin.sym} 620 1300 0 0 {name=l124 lab=GATE2}
C {lab_pin.sym} 660 1330 0 0 {name=l125 lab=VOUT}
C {lab_pin.sym} 660 1300 0 0 {name=l126 lab=VSS}
C {pmos_lv.sym} 960 1300 0 0 {name=MENA3 w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 1270 0 0 {name=l127 lab=VDD}
C {lab_pin.sym} 940 1300 0 0 {name=l128 lab=TRK}
C {lab_pin.sym} 980 1330 0 0 {name=l129 lab=ENB3}
C {lab_pin.sym} 980 1300 0 0 {name=l130 lab=VDD}
C {pmos_lv.sym} 1280 1300 0 0 {name=MENB3 w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 1270 0 0 {name=l131 lab=VDD}
C {lab_pin.sym} 1260 1300 0 0 {name=l132 lab=SEL3}
C {lab_pin.sym} 1300 1330 0 0 {name=l133 lab=ENB3}
C {lab_pin.sym} 1300 1300 0 0 {name=l134 lab=VDD}
C {nmos_lv.sym} 1600 1300 0 0 {name=MENC3 w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1270 0 0 {name=l135 lab=ENB3}
C {lab_pin.sym} 1580 1300 0 0 {name=l136 lab=TRK}
C {lab_pin.sym} 1620 1330 0 0 {name=l137 lab=STACK3}
C {lab_pin.sym} 1620 1300 0 0 {name=l138 lab=VSS}
C {nmos_lv.sym} 0 1560 0 0 {name=MEND3 w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1530 0 0 {name=l139 lab=STACK3}
C {lab_pin.sym} -20 1560 0 0 {name=l140 lab=SEL3}
C {lab_pin.sym} 20 1590 0 0 {name=l141 lab=VSS}
C {lab_pin.sym} 20 1560 0 0 {name=l142 lab=VSS}
C {pmos_lv.sym} 320 1560 0 0 {name=MKICKP3 w=3u l=0.13u ng=1 m=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 1530 0 0 {name=l143 lab=VDD}
C {lab_pin.sym} 300 1560 0 0 {name=l144 lab=ENB3}
C {lab_pin.sym} 340 1590 0 0 {name=l145 lab=BOT3}
C {lab_pin.sym} 340 1560 0 0 {name=l146 lab=VDD}
C {nmos_lv.sym} 640 1560 0 0 {name=MKICKN3 w=1.5u l=0.13u ng=1 m=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 1530 0 0 {name=l147 lab=BOT3}
C {lab_pin.sym} 620 1560 0 0 {name=l148 lab=ENB3}
C {lab_pin.sym} 660 1590 0 0 {name=l149 lab=VSS}
C {lab_pin.sym} 660 1560 0 0 {name=l150 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 960 1560 0 0 {name=CB3 model=cap_cmim w=9e-6 l=9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 960 1530 0 0 {name=l151 lab=BOOT3}
C {lab_pin.sym} 960 1590 0 0 {name=l152 lab=BOT3}
C {pmos_lv.sym} 1280 1560 0 0 {name=MCHG3 w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 1530 0 0 {name=l153 lab=BOOT3}
C {lab_pin.sym} 1260 1560 0 0 {name=l154 lab=GATE3}
C {lab_pin.sym} 1300 1590 0 0 {name=l155 lab=TAP3}
C {lab_pin.sym} 1300 1560 0 0 {name=l156 lab=BOOT3}
C {pmos_lv.sym} 1600 1560 0 0 {name=MON3 w=2u l=0.13u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1530 0 0 {name=l157 lab=BOOT3}
C {lab_pin.sym} 1580 1560 0 0 {name=l158 lab=TAP3}
C {lab_pin.sym} 1620 1590 0 0 {name=l159 lab=GATE3}
C {lab_pin.sym} 1620 1560 0 0 {name=l160 lab=BOOT3}
C {nmos_lv.sym} 0 1820 0 0 {name=MPD3 w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1790 0 0 {name=l161 lab=GATE3}
C {lab_pin.sym} -20 1820 0 0 {name=l162 lab=TAP3}
C {lab_pin.sym} 20 1850 0 0 {name=l163 lab=BOT3}
C {lab_pin.sym} 20 1820 0 0 {name=l164 lab=VSS}
C {nmos_lv.sym} 320 1820 0 0 {name=MSW3 w=2.5u l=0.13u ng=1 m=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 1790 0 0 {name=l165 lab=TAP3}
C {lab_pin.sym} 300 1820 0 0 {name=l166 lab=GATE3}
C {lab_pin.sym} 340 1850 0 0 {name=l167 lab=VOUT}
C {lab_pin.sym} 340 1820 0 0 {name=l168 lab=VSS}
