v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -600 40 0 0 {name=p2 lab=VSS}
C {ipin.sym} -600 80 0 0 {name=p3 lab=CLK}
C {opin.sym} -600 120 0 0 {name=p4 lab=TRK}
C {opin.sym} -600 160 0 0 {name=p5 lab=DIS}
C {opin.sym} -600 200 0 0 {name=p6 lab=DISB}
C {opin.sym} -600 240 0 0 {name=p7 lab=REF}
C {pmos_lv.sym} 0 0 0 0 {name=MCLKBP w=1.12u l=0.13u ng=1 m=1 ad=0.3808p as=0.3808p pd=2.92u ps=2.92u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=CLK}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=CLKB}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {clock complement, inv_1 size} -60 60 0 0 0.2 0.2 {}
C {nmos_lv.sym} 320 0 0 0 {name=MCLKBN w=0.74u l=0.13u ng=1 m=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 -30 0 0 {name=l5 lab=CLKB}
C {lab_pin.sym} 300 0 0 0 {name=l6 lab=CLK}
C {lab_pin.sym} 340 30 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 340 0 0 0 {name=l8 lab=VSS}
C {pmos_lv.sym} 640 0 0 0 {name=MTRK0PA w=2.24u l=0.13u ng=2 m=1 ad=0.4256p as=0.7616p pd=3u ps=5.84u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 -30 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 620 0 0 0 {name=l10 lab=CLKB}
C {lab_pin.sym} 660 30 0 0 {name=l11 lab=TRK0S}
C {lab_pin.sym} 660 0 0 0 {name=l12 lab=VDD}
T {TRK waits for DIS low} 580 60 0 0 0.2 0.2 {}
C {pmos_lv.sym} 960 0 0 0 {name=MTRK0PB w=2.24u l=0.13u ng=2 m=1 ad=0.4256p as=0.7616p pd=3u ps=5.84u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 -30 0 0 {name=l13 lab=TRK0S}
C {lab_pin.sym} 940 0 0 0 {name=l14 lab=DISC}
C {lab_pin.sym} 980 30 0 0 {name=l15 lab=TRK0}
C {lab_pin.sym} 980 0 0 0 {name=l16 lab=VDD}
C {nmos_lv.sym} 1280 0 0 0 {name=MTRK0NA w=1.48u l=0.13u ng=2 m=1 ad=0.2812p as=0.5032p pd=2.24u ps=4.32u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 0 {name=l17 lab=TRK0}
C {lab_pin.sym} 1260 0 0 0 {name=l18 lab=CLKB}
C {lab_pin.sym} 1300 30 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 1300 0 0 0 {name=l20 lab=VSS}
C {nmos_lv.sym} 1600 0 0 0 {name=MTRK0NB w=1.48u l=0.13u ng=2 m=1 ad=0.2812p as=0.5032p pd=2.24u ps=4.32u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l21 lab=TRK0}
C {lab_pin.sym} 1580 0 0 0 {name=l22 lab=DISC}
C {lab_pin.sym} 1620 30 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 1620 0 0 0 {name=l24 lab=VSS}
C {pmos_lv.sym} 0 260 0 0 {name=MTRK1P w=2.24u l=0.13u ng=2 m=1 ad=0.4256p as=0.7616p pd=3u ps=5.84u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} -20 260 0 0 {name=l26 lab=TRK0}
C {lab_pin.sym} 20 290 0 0 {name=l27 lab=TRK0B}
C {lab_pin.sym} 20 260 0 0 {name=l28 lab=VDD}
T {x2: predriver for x4} -60 320 0 0 0.2 0.2 {}
C {nmos_lv.sym} 320 260 0 0 {name=MTRK1N w=1.48u l=0.13u ng=2 m=1 ad=0.2812p as=0.5032p pd=2.24u ps=4.32u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 230 0 0 {name=l29 lab=TRK0B}
C {lab_pin.sym} 300 260 0 0 {name=l30 lab=TRK0}
C {lab_pin.sym} 340 290 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 340 260 0 0 {name=l32 lab=VSS}
C {pmos_lv.sym} 640 260 0 0 {name=MTRK2P w=4.48u l=0.13u ng=4 m=1 ad=0.8512p as=1.187p pd=6u ps=8.84u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 230 0 0 {name=l33 lab=VDD}
C {lab_pin.sym} 620 260 0 0 {name=l34 lab=TRK0B}
C {lab_pin.sym} 660 290 0 0 {name=l35 lab=TRK}
C {lab_pin.sym} 660 260 0 0 {name=l36 lab=VDD}
T {x4, TRK: two boots, two tap switches} 580 320 0 0 0.2 0.2 {}
C {nmos_lv.sym} 960 260 0 0 {name=MTRK2N w=2.96u l=0.13u ng=4 m=1 ad=0.5624p as=0.7844p pd=4.48u ps=6.56u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 230 0 0 {name=l37 lab=TRK}
C {lab_pin.sym} 940 260 0 0 {name=l38 lab=TRK0B}
C {lab_pin.sym} 980 290 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 980 260 0 0 {name=l40 lab=VSS}
C {pmos_lv.sym} 1280 260 0 0 {name=MTRKCP w=1.12u l=0.13u ng=1 m=1 ad=0.3808p as=0.3808p pd=2.92u ps=2.92u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 230 0 0 {name=l41 lab=VDD}
C {lab_pin.sym} 1260 260 0 0 {name=l42 lab=TRK0B}
C {lab_pin.sym} 1300 290 0 0 {name=l43 lab=TRKC}
C {lab_pin.sym} 1300 260 0 0 {name=l44 lab=VDD}
T {light copies of TRK and DIS close the loop about 40 ps sooner} 1220 320 0 0 0.2 0.2 {}
C {nmos_lv.sym} 1600 260 0 0 {name=MTRKCN w=0.74u l=0.13u ng=1 m=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 230 0 0 {name=l45 lab=TRKC}
C {lab_pin.sym} 1580 260 0 0 {name=l46 lab=TRK0B}
C {lab_pin.sym} 1620 290 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 1620 260 0 0 {name=l48 lab=VSS}
C {pmos_lv.sym} 0 520 0 0 {name=MDIS0PA w=2.24u l=0.13u ng=2 m=1 ad=0.4256p as=0.7616p pd=3u ps=5.84u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 490 0 0 {name=l49 lab=VDD}
C {lab_pin.sym} -20 520 0 0 {name=l50 lab=CLK}
C {lab_pin.sym} 20 550 0 0 {name=l51 lab=DIS0S}
C {lab_pin.sym} 20 520 0 0 {name=l52 lab=VDD}
T {DIS waits for TRK low} -60 580 0 0 0.2 0.2 {}
C {pmos_lv.sym} 320 520 0 0 {name=MDIS0PB w=2.24u l=0.13u ng=2 m=1 ad=0.4256p as=0.7616p pd=3u ps=5.84u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 490 0 0 {name=l53 lab=DIS0S}
C {lab_pin.sym} 300 520 0 0 {name=l54 lab=TRKC}
C {lab_pin.sym} 340 550 0 0 {name=l55 lab=DIS0}
C {lab_pin.sym} 340 520 0 0 {name=l56 lab=VDD}
C {nmos_lv.sym} 640 520 0 0 {name=MDIS0NA w=1.48u l=0.13u ng=2 m=1 ad=0.2812p as=0.5032p pd=2.24u ps=4.32u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 490 0 0 {name=l57 lab=DIS0}
C {lab_pin.sym} 620 520 0 0 {name=l58 lab=CLK}
C {lab_pin.sym} 660 550 0 0 {name=l59 lab=VSS}
C {lab_pin.sym} 660 520 0 0 {name=l60 lab=VSS}
C {nmos_lv.sym} 960 520 0 0 {name=MDIS0NB w=1.48u l=0.13u ng=2 m=1 ad=0.2812p as=0.5032p pd=2.24u ps=4.32u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 490 0 0 {name=l61 lab=DIS0}
C {lab_pin.sym} 940 520 0 0 {name=l62 lab=TRKC}
C {lab_pin.sym} 980 550 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 980 520 0 0 {name=l64 lab=VSS}
C {pmos_lv.sym} 1280 520 0 0 {name=MDIS1P w=2.24u l=0.13u ng=2 m=1 ad=0.4256p as=0.7616p pd=3u ps=5.84u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 490 0 0 {name=l65 lab=VDD}
C {lab_pin.sym} 1260 520 0 0 {name=l66 lab=DIS0}
C {lab_pin.sym} 1300 550 0 0 {name=l67 lab=DIS0B}
C {lab_pin.sym} 1300 520 0 0 {name=l68 lab=VDD}
T {x2: predriver for x4} 1220 580 0 0 0.2 0.2 {}
C {nmos_lv.sym} 1600 520 0 0 {name=MDIS1N w=1.48u l=0.13u ng=2 m=1 ad=0.2812p as=0.5032p pd=2.24u ps=4.32u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 490 0 0 {name=l69 lab=DIS0B}
C {lab_pin.sym} 1580 520 0 0 {name=l70 lab=DIS0}
C {lab_pin.sym} 1620 550 0 0 {name=l71 lab=VSS}
C {lab_pin.sym} 1620 520 0 0 {name=l72 lab=VSS}
C {pmos_lv.sym} 0 780 0 0 {name=MDIS2P w=4.48u l=0.13u ng=4 m=1 ad=0.8512p as=1.187p pd=6u ps=8.84u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 750 0 0 {name=l73 lab=VDD}
C {lab_pin.sym} -20 780 0 0 {name=l74 lab=DIS0B}
C {lab_pin.sym} 20 810 0 0 {name=l75 lab=DIS}
C {lab_pin.sym} 20 780 0 0 {name=l76 lab=VDD}
T {x4, DIS: two discharge cells} -60 840 0 0 0.2 0.2 {}
C {nmos_lv.sym} 320 780 0 0 {name=MDIS2N w=2.96u l=0.13u ng=4 m=1 ad=0.5624p as=0.7844p pd=4.48u ps=6.56u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 750 0 0 {name=l77 lab=DIS}
C {lab_pin.sym} 300 780 0 0 {name=l78 lab=DIS0B}
C {lab_pin.sym} 340 810 0 0 {name=l79 lab=VSS}
C {lab_pin.sym} 340 780 0 0 {name=l80 lab=VSS}
C {pmos_lv.sym} 640 780 0 0 {name=MDISCP w=1.12u l=0.13u ng=1 m=1 ad=0.3808p as=0.3808p pd=2.92u ps=2.92u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 750 0 0 {name=l81 lab=VDD}
C {lab_pin.sym} 620 780 0 0 {name=l82 lab=DIS0B}
C {lab_pin.sym} 660 810 0 0 {name=l83 lab=DISC}
C {lab_pin.sym} 660 780 0 0 {name=l84 lab=VDD}
T {inv_1 size} 580 840 0 0 0.2 0.2 {}
C {nmos_lv.sym} 960 780 0 0 {name=MDISCN w=0.74u l=0.13u ng=1 m=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 750 0 0 {name=l85 lab=DISC}
C {lab_pin.sym} 940 780 0 0 {name=l86 lab=DIS0B}
C {lab_pin.sym} 980 810 0 0 {name=l87 lab=VSS}
C {lab_pin.sym} 980 780 0 0 {name=l88 lab=VSS}
C {nmos_lv.sym} 1280 780 0 0 {name=MSKEWN w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 750 0 0 {name=l89 lab=DIS0}
C {lab_pin.sym} 1260 780 0 0 {name=l90 lab=VDD}
C {lab_pin.sym} 1300 810 0 0 {name=l91 lab=DIS0D}
C {lab_pin.sym} 1300 780 0 0 {name=l92 lab=VSS}
T {pass gate in place of DIS1, so DISB has the same stage count as DIS} 1220 840 0 0 0.2 0.2 {}
C {pmos_lv.sym} 1600 780 0 0 {name=MSKEWP w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 750 0 0 {name=l93 lab=DIS0}
C {lab_pin.sym} 1580 780 0 0 {name=l94 lab=VSS}
C {lab_pin.sym} 1620 810 0 0 {name=l95 lab=DIS0D}
C {lab_pin.sym} 1620 780 0 0 {name=l96 lab=VDD}
C {pmos_lv.sym} 0 1040 0 0 {name=MDISBP w=4.48u l=0.13u ng=4 m=1 ad=0.8512p as=1.187p pd=6u ps=8.84u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1010 0 0 {name=l97 lab=VDD}
C {lab_pin.sym} -20 1040 0 0 {name=l98 lab=DIS0D}
C {lab_pin.sym} 20 1070 0 0 {name=l99 lab=DISB}
C {lab_pin.sym} 20 1040 0 0 {name=l100 lab=VDD}
C {nmos_lv.sym} 320 1040 0 0 {name=MDISBN w=3.6u l=0.13u ng=4 m=1 ad=0.684p as=0.954p pd=5.12u ps=7.52u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 1010 0 0 {name=l101 lab=DISB}
C {lab_pin.sym} 300 1040 0 0 {name=l102 lab=DIS0D}
C {lab_pin.sym} 340 1070 0 0 {name=l103 lab=VSS}
C {lab_pin.sym} 340 1040 0 0 {name=l104 lab=VSS}
T {3.6u: DISB falls as DIS rises} 260 1100 0 0 0.2 0.2 {}
C {pmos_lv.sym} 640 1040 0 0 {name=MRAMP w=2u l=0.13u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 1010 0 0 {name=l105 lab=VDD}
C {lab_pin.sym} 620 1040 0 0 {name=l106 lab=RST}
C {lab_pin.sym} 660 1070 0 0 {name=l107 lab=RTOP}
C {lab_pin.sym} 660 1040 0 0 {name=l108 lab=VDD}
T {A switch, not a small inverter, feeds RREF because inv_1 sagged 0.3 V under its current at ss_cold.} 580 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 960 1040 0 0 {name=RREF w=1e-6 l=110e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 1010 0 0 {name=l109 lab=RTOP}
C {lab_pin.sym} 960 1070 0 0 {name=l110 lab=RAMP}
T {REF about 2 ns after DIS, 150 ps past the latest edge at ss_cold} 900 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1280 1040 0 0 {name=CREF model=cap_cmim w=5.77e-6 l=5.77e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1280 1010 0 0 {name=l111 lab=RAMP}
C {lab_pin.sym} 1280 1070 0 0 {name=l112 lab=VSS}
T {50f ramp} 1220 1100 0 0 0.2 0.2 {}
C {nmos_lv.sym} 1600 1040 0 0 {name=MRESET w=2u l=0.13u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1010 0 0 {name=l113 lab=RAMP}
C {lab_pin.sym} 1580 1040 0 0 {name=l114 lab=RST}
C {lab_pin.sym} 1620 1070 0 0 {name=l115 lab=VSS}
C {lab_pin.sym} 1620 1040 0 0 {name=l116 lab=VSS}
T {2u: empties CREF within the gap} 1540 1100 0 0 0.2 0.2 {}
C {pmos_lv.sym} 0 1300 0 0 {name=MREF1P w=1.12u l=0.13u ng=1 m=1 ad=0.3808p as=0.3808p pd=2.92u ps=2.92u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1270 0 0 {name=l117 lab=VDD}
C {lab_pin.sym} -20 1300 0 0 {name=l118 lab=RAMP}
C {lab_pin.sym} 20 1330 0 0 {name=l119 lab=RAMPB}
C {lab_pin.sym} 20 1300 0 0 {name=l120 lab=VDD}
T {inv_1 size, squares the ramp} -60 1360 0 0 0.2 0.2 {}
C {nmos_lv.sym} 320 1300 0 0 {name=MREF1N w=0.74u l=0.13u ng=1 m=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 1270 0 0 {name=l121 lab=RAMPB}
C {lab_pin.sym} 300 1300 0 0 {name=l122 lab=RAMP}
C {lab_pin.sym} 340 1330 0 0 {name=l123 lab=VSS}
C {lab_pin.sym} 340 1300 0 0 {name=l124 lab=VSS}
C {pmos_lv.sym} 640 1300 0 0 {name=MREF2PA w=1.12u l=0.13u ng=1 m=1 ad=0.3808p as=0.3808p pd=2.92u ps=2.92u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 1270 0 0 {name=l125 lab=VDD}
C {lab_pin.sym} 620 1300 0 0 {name=l126 lab=CLK}
C {lab_pin.sym} 660 1330 0 0 {name=l127 lab=REF2S}
C {lab_pin.sym} 660 1300 0 0 {name=l128 lab=VDD}
T {RST, CLK and DIS both low: empties the ramp just before DIS rises} 580 1360 0 0 0.2 0.2 {}
C {pmos_lv.sym} 960 1300 0 0 {name=MREF2PB w=1.12u l=0.13u ng=1 m=1 ad=0.3808p as=0.3808p pd=2.92u ps=2.92u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 1270 0 0 {name=l129 lab=REF2S}
C {lab_pin.sym} 940 1300 0 0 {name=l130 lab=DIS}
C {lab_pin.sym} 980 1330 0 0 {name=l131 lab=RST}
C {lab_pin.sym} 980 1300 0 0 {name=l132 lab=VDD}
C {nmos_lv.sym} 1280 1300 0 0 {name=MREF2NA w=0.74u l=0.13u ng=1 m=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 1270 0 0 {name=l133 lab=RST}
C {lab_pin.sym} 1260 1300 0 0 {name=l134 lab=CLK}
C {lab_pin.sym} 1300 1330 0 0 {name=l135 lab=VSS}
C {lab_pin.sym} 1300 1300 0 0 {name=l136 lab=VSS}
C {nmos_lv.sym} 1600 1300 0 0 {name=MREF2NB w=0.74u l=0.13u ng=1 m=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1270 0 0 {name=l137 lab=RST}
C {lab_pin.sym} 1580 1300 0 0 {name=l138 lab=DIS}
C {lab_pin.sym} 1620 1330 0 0 {name=l139 lab=VSS}
C {lab_pin.sym} 1620 1300 0 0 {name=l140 lab=VSS}
C {pmos_lv.sym} 640 1560 0 0 {name=MREF4P w=2.24u l=0.13u ng=2 m=1 ad=0.4256p as=0.7616p pd=3u ps=5.84u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 1530 0 0 {name=l409 lab=VDD}
C {lab_pin.sym} 620 1560 0 0 {name=l410 lab=RAMPB}
C {lab_pin.sym} 660 1590 0 0 {name=l411 lab=REF}
C {lab_pin.sym} 660 1560 0 0 {name=l412 lab=VDD}
T {REF stays high from the ramp's end until CLK falls, after the outputs' own reset} 580 1610 0 0 0.2 0.2 {}
C {nmos_lv.sym} 960 1560 0 0 {name=MREF4N w=1.48u l=0.13u ng=2 m=1 ad=0.2812p as=0.5032p pd=2.24u ps=4.32u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 1530 0 0 {name=l413 lab=REF}
C {lab_pin.sym} 940 1560 0 0 {name=l414 lab=RAMPB}
C {lab_pin.sym} 980 1590 0 0 {name=l415 lab=VSS}
C {lab_pin.sym} 980 1560 0 0 {name=l416 lab=VSS}
