v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -600 40 0 0 {name=p2 lab=VSS}
C {ipin.sym} -600 80 0 0 {name=p3 lab=VBNI}
C {ipin.sym} -600 120 0 0 {name=p4 lab=VBPI}
C {iopin.sym} -600 160 0 0 {name=p5 lab=CM}
C {ipin.sym} -600 200 0 0 {name=p6 lab=OUTP}
C {ipin.sym} -600 240 0 0 {name=p7 lab=OUTN}
C {ipin.sym} -600 280 0 0 {name=p8 lab=REF}
C {ipin.sym} -600 320 0 0 {name=p9 lab=IRST}
C {ipin.sym} -600 360 0 0 {name=p10 lab=FLIP}
C {ipin.sym} -600 400 0 0 {name=p11 lab=SGN}
C {ipin.sym} -600 440 0 0 {name=p12 lab=U0}
C {ipin.sym} -600 480 0 0 {name=p13 lab=U1}
C {ipin.sym} -600 520 0 0 {name=p14 lab=U2}
C {iopin.sym} -600 560 0 0 {name=p15 lab=X}
T {INTEGRATION CAPACITOR AND COMMUTATOR} -40 -60 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=PLA}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=PLB}
T {250 fF: about 0.45 mV/ps with 100 uA units} -60 50 0 0 0.2 0.2 {}
C {pmos_lv.sym} 320 0 0 0 {name=M1 w=4u l=0.13u ng=2 m=1 ad=0.76p as=1.36p pd=4.76u ps=9.36u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 -30 0 0 {name=l3 lab=PLA}
C {lab_pin.sym} 300 0 0 0 {name=l4 lab=G0}
C {lab_pin.sym} 340 30 0 0 {name=l5 lab=X}
C {lab_pin.sym} 340 0 0 0 {name=l6 lab=VDD}
T {drain shared, little load on X} 260 50 0 0 0.2 0.2 {}
C {pmos_lv.sym} 640 0 0 0 {name=M2 w=4u l=0.13u ng=2 m=1 ad=0.76p as=1.36p pd=4.76u ps=9.36u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 -30 0 0 {name=l7 lab=PLB}
C {lab_pin.sym} 620 0 0 0 {name=l8 lab=G0}
C {lab_pin.sym} 660 30 0 0 {name=l9 lab=CM}
C {lab_pin.sym} 660 0 0 0 {name=l10 lab=VDD}
C {pmos_lv.sym} 960 0 0 0 {name=M3 w=4u l=0.13u ng=2 m=1 ad=0.76p as=1.36p pd=4.76u ps=9.36u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 -30 0 0 {name=l11 lab=PLA}
C {lab_pin.sym} 940 0 0 0 {name=l12 lab=G1}
C {lab_pin.sym} 980 30 0 0 {name=l13 lab=CM}
C {lab_pin.sym} 980 0 0 0 {name=l14 lab=VDD}
C {pmos_lv.sym} 1280 0 0 0 {name=M4 w=4u l=0.13u ng=2 m=1 ad=0.76p as=1.36p pd=4.76u ps=9.36u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 0 {name=l15 lab=PLB}
C {lab_pin.sym} 1260 0 0 0 {name=l16 lab=G1}
C {lab_pin.sym} 1300 30 0 0 {name=l17 lab=X}
C {lab_pin.sym} 1300 0 0 0 {name=l18 lab=VDD}
C {pmos_lv.sym} 1600 0 0 0 {name=M5 w=2u l=0.13u ng=2 m=1 ad=0.38p as=0.68p pd=2.76u ps=5.36u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l19 lab=CM}
C {lab_pin.sym} 1580 0 0 0 {name=l20 lab=IRSTB}
C {lab_pin.sym} 1620 30 0 0 {name=l21 lab=X}
C {lab_pin.sym} 1620 0 0 0 {name=l22 lab=VDD}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1920 0 0 0 {name=x1 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1880 0 0 0 {name=l23 lab=IRST}
C {lab_pin.sym} 1960 0 0 0 {name=l24 lab=IRSTB}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 2240 0 0 0 {name=x2 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 2200 0 0 0 {name=l25 lab=FLIP}
C {lab_pin.sym} 2280 0 0 0 {name=l26 lab=FLIPB}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 0 260 0 0 {name=x3 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} -60 240 0 0 {name=l27 lab=FLIP}
C {lab_pin.sym} -60 280 0 0 {name=l28 lab=P1D}
C {lab_pin.sym} 60 260 0 0 {name=l29 lab=P0}
T {non-overlapping plate phases} -60 340 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 320 260 0 0 {name=x4 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 260 240 0 0 {name=l30 lab=FLIPB}
C {lab_pin.sym} 260 280 0 0 {name=l31 lab=P0D}
C {lab_pin.sym} 380 260 0 0 {name=l32 lab=P1}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 640 260 0 0 {name=x5 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 600 260 0 0 {name=l33 lab=P0}
C {lab_pin.sym} 680 260 0 0 {name=l34 lab=P0D}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 960 260 0 0 {name=x6 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 920 260 0 0 {name=l35 lab=P1}
C {lab_pin.sym} 1000 260 0 0 {name=l36 lab=P1D}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1280 260 0 0 {name=x7 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1240 260 0 0 {name=l37 lab=P0}
C {lab_pin.sym} 1320 260 0 0 {name=l38 lab=G0}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1600 260 0 0 {name=x8 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1560 260 0 0 {name=l39 lab=P1}
C {lab_pin.sym} 1640 260 0 0 {name=l40 lab=G1}
T {PACKET STEERING} -40 460 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_mux2_2.sym} 0 520 0 0 {name=x9 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} -40 500 0 0 {name=l41 lab=OUTN}
C {lab_pin.sym} -40 540 0 0 {name=l42 lab=OUTP}
C {lab_pin.sym} -40 580 0 0 {name=l43 lab=SGN}
C {lab_pin.sym} 40 520 0 0 {name=l44 lab=UPSEL}
C {sg13g2_stdcells/sg13g2_mux2_2.sym} 320 520 0 0 {name=x10 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 280 500 0 0 {name=l45 lab=OUTP}
C {lab_pin.sym} 280 540 0 0 {name=l46 lab=OUTN}
C {lab_pin.sym} 280 580 0 0 {name=l47 lab=SGN}
C {lab_pin.sym} 360 520 0 0 {name=l48 lab=DNSEL}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 640 520 0 0 {name=x11 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 600 520 0 0 {name=l49 lab=REF}
C {lab_pin.sym} 680 520 0 0 {name=l50 lab=REFB}
C {sg13g2_stdcells/sg13g2_nand2_2.sym} 960 520 0 0 {name=x12 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 900 500 0 0 {name=l51 lab=UPSEL}
C {lab_pin.sym} 900 540 0 0 {name=l52 lab=REFB}
C {lab_pin.sym} 1020 520 0 0 {name=l53 lab=UPOFF}
T {low while the edge is high and REF low} 900 600 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_2.sym} 1280 520 0 0 {name=x13 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1220 500 0 0 {name=l54 lab=DNSEL}
C {lab_pin.sym} 1220 540 0 0 {name=l55 lab=REFB}
C {lab_pin.sym} 1340 520 0 0 {name=l56 lab=DNOFF}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 1600 520 0 0 {name=x14 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1560 520 0 0 {name=l57 lab=UPOFF}
C {lab_pin.sym} 1640 520 0 0 {name=l58 lab=UPON}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 1920 520 0 0 {name=x39 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1880 520 0 0 {name=l59 lab=DNOFF}
C {lab_pin.sym} 1960 520 0 0 {name=l60 lab=DNON}
T {BIAS} -40 720 0 0 0.3 0.3 {}
C {nmos_lv.sym} 0 780 0 0 {name=M6 w=1u l=0.5u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 750 0 0 {name=l61 lab=VBPL}
C {lab_pin.sym} -20 780 0 0 {name=l62 lab=VBNI}
C {lab_pin.sym} 20 810 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 20 780 0 0 {name=l64 lab=VSS}
T {10 uA, copy of the VBNI diode} -60 830 0 0 0.2 0.2 {}
C {pmos_lv.sym} 320 780 0 0 {name=M7 w=9.5u l=0.5u ng=4 m=1 ad=1.805p as=2.518p pd=11.02u ps=16.37u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 750 0 0 {name=l65 lab=VDD}
C {lab_pin.sym} 300 780 0 0 {name=l66 lab=VBPL}
C {lab_pin.sym} 340 810 0 0 {name=l67 lab=VBPL}
C {lab_pin.sym} 340 780 0 0 {name=l68 lab=VDD}
T {9.5u trims up to down current at tt, low density for 0.2 V headroom} 260 830 0 0 0.2 0.2 {}
C {nmos_lv.sym} 640 780 0 0 {name=M8 w=4u l=0.5u ng=4 m=1 ad=0.76p as=1.06p pd=5.52u ps=8.12u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 750 0 0 {name=l69 lab=VCP}
C {lab_pin.sym} 620 780 0 0 {name=l70 lab=VBNI}
C {lab_pin.sym} 660 810 0 0 {name=l71 lab=VSS}
C {lab_pin.sym} 660 780 0 0 {name=l72 lab=VSS}
T {40 uA: gate kicks move VCP less} 580 830 0 0 0.2 0.2 {}
C {pmos_lv.sym} 960 780 0 0 {name=M9 w=4u l=1u ng=1 m=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 750 0 0 {name=l73 lab=VDD}
C {lab_pin.sym} 940 780 0 0 {name=l74 lab=VCP}
C {lab_pin.sym} 980 810 0 0 {name=l75 lab=VCP}
C {lab_pin.sym} 980 780 0 0 {name=l76 lab=VDD}
T {up cascode bias, US near 0.97 V} 900 830 0 0 0.2 0.2 {}
C {pmos_lv.sym} 1280 780 0 0 {name=M10 w=8u l=0.5u ng=4 m=1 ad=1.52p as=2.12p pd=9.52u ps=14.12u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 750 0 0 {name=l77 lab=VDD}
C {lab_pin.sym} 1260 780 0 0 {name=l78 lab=VBPI}
C {lab_pin.sym} 1300 810 0 0 {name=l79 lab=VCN}
C {lab_pin.sym} 1300 780 0 0 {name=l80 lab=VDD}
T {40 uA from the VBPI diode} 1220 830 0 0 0.2 0.2 {}
C {nmos_lv.sym} 1600 780 0 0 {name=M11 w=1.2u l=2.5u ng=1 m=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 750 0 0 {name=l81 lab=VCN}
C {lab_pin.sym} 1580 780 0 0 {name=l82 lab=VCN}
C {lab_pin.sym} 1620 810 0 0 {name=l83 lab=VSS}
C {lab_pin.sym} 1620 780 0 0 {name=l84 lab=VSS}
T {down cascode bias, DS at 0.22 to 0.43 V} 1540 830 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1920 780 0 0 {name=C2 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1920 750 0 0 {name=l85 lab=VDD}
C {lab_pin.sym} 1920 810 0 0 {name=l86 lab=VBPL}
C {sg13g2_pr/cap_cmim.sym} 2240 780 0 0 {name=C3 model=cap_cmim w=31.6e-6 l=31.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2240 750 0 0 {name=l87 lab=VCP}
C {lab_pin.sym} 2240 810 0 0 {name=l88 lab=VSS}
T {1.5 pF: gate kicks stay near 10 mV} 2180 830 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1040 0 0 {name=C4 model=cap_cmim w=31.6e-6 l=31.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1010 0 0 {name=l89 lab=VCN}
C {lab_pin.sym} 0 1070 0 0 {name=l90 lab=VSS}
T {UNIT CELL 0} -40 1240 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 1300 0 0 {name=x15 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} -40 1300 0 0 {name=l91 lab=U0}
C {lab_pin.sym} 40 1300 0 0 {name=l92 lab=UB0}
C {sg13g2_stdcells/sg13g2_nor2_2.sym} 320 1300 0 0 {name=x16 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 260 1280 0 0 {name=l93 lab=UPOFF}
C {lab_pin.sym} 260 1320 0 0 {name=l94 lab=UB0}
C {lab_pin.sym} 380 1300 0 0 {name=l95 lab=EUX0}
T {one gate less than the down path, whose NAND follows an inverter} 260 1380 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2_2.sym} 640 1300 0 0 {name=x17 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 580 1280 0 0 {name=l96 lab=UPON}
C {lab_pin.sym} 580 1320 0 0 {name=l97 lab=UB0}
C {lab_pin.sym} 700 1300 0 0 {name=l98 lab=EUQ0}
C {sg13g2_stdcells/sg13g2_nand2_2.sym} 960 1300 0 0 {name=x19 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 900 1280 0 0 {name=l99 lab=DNON}
C {lab_pin.sym} 900 1320 0 0 {name=l100 lab=U0}
C {lab_pin.sym} 1020 1300 0 0 {name=l101 lab=NDX0}
C {sg13g2_stdcells/sg13g2_nand2_2.sym} 1280 1300 0 0 {name=x20 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1220 1280 0 0 {name=l102 lab=DNOFF}
C {lab_pin.sym} 1220 1320 0 0 {name=l103 lab=U0}
C {lab_pin.sym} 1340 1300 0 0 {name=l104 lab=NDQ0}
C {pmos_lv.sym} 1600 1300 0 0 {name=M12 w=80u l=0.5u ng=40 m=1 ad=15.2p as=15.8p pd=95.2u ps=99.8u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1270 0 0 {name=l105 lab=VDD}
C {lab_pin.sym} 1580 1300 0 0 {name=l106 lab=VBPL}
C {lab_pin.sym} 1620 1330 0 0 {name=l107 lab=US0}
C {lab_pin.sym} 1620 1300 0 0 {name=l108 lab=VDD}
T {100 uA: ten copies of M7} 1540 1350 0 0 0.2 0.2 {}
C {pmos_lv.sym} 1920 1300 0 0 {name=M13 w=16u l=0.25u ng=4 m=1 ad=3.04p as=4.24p pd=17.52u ps=26.12u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1940 1270 0 0 {name=l109 lab=US0}
C {lab_pin.sym} 1900 1300 0 0 {name=l110 lab=GUX0}
C {lab_pin.sym} 1940 1330 0 0 {name=l111 lab=X}
C {lab_pin.sym} 1940 1300 0 0 {name=l112 lab=VDD}
T {switched cascode, gate at VCP on and VDD off, 0.25u for less DIBL} 1860 1350 0 0 0.2 0.2 {}
C {pmos_lv.sym} 2240 1300 0 0 {name=M14 w=16u l=0.25u ng=4 m=1 ad=3.04p as=4.24p pd=17.52u ps=26.12u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2260 1270 0 0 {name=l113 lab=US0}
C {lab_pin.sym} 2220 1300 0 0 {name=l114 lab=GUQ0}
C {lab_pin.sym} 2260 1330 0 0 {name=l115 lab=VSS}
C {lab_pin.sym} 2260 1300 0 0 {name=l116 lab=VDD}
T {dump to the rail, US stays put} 2180 1350 0 0 0.2 0.2 {}
C {pmos_lv.sym} 0 1560 0 0 {name=M15 w=3u l=0.13u ng=2 m=1 ad=0.57p as=1.02p pd=3.76u ps=7.36u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1530 0 0 {name=l117 lab=VDD}
C {lab_pin.sym} -20 1560 0 0 {name=l118 lab=EUX0}
C {lab_pin.sym} 20 1590 0 0 {name=l119 lab=GUX0}
C {lab_pin.sym} 20 1560 0 0 {name=l120 lab=VDD}
C {nmos_lv.sym} 320 1560 0 0 {name=M16 w=8u l=0.13u ng=4 m=1 ad=1.52p as=2.12p pd=9.52u ps=14.12u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 1530 0 0 {name=l121 lab=GUX0}
C {lab_pin.sym} 300 1560 0 0 {name=l122 lab=EUX0}
C {lab_pin.sym} 340 1590 0 0 {name=l123 lab=VCP}
C {lab_pin.sym} 340 1560 0 0 {name=l124 lab=VSS}
T {8u: a slow pull to VCP starts the up packet late} 260 1610 0 0 0.2 0.2 {}
C {pmos_lv.sym} 640 1560 0 0 {name=M17 w=3u l=0.13u ng=2 m=1 ad=0.57p as=1.02p pd=3.76u ps=7.36u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 1530 0 0 {name=l125 lab=VDD}
C {lab_pin.sym} 620 1560 0 0 {name=l126 lab=EUQ0}
C {lab_pin.sym} 660 1590 0 0 {name=l127 lab=GUQ0}
C {lab_pin.sym} 660 1560 0 0 {name=l128 lab=VDD}
C {nmos_lv.sym} 960 1560 0 0 {name=M18 w=8u l=0.13u ng=4 m=1 ad=1.52p as=2.12p pd=9.52u ps=14.12u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 1530 0 0 {name=l129 lab=GUQ0}
C {lab_pin.sym} 940 1560 0 0 {name=l130 lab=EUQ0}
C {lab_pin.sym} 980 1590 0 0 {name=l131 lab=VCP}
C {lab_pin.sym} 980 1560 0 0 {name=l132 lab=VSS}
C {nmos_lv.sym} 1280 1560 0 0 {name=M19 w=10u l=0.5u ng=10 m=1 ad=1.9p as=2.2p pd=13.8u ps=16.4u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 1530 0 0 {name=l133 lab=DS0}
C {lab_pin.sym} 1260 1560 0 0 {name=l134 lab=VBNI}
C {lab_pin.sym} 1300 1590 0 0 {name=l135 lab=VSS}
C {lab_pin.sym} 1300 1560 0 0 {name=l136 lab=VSS}
T {100 uA: ten VBNI fingers} 1220 1610 0 0 0.2 0.2 {}
C {nmos_lv.sym} 1600 1560 0 0 {name=M20 w=8u l=0.25u ng=2 m=1 ad=1.52p as=2.72p pd=8.76u ps=17.36u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1530 0 0 {name=l137 lab=X}
C {lab_pin.sym} 1580 1560 0 0 {name=l138 lab=GDX0}
C {lab_pin.sym} 1620 1590 0 0 {name=l139 lab=DS0}
C {lab_pin.sym} 1620 1560 0 0 {name=l140 lab=VSS}
T {switched cascode: gate at VCN on, VSS off} 1540 1610 0 0 0.2 0.2 {}
C {nmos_lv.sym} 1920 1560 0 0 {name=M21 w=8u l=0.25u ng=2 m=1 ad=1.52p as=2.72p pd=8.76u ps=17.36u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 1530 0 0 {name=l141 lab=VDD}
C {lab_pin.sym} 1900 1560 0 0 {name=l142 lab=GDQ0}
C {lab_pin.sym} 1940 1590 0 0 {name=l143 lab=DS0}
C {lab_pin.sym} 1940 1560 0 0 {name=l144 lab=VSS}
C {pmos_lv.sym} 2240 1560 0 0 {name=M52 w=3u l=0.13u ng=2 m=1 ad=0.57p as=1.02p pd=3.76u ps=7.36u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2260 1530 0 0 {name=l145 lab=VCN}
C {lab_pin.sym} 2220 1560 0 0 {name=l146 lab=NDX0}
C {lab_pin.sym} 2260 1590 0 0 {name=l147 lab=GDX0}
C {lab_pin.sym} 2260 1560 0 0 {name=l148 lab=VDD}
T {pulls the gate to VCN only} 2180 1610 0 0 0.2 0.2 {}
C {nmos_lv.sym} 0 1820 0 0 {name=M53 w=3u l=0.13u ng=2 m=1 ad=0.57p as=1.02p pd=3.76u ps=7.36u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1790 0 0 {name=l149 lab=GDX0}
C {lab_pin.sym} -20 1820 0 0 {name=l150 lab=NDX0}
C {lab_pin.sym} 20 1850 0 0 {name=l151 lab=VSS}
C {lab_pin.sym} 20 1820 0 0 {name=l152 lab=VSS}
C {pmos_lv.sym} 320 1820 0 0 {name=M54 w=3u l=0.13u ng=2 m=1 ad=0.57p as=1.02p pd=3.76u ps=7.36u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 1790 0 0 {name=l153 lab=VCN}
C {lab_pin.sym} 300 1820 0 0 {name=l154 lab=NDQ0}
C {lab_pin.sym} 340 1850 0 0 {name=l155 lab=GDQ0}
C {lab_pin.sym} 340 1820 0 0 {name=l156 lab=VDD}
C {nmos_lv.sym} 640 1820 0 0 {name=M55 w=3u l=0.13u ng=2 m=1 ad=0.57p as=1.02p pd=3.76u ps=7.36u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 1790 0 0 {name=l157 lab=GDQ0}
C {lab_pin.sym} 620 1820 0 0 {name=l158 lab=NDQ0}
C {lab_pin.sym} 660 1850 0 0 {name=l159 lab=VSS}
C {lab_pin.sym} 660 1820 0 0 {name=l160 lab=VSS}
T {UNIT CELL 1} -40 2020 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 2080 0 0 {name=x21 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} -40 2080 0 0 {name=l161 lab=U1}
C {lab_pin.sym} 40 2080 0 0 {name=l162 lab=UB1}
C {sg13g2_stdcells/sg13g2_nor2_2.sym} 320 2080 0 0 {name=x22 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 260 2060 0 0 {name=l163 lab=UPOFF}
C {lab_pin.sym} 260 2100 0 0 {name=l164 lab=UB1}
C {lab_pin.sym} 380 2080 0 0 {name=l165 lab=EUX1}
C {sg13g2_stdcells/sg13g2_nor2_2.sym} 640 2080 0 0 {name=x23 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 580 2060 0 0 {name=l166 lab=UPON}
C {lab_pin.sym} 580 2100 0 0 {name=l167 lab=UB1}
C {lab_pin.sym} 700 2080 0 0 {name=l168 lab=EUQ1}
C {sg13g2_stdcells/sg13g2_nand2_2.sym} 960 2080 0 0 {name=x25 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 900 2060 0 0 {name=l169 lab=DNON}
C {lab_pin.sym} 900 2100 0 0 {name=l170 lab=U1}
C {lab_pin.sym} 1020 2080 0 0 {name=l171 lab=NDX1}
C {sg13g2_stdcells/sg13g2_nand2_2.sym} 1280 2080 0 0 {name=x26 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1220 2060 0 0 {name=l172 lab=DNOFF}
C {lab_pin.sym} 1220 2100 0 0 {name=l173 lab=U1}
C {lab_pin.sym} 1340 2080 0 0 {name=l174 lab=NDQ1}
C {pmos_lv.sym} 1600 2080 0 0 {name=M22 w=80u l=0.5u ng=40 m=1 ad=15.2p as=15.8p pd=95.2u ps=99.8u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 2050 0 0 {name=l175 lab=VDD}
C {lab_pin.sym} 1580 2080 0 0 {name=l176 lab=VBPL}
C {lab_pin.sym} 1620 2110 0 0 {name=l177 lab=US1}
C {lab_pin.sym} 1620 2080 0 0 {name=l178 lab=VDD}
C {pmos_lv.sym} 1920 2080 0 0 {name=M23 w=16u l=0.25u ng=4 m=1 ad=3.04p as=4.24p pd=17.52u ps=26.12u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1940 2050 0 0 {name=l179 lab=US1}
C {lab_pin.sym} 1900 2080 0 0 {name=l180 lab=GUX1}
C {lab_pin.sym} 1940 2110 0 0 {name=l181 lab=X}
C {lab_pin.sym} 1940 2080 0 0 {name=l182 lab=VDD}
C {pmos_lv.sym} 2240 2080 0 0 {name=M24 w=16u l=0.25u ng=4 m=1 ad=3.04p as=4.24p pd=17.52u ps=26.12u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2260 2050 0 0 {name=l183 lab=US1}
C {lab_pin.sym} 2220 2080 0 0 {name=l184 lab=GUQ1}
C {lab_pin.sym} 2260 2110 0 0 {name=l185 lab=VSS}
C {lab_pin.sym} 2260 2080 0 0 {name=l186 lab=VDD}
C {pmos_lv.sym} 0 2340 0 0 {name=M25 w=3u l=0.13u ng=2 m=1 ad=0.57p as=1.02p pd=3.76u ps=7.36u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2310 0 0 {name=l187 lab=VDD}
C {lab_pin.sym} -20 2340 0 0 {name=l188 lab=EUX1}
C {lab_pin.sym} 20 2370 0 0 {name=l189 lab=GUX1}
C {lab_pin.sym} 20 2340 0 0 {name=l190 lab=VDD}
C {nmos_lv.sym} 320 2340 0 0 {name=M26 w=8u l=0.13u ng=4 m=1 ad=1.52p as=2.12p pd=9.52u ps=14.12u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 2310 0 0 {name=l191 lab=GUX1}
C {lab_pin.sym} 300 2340 0 0 {name=l192 lab=EUX1}
C {lab_pin.sym} 340 2370 0 0 {name=l193 lab=VCP}
C {lab_pin.sym} 340 2340 0 0 {name=l194 lab=VSS}
C {pmos_lv.sym} 640 2340 0 0 {name=M27 w=3u l=0.13u ng=2 m=1 ad=0.57p as=1.02p pd=3.76u ps=7.36u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 2310 0 0 {name=l195 lab=VDD}
C {lab_pin.sym} 620 2340 0 0 {name=l196 lab=EUQ1}
C {lab_pin.sym} 660 2370 0 0 {name=l197 lab=GUQ1}
C {lab_pin.sym} 660 2340 0 0 {name=l198 lab=VDD}
C {nmos_lv.sym} 960 2340 0 0 {name=M28 w=8u l=0.13u ng=4 m=1 ad=1.52p as=2.12p pd=9.52u ps=14.12u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 2310 0 0 {name=l199 lab=GUQ1}
C {lab_pin.sym} 940 2340 0 0 {name=l200 lab=EUQ1}
C {lab_pin.sym} 980 2370 0 0 {name=l201 lab=VCP}
C {lab_pin.sym} 980 2340 0 0 {name=l202 lab=VSS}
C {nmos_lv.sym} 1280 2340 0 0 {name=M29 w=10u l=0.5u ng=10 m=1 ad=1.9p as=2.2p pd=13.8u ps=16.4u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 2310 0 0 {name=l203 lab=DS1}
C {lab_pin.sym} 1260 2340 0 0 {name=l204 lab=VBNI}
C {lab_pin.sym} 1300 2370 0 0 {name=l205 lab=VSS}
C {lab_pin.sym} 1300 2340 0 0 {name=l206 lab=VSS}
C {nmos_lv.sym} 1600 2340 0 0 {name=M30 w=8u l=0.25u ng=2 m=1 ad=1.52p as=2.72p pd=8.76u ps=17.36u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 2310 0 0 {name=l207 lab=X}
C {lab_pin.sym} 1580 2340 0 0 {name=l208 lab=GDX1}
C {lab_pin.sym} 1620 2370 0 0 {name=l209 lab=DS1}
C {lab_pin.sym} 1620 2340 0 0 {name=l210 lab=VSS}
C {nmos_lv.sym} 1920 2340 0 0 {name=M31 w=8u l=0.25u ng=2 m=1 ad=1.52p as=2.72p pd=8.76u ps=17.36u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 2310 0 0 {name=l211 lab=VDD}
C {lab_pin.sym} 1900 2340 0 0 {name=l212 lab=GDQ1}
C {lab_pin.sym} 1940 2370 0 0 {name=l213 lab=DS1}
C {lab_pin.sym} 1940 2340 0 0 {name=l214 lab=VSS}
C {pmos_lv.sym} 2240 2340 0 0 {name=M62 w=3u l=0.13u ng=2 m=1 ad=0.57p as=1.02p pd=3.76u ps=7.36u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2260 2310 0 0 {name=l215 lab=VCN}
C {lab_pin.sym} 2220 2340 0 0 {name=l216 lab=NDX1}
C {lab_pin.sym} 2260 2370 0 0 {name=l217 lab=GDX1}
C {lab_pin.sym} 2260 2340 0 0 {name=l218 lab=VDD}
C {nmos_lv.sym} 0 2600 0 0 {name=M63 w=3u l=0.13u ng=2 m=1 ad=0.57p as=1.02p pd=3.76u ps=7.36u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2570 0 0 {name=l219 lab=GDX1}
C {lab_pin.sym} -20 2600 0 0 {name=l220 lab=NDX1}
C {lab_pin.sym} 20 2630 0 0 {name=l221 lab=VSS}
C {lab_pin.sym} 20 2600 0 0 {name=l222 lab=VSS}
C {pmos_lv.sym} 320 2600 0 0 {name=M64 w=3u l=0.13u ng=2 m=1 ad=0.57p as=1.02p pd=3.76u ps=7.36u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 2570 0 0 {name=l223 lab=VCN}
C {lab_pin.sym} 300 2600 0 0 {name=l224 lab=NDQ1}
C {lab_pin.sym} 340 2630 0 0 {name=l225 lab=GDQ1}
C {lab_pin.sym} 340 2600 0 0 {name=l226 lab=VDD}
C {nmos_lv.sym} 640 2600 0 0 {name=M65 w=3u l=0.13u ng=2 m=1 ad=0.57p as=1.02p pd=3.76u ps=7.36u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 2570 0 0 {name=l227 lab=GDQ1}
C {lab_pin.sym} 620 2600 0 0 {name=l228 lab=NDQ1}
C {lab_pin.sym} 660 2630 0 0 {name=l229 lab=VSS}
C {lab_pin.sym} 660 2600 0 0 {name=l230 lab=VSS}
T {UNIT CELL 2} -40 2800 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 2860 0 0 {name=x27 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} -40 2860 0 0 {name=l231 lab=U2}
C {lab_pin.sym} 40 2860 0 0 {name=l232 lab=UB2}
C {sg13g2_stdcells/sg13g2_nor2_2.sym} 320 2860 0 0 {name=x28 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 260 2840 0 0 {name=l233 lab=UPOFF}
C {lab_pin.sym} 260 2880 0 0 {name=l234 lab=UB2}
C {lab_pin.sym} 380 2860 0 0 {name=l235 lab=EUX2}
C {sg13g2_stdcells/sg13g2_nor2_2.sym} 640 2860 0 0 {name=x29 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 580 2840 0 0 {name=l236 lab=UPON}
C {lab_pin.sym} 580 2880 0 0 {name=l237 lab=UB2}
C {lab_pin.sym} 700 2860 0 0 {name=l238 lab=EUQ2}
C {sg13g2_stdcells/sg13g2_nand2_2.sym} 960 2860 0 0 {name=x31 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 900 2840 0 0 {name=l239 lab=DNON}
C {lab_pin.sym} 900 2880 0 0 {name=l240 lab=U2}
C {lab_pin.sym} 1020 2860 0 0 {name=l241 lab=NDX2}
C {sg13g2_stdcells/sg13g2_nand2_2.sym} 1280 2860 0 0 {name=x32 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1220 2840 0 0 {name=l242 lab=DNOFF}
C {lab_pin.sym} 1220 2880 0 0 {name=l243 lab=U2}
C {lab_pin.sym} 1340 2860 0 0 {name=l244 lab=NDQ2}
C {pmos_lv.sym} 1600 2860 0 0 {name=M32 w=80u l=0.5u ng=40 m=1 ad=15.2p as=15.8p pd=95.2u ps=99.8u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 2830 0 0 {name=l245 lab=VDD}
C {lab_pin.sym} 1580 2860 0 0 {name=l246 lab=VBPL}
C {lab_pin.sym} 1620 2890 0 0 {name=l247 lab=US2}
C {lab_pin.sym} 1620 2860 0 0 {name=l248 lab=VDD}
C {pmos_lv.sym} 1920 2860 0 0 {name=M33 w=16u l=0.25u ng=4 m=1 ad=3.04p as=4.24p pd=17.52u ps=26.12u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1940 2830 0 0 {name=l249 lab=US2}
C {lab_pin.sym} 1900 2860 0 0 {name=l250 lab=GUX2}
C {lab_pin.sym} 1940 2890 0 0 {name=l251 lab=X}
C {lab_pin.sym} 1940 2860 0 0 {name=l252 lab=VDD}
C {pmos_lv.sym} 2240 2860 0 0 {name=M34 w=16u l=0.25u ng=4 m=1 ad=3.04p as=4.24p pd=17.52u ps=26.12u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2260 2830 0 0 {name=l253 lab=US2}
C {lab_pin.sym} 2220 2860 0 0 {name=l254 lab=GUQ2}
C {lab_pin.sym} 2260 2890 0 0 {name=l255 lab=VSS}
C {lab_pin.sym} 2260 2860 0 0 {name=l256 lab=VDD}
C {pmos_lv.sym} 0 3120 0 0 {name=M35 w=3u l=0.13u ng=2 m=1 ad=0.57p as=1.02p pd=3.76u ps=7.36u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3090 0 0 {name=l257 lab=VDD}
C {lab_pin.sym} -20 3120 0 0 {name=l258 lab=EUX2}
C {lab_pin.sym} 20 3150 0 0 {name=l259 lab=GUX2}
C {lab_pin.sym} 20 3120 0 0 {name=l260 lab=VDD}
C {nmos_lv.sym} 320 3120 0 0 {name=M36 w=8u l=0.13u ng=4 m=1 ad=1.52p as=2.12p pd=9.52u ps=14.12u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 3090 0 0 {name=l261 lab=GUX2}
C {lab_pin.sym} 300 3120 0 0 {name=l262 lab=EUX2}
C {lab_pin.sym} 340 3150 0 0 {name=l263 lab=VCP}
C {lab_pin.sym} 340 3120 0 0 {name=l264 lab=VSS}
C {pmos_lv.sym} 640 3120 0 0 {name=M37 w=3u l=0.13u ng=2 m=1 ad=0.57p as=1.02p pd=3.76u ps=7.36u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 3090 0 0 {name=l265 lab=VDD}
C {lab_pin.sym} 620 3120 0 0 {name=l266 lab=EUQ2}
C {lab_pin.sym} 660 3150 0 0 {name=l267 lab=GUQ2}
C {lab_pin.sym} 660 3120 0 0 {name=l268 lab=VDD}
C {nmos_lv.sym} 960 3120 0 0 {name=M38 w=8u l=0.13u ng=4 m=1 ad=1.52p as=2.12p pd=9.52u ps=14.12u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 3090 0 0 {name=l269 lab=GUQ2}
C {lab_pin.sym} 940 3120 0 0 {name=l270 lab=EUQ2}
C {lab_pin.sym} 980 3150 0 0 {name=l271 lab=VCP}
C {lab_pin.sym} 980 3120 0 0 {name=l272 lab=VSS}
C {nmos_lv.sym} 1280 3120 0 0 {name=M39 w=10u l=0.5u ng=10 m=1 ad=1.9p as=2.2p pd=13.8u ps=16.4u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 3090 0 0 {name=l273 lab=DS2}
C {lab_pin.sym} 1260 3120 0 0 {name=l274 lab=VBNI}
C {lab_pin.sym} 1300 3150 0 0 {name=l275 lab=VSS}
C {lab_pin.sym} 1300 3120 0 0 {name=l276 lab=VSS}
C {nmos_lv.sym} 1600 3120 0 0 {name=M40 w=8u l=0.25u ng=2 m=1 ad=1.52p as=2.72p pd=8.76u ps=17.36u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 3090 0 0 {name=l277 lab=X}
C {lab_pin.sym} 1580 3120 0 0 {name=l278 lab=GDX2}
C {lab_pin.sym} 1620 3150 0 0 {name=l279 lab=DS2}
C {lab_pin.sym} 1620 3120 0 0 {name=l280 lab=VSS}
C {nmos_lv.sym} 1920 3120 0 0 {name=M41 w=8u l=0.25u ng=2 m=1 ad=1.52p as=2.72p pd=8.76u ps=17.36u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 3090 0 0 {name=l281 lab=VDD}
C {lab_pin.sym} 1900 3120 0 0 {name=l282 lab=GDQ2}
C {lab_pin.sym} 1940 3150 0 0 {name=l283 lab=DS2}
C {lab_pin.sym} 1940 3120 0 0 {name=l284 lab=VSS}
C {pmos_lv.sym} 2240 3120 0 0 {name=M72 w=3u l=0.13u ng=2 m=1 ad=0.57p as=1.02p pd=3.76u ps=7.36u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2260 3090 0 0 {name=l285 lab=VCN}
C {lab_pin.sym} 2220 3120 0 0 {name=l286 lab=NDX2}
C {lab_pin.sym} 2260 3150 0 0 {name=l287 lab=GDX2}
C {lab_pin.sym} 2260 3120 0 0 {name=l288 lab=VDD}
C {nmos_lv.sym} 0 3380 0 0 {name=M73 w=3u l=0.13u ng=2 m=1 ad=0.57p as=1.02p pd=3.76u ps=7.36u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3350 0 0 {name=l289 lab=GDX2}
C {lab_pin.sym} -20 3380 0 0 {name=l290 lab=NDX2}
C {lab_pin.sym} 20 3410 0 0 {name=l291 lab=VSS}
C {lab_pin.sym} 20 3380 0 0 {name=l292 lab=VSS}
C {pmos_lv.sym} 320 3380 0 0 {name=M74 w=3u l=0.13u ng=2 m=1 ad=0.57p as=1.02p pd=3.76u ps=7.36u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 3350 0 0 {name=l293 lab=VCN}
C {lab_pin.sym} 300 3380 0 0 {name=l294 lab=NDQ2}
C {lab_pin.sym} 340 3410 0 0 {name=l295 lab=GDQ2}
C {lab_pin.sym} 340 3380 0 0 {name=l296 lab=VDD}
C {nmos_lv.sym} 640 3380 0 0 {name=M75 w=3u l=0.13u ng=2 m=1 ad=0.57p as=1.02p pd=3.76u ps=7.36u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 3350 0 0 {name=l297 lab=GDQ2}
C {lab_pin.sym} 620 3380 0 0 {name=l298 lab=NDQ2}
C {lab_pin.sym} 660 3410 0 0 {name=l299 lab=VSS}
C {lab_pin.sym} 660 3380 0 0 {name=l300 lab=VSS}
T {Multi-finger MOS: drains on inner strips 0.38u long, sources on the two outer strips 0.34u and the other inner ones} -600 -120 0 0 0.2 0.2 {}
