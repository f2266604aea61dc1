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
C {ipin.sym} -600 200 0 0 {name=p6 lab=OUTP}
C {ipin.sym} -600 240 0 0 {name=p7 lab=OUTN}
C {ipin.sym} -600 280 0 0 {name=p8 lab=REF}
C {ipin.sym} -600 320 0 0 {name=p9 lab=IRST}
C {ipin.sym} -600 360 0 0 {name=p10 lab=ORIENT}
C {ipin.sym} -600 400 0 0 {name=p11 lab=CMS}
C {ipin.sym} -600 440 0 0 {name=p12 lab=UN0}
C {ipin.sym} -600 480 0 0 {name=p13 lab=UN1}
C {ipin.sym} -600 520 0 0 {name=p14 lab=UN2}
C {iopin.sym} -600 560 0 0 {name=p15 lab=PA}
C {iopin.sym} -600 600 0 0 {name=p16 lab=PB}
T {PLATES, RESET AND COMMON-MODE CORRECTION} -40 -60 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CPA model=cap_cmim w=16.33e-6 l=16.33e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=PA}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=VSS}
T {0.4 pF plate} -60 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 320 0 0 0 {name=CPB model=cap_cmim w=16.33e-6 l=16.33e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l3 lab=PB}
C {lab_pin.sym} 320 30 0 0 {name=l4 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 640 0 0 0 {name=CXA model=cap_cmim w=11.55e-6 l=11.55e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 640 -30 0 0 {name=l5 lab=PA}
C {lab_pin.sym} 640 30 0 0 {name=l6 lab=K}
T {0.2 pF, senses and moves the common mode} 580 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 960 0 0 0 {name=CXB model=cap_cmim w=11.55e-6 l=11.55e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 960 -30 0 0 {name=l7 lab=PB}
C {lab_pin.sym} 960 30 0 0 {name=l8 lab=K}
C {sg13g2_pr/cap_cmim.sym} 1280 0 0 0 {name=CC model=cap_cmim w=13.4e-6 l=13.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1280 -30 0 0 {name=l9 lab=J}
C {lab_pin.sym} 1280 30 0 0 {name=l10 lab=VSS}
T {0.27 pF, carries VD to K every cycle} 1220 50 0 0 0.2 0.2 {}
C {nmos_lv.sym} 1600 0 0 0 {name=MJV w=4u l=0.13u ng=2 m=1 ad=0.76p as=1.36p pd=4.76u ps=9.36u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l11 lab=J}
C {lab_pin.sym} 1620 30 0 0 {name=l12 lab=VD}
C {lab_pin.sym} 1580 0 0 0 {name=l13 lab=CMSB}
C {lab_pin.sym} 1620 0 0 0 {name=l14 lab=VSS}
T {J to VD while CMS is low} 1540 50 0 0 0.2 0.2 {}
C {nmos_lv.sym} 1920 0 0 0 {name=MJK w=4u l=0.13u ng=2 m=1 ad=0.76p as=1.36p pd=4.76u ps=9.36u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 -30 0 0 {name=l15 lab=K}
C {lab_pin.sym} 1940 30 0 0 {name=l16 lab=J}
C {lab_pin.sym} 1900 0 0 0 {name=l17 lab=CMS}
C {lab_pin.sym} 1940 0 0 0 {name=l18 lab=VSS}
T {J to K while CMS is high; 4u to settle within 2 ns at ss_cold} 1860 50 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 2240 0 0 0 {name=x7 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 2200 0 0 0 {name=l19 lab=CMS}
C {lab_pin.sym} 2280 0 0 0 {name=l20 lab=CMSB}
T {a brief overlap only ties K to VD} 2180 50 0 0 0.2 0.2 {}
C {nmos_lv.sym} 0 260 0 0 {name=MRDN w=4u l=0.13u ng=2 m=1 ad=0.76p as=1.36p pd=4.76u ps=9.36u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l21 lab=PA}
C {lab_pin.sym} 20 290 0 0 {name=l22 lab=PB}
C {lab_pin.sym} -20 260 0 0 {name=l23 lab=IRST}
C {lab_pin.sym} 20 260 0 0 {name=l24 lab=VSS}
T {plates shorted} -60 310 0 0 0.2 0.2 {}
C {pmos_lv.sym} 320 260 0 0 {name=MRDP w=4u l=0.13u ng=2 m=1 ad=0.76p as=1.36p pd=4.76u ps=9.36u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 230 0 0 {name=l25 lab=PB}
C {lab_pin.sym} 340 290 0 0 {name=l26 lab=PA}
C {lab_pin.sym} 300 260 0 0 {name=l27 lab=IRSTB}
C {lab_pin.sym} 340 260 0 0 {name=l28 lab=VDD}
C {nmos_lv.sym} 640 260 0 0 {name=MRAN w=4u l=0.13u ng=2 m=1 ad=0.76p as=1.36p pd=4.76u ps=9.36u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 230 0 0 {name=l29 lab=PA}
C {lab_pin.sym} 660 290 0 0 {name=l30 lab=VD}
C {lab_pin.sym} 620 260 0 0 {name=l31 lab=IRST}
C {lab_pin.sym} 660 260 0 0 {name=l32 lab=VSS}
T {and taken to VD, 8 kohm at ss_cold} 580 310 0 0 0.2 0.2 {}
C {pmos_lv.sym} 960 260 0 0 {name=MRAP w=4u l=0.13u ng=2 m=1 ad=0.76p as=1.36p pd=4.76u ps=9.36u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 230 0 0 {name=l33 lab=VD}
C {lab_pin.sym} 980 290 0 0 {name=l34 lab=PA}
C {lab_pin.sym} 940 260 0 0 {name=l35 lab=IRSTB}
C {lab_pin.sym} 980 260 0 0 {name=l36 lab=VDD}
C {nmos_lv.sym} 1280 260 0 0 {name=MRBN w=4u l=0.13u ng=2 m=1 ad=0.76p as=1.36p pd=4.76u ps=9.36u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 230 0 0 {name=l37 lab=PB}
C {lab_pin.sym} 1300 290 0 0 {name=l38 lab=VD}
C {lab_pin.sym} 1260 260 0 0 {name=l39 lab=IRST}
C {lab_pin.sym} 1300 260 0 0 {name=l40 lab=VSS}
T {PB loaded as PA} 1220 310 0 0 0.2 0.2 {}
C {pmos_lv.sym} 1600 260 0 0 {name=MRBP w=4u l=0.13u ng=2 m=1 ad=0.76p as=1.36p pd=4.76u ps=9.36u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 230 0 0 {name=l41 lab=VD}
C {lab_pin.sym} 1620 290 0 0 {name=l42 lab=PB}
C {lab_pin.sym} 1580 260 0 0 {name=l43 lab=IRSTB}
C {lab_pin.sym} 1620 260 0 0 {name=l44 lab=VDD}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1920 260 0 0 {name=x1 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1880 260 0 0 {name=l45 lab=IRST}
C {lab_pin.sym} 1960 260 0 0 {name=l46 lab=IRSTB}
T {COMMUTATOR} -40 460 0 0 0.3 0.3 {}
C {nmos_lv.sym} 0 520 0 0 {name=MUAN w=8u l=0.13u ng=4 m=1 ad=1.52p as=2.12p pd=9.52u ps=14.12u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 490 0 0 {name=l47 lab=NU}
C {lab_pin.sym} 20 550 0 0 {name=l48 lab=PA}
C {lab_pin.sym} -20 520 0 0 {name=l49 lab=ORIENTB}
C {lab_pin.sym} 20 520 0 0 {name=l50 lab=VSS}
T {NU to PA, ND to PB while ORIENT is low; 1.5 kohm at ss_cold} -60 570 0 0 0.2 0.2 {}
C {pmos_lv.sym} 320 520 0 0 {name=MUAP w=4u l=0.13u ng=2 m=1 ad=0.76p as=1.36p pd=4.76u ps=9.36u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 490 0 0 {name=l51 lab=PA}
C {lab_pin.sym} 340 550 0 0 {name=l52 lab=NU}
C {lab_pin.sym} 300 520 0 0 {name=l53 lab=ORIENT}
C {lab_pin.sym} 340 520 0 0 {name=l54 lab=VDD}
C {nmos_lv.sym} 640 520 0 0 {name=MDBN w=8u l=0.13u ng=4 m=1 ad=1.52p as=2.12p pd=9.52u ps=14.12u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 490 0 0 {name=l55 lab=ND}
C {lab_pin.sym} 660 550 0 0 {name=l56 lab=PB}
C {lab_pin.sym} 620 520 0 0 {name=l57 lab=ORIENTB}
C {lab_pin.sym} 660 520 0 0 {name=l58 lab=VSS}
C {pmos_lv.sym} 960 520 0 0 {name=MDBP w=4u l=0.13u ng=2 m=1 ad=0.76p as=1.36p pd=4.76u ps=9.36u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 490 0 0 {name=l59 lab=PB}
C {lab_pin.sym} 980 550 0 0 {name=l60 lab=ND}
C {lab_pin.sym} 940 520 0 0 {name=l61 lab=ORIENT}
C {lab_pin.sym} 980 520 0 0 {name=l62 lab=VDD}
C {nmos_lv.sym} 1280 520 0 0 {name=MUBN w=8u l=0.13u ng=4 m=1 ad=1.52p as=2.12p pd=9.52u ps=14.12u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 490 0 0 {name=l63 lab=NU}
C {lab_pin.sym} 1300 550 0 0 {name=l64 lab=PB}
C {lab_pin.sym} 1260 520 0 0 {name=l65 lab=ORIENT}
C {lab_pin.sym} 1300 520 0 0 {name=l66 lab=VSS}
T {crossed while ORIENT is high} 1220 570 0 0 0.2 0.2 {}
C {pmos_lv.sym} 1600 520 0 0 {name=MUBP w=4u l=0.13u ng=2 m=1 ad=0.76p as=1.36p pd=4.76u ps=9.36u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 490 0 0 {name=l67 lab=PB}
C {lab_pin.sym} 1620 550 0 0 {name=l68 lab=NU}
C {lab_pin.sym} 1580 520 0 0 {name=l69 lab=ORIENTB}
C {lab_pin.sym} 1620 520 0 0 {name=l70 lab=VDD}
C {nmos_lv.sym} 1920 520 0 0 {name=MDAN w=8u l=0.13u ng=4 m=1 ad=1.52p as=2.12p pd=9.52u ps=14.12u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 490 0 0 {name=l71 lab=ND}
C {lab_pin.sym} 1940 550 0 0 {name=l72 lab=PA}
C {lab_pin.sym} 1900 520 0 0 {name=l73 lab=ORIENT}
C {lab_pin.sym} 1940 520 0 0 {name=l74 lab=VSS}
C {pmos_lv.sym} 2240 520 0 0 {name=MDAP w=4u l=0.13u ng=2 m=1 ad=0.76p as=1.36p pd=4.76u ps=9.36u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2260 490 0 0 {name=l75 lab=PA}
C {lab_pin.sym} 2260 550 0 0 {name=l76 lab=ND}
C {lab_pin.sym} 2220 520 0 0 {name=l77 lab=ORIENTB}
C {lab_pin.sym} 2260 520 0 0 {name=l78 lab=VDD}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 780 0 0 {name=x2 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} -40 780 0 0 {name=l79 lab=ORIENT}
C {lab_pin.sym} 40 780 0 0 {name=l80 lab=ORIENTB}
T {BIAS AND DUMMY NODE} -40 980 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 1040 0 0 {name=RT w=1e-6 l=25.9e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1010 0 0 {name=l81 lab=VDD}
C {lab_pin.sym} 0 1070 0 0 {name=l82 lab=VD}
T {VD near 0.44 VDD, where mid-rail switches still conduct at ss_cold} -60 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 320 1040 0 0 {name=RB w=1e-6 l=20.3e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 1010 0 0 {name=l83 lab=VD}
C {lab_pin.sym} 320 1070 0 0 {name=l84 lab=FOOT}
T {3 kohm and 0.5 pF settle in a few ns} 260 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 640 1040 0 0 {name=CVD model=cap_cmim w=18.3e-6 l=18.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 640 1010 0 0 {name=l85 lab=VD}
C {lab_pin.sym} 640 1070 0 0 {name=l86 lab=VSS}
T {0.5 pF takes the dummy currents} 580 1090 0 0 0.2 0.2 {}
C {nmos_lv.sym} 960 1040 0 0 {name=MFOOT w=4u l=0.13u ng=2 m=1 ad=0.76p as=1.36p pd=4.76u ps=9.36u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 1010 0 0 {name=l87 lab=FOOT}
C {lab_pin.sym} 980 1070 0 0 {name=l88 lab=VSS}
C {lab_pin.sym} 940 1040 0 0 {name=l89 lab=EN}
C {lab_pin.sym} 980 1040 0 0 {name=l90 lab=VSS}
T {EN low opens every bias path} 900 1090 0 0 0.2 0.2 {}
C {pmos_lv.sym} 1280 1040 0 0 {name=MBP w=0.5u l=1u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 1010 0 0 {name=l91 lab=VDD}
C {lab_pin.sym} 1300 1070 0 0 {name=l92 lab=VCP}
C {lab_pin.sym} 1260 1040 0 0 {name=l93 lab=VCP}
C {lab_pin.sym} 1300 1040 0 0 {name=l94 lab=VDD}
T {weak diode, VCP near 0.23 V} 1220 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 1040 0 0 {name=RCP w=1e-6 l=100e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 1010 0 0 {name=l95 lab=VCP}
C {lab_pin.sym} 1600 1070 0 0 {name=l96 lab=FOOT}
C {sg13g2_pr/rppd.sym} 1920 1040 0 0 {name=RCN w=1e-6 l=100e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1920 1010 0 0 {name=l97 lab=EN}
C {lab_pin.sym} 1920 1070 0 0 {name=l98 lab=VCN}
T {fed from EN, so VCN and the sinks go off with it} 1860 1090 0 0 0.2 0.2 {}
C {nmos_lv.sym} 2240 1040 0 0 {name=MBN w=0.5u l=2u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 1010 0 0 {name=l99 lab=VCN}
C {lab_pin.sym} 2260 1070 0 0 {name=l100 lab=FOOT}
C {lab_pin.sym} 2220 1040 0 0 {name=l101 lab=VCN}
C {lab_pin.sym} 2260 1040 0 0 {name=l102 lab=VSS}
T {weak diode, VCN near 0.82 V} 2180 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1300 0 0 {name=CVCP model=cap_cmim w=8.16e-6 l=8.16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1270 0 0 {name=l103 lab=VCP}
C {lab_pin.sym} 0 1330 0 0 {name=l104 lab=VSS}
T {0.1 pF} -60 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 320 1300 0 0 {name=CVCN model=cap_cmim w=8.16e-6 l=8.16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 320 1270 0 0 {name=l105 lab=VCN}
C {lab_pin.sym} 320 1330 0 0 {name=l106 lab=VSS}
T {PACKET WINDOWS} -40 1500 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 1560 0 0 {name=x4 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} -40 1560 0 0 {name=l107 lab=REF}
C {lab_pin.sym} 40 1560 0 0 {name=l108 lab=REFB}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 320 1560 0 0 {name=x5 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 260 1540 0 0 {name=l109 lab=OUTP}
C {lab_pin.sym} 260 1580 0 0 {name=l110 lab=REFB}
C {lab_pin.sym} 380 1560 0 0 {name=l111 lab=EPB}
T {low from the OUTP edge to REF} 260 1610 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 640 1560 0 0 {name=x6 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 580 1540 0 0 {name=l112 lab=OUTN}
C {lab_pin.sym} 580 1580 0 0 {name=l113 lab=REFB}
C {lab_pin.sym} 700 1560 0 0 {name=l114 lab=ENB2}
T {BRIDGE P0} -40 1760 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 0 1820 0 0 {name=xwp0 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} -60 1800 0 0 {name=l115 lab=EPB}
C {lab_pin.sym} -60 1840 0 0 {name=l116 lab=UN0}
C {lab_pin.sym} 60 1820 0 0 {name=l117 lab=WP0}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 320 1820 0 0 {name=xwbp0 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 280 1820 0 0 {name=l118 lab=WP0}
C {lab_pin.sym} 360 1820 0 0 {name=l119 lab=WBP0}
C {pmos_lv.sym} 640 1820 0 0 {name=MSRCP0 w=5u l=0.5u ng=2 m=1 ad=0.95p as=1.7p pd=5.76u ps=11.36u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 1790 0 0 {name=l120 lab=VDD}
C {lab_pin.sym} 660 1850 0 0 {name=l121 lab=SPP0}
C {lab_pin.sym} 620 1820 0 0 {name=l122 lab=VBPI}
C {lab_pin.sym} 660 1820 0 0 {name=l123 lab=VDD}
T {25 uA, 2.5 times the VBPI diode} 580 1870 0 0 0.2 0.2 {}
C {pmos_lv.sym} 960 1820 0 0 {name=MCPP0 w=4u l=0.25u ng=2 m=1 ad=0.76p as=1.36p pd=4.76u ps=9.36u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 1790 0 0 {name=l124 lab=SPP0}
C {lab_pin.sym} 980 1850 0 0 {name=l125 lab=TPP0}
C {lab_pin.sym} 940 1820 0 0 {name=l126 lab=VCP}
C {lab_pin.sym} 980 1820 0 0 {name=l127 lab=VDD}
T {cascode, no charge crosses it} 900 1870 0 0 0.2 0.2 {}
C {pmos_lv.sym} 1280 1820 0 0 {name=MWPP0 w=4u l=0.13u ng=2 m=1 ad=0.76p as=1.36p pd=4.76u ps=9.36u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 1790 0 0 {name=l128 lab=TPP0}
C {lab_pin.sym} 1300 1850 0 0 {name=l129 lab=NU}
C {lab_pin.sym} 1260 1820 0 0 {name=l130 lab=WBP0}
C {lab_pin.sym} 1300 1820 0 0 {name=l131 lab=VDD}
T {push into the plate} 1220 1870 0 0 0.2 0.2 {}
C {pmos_lv.sym} 1600 1820 0 0 {name=MDPP0 w=4u l=0.13u ng=2 m=1 ad=0.76p as=1.36p pd=4.76u ps=9.36u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1790 0 0 {name=l132 lab=TPP0}
C {lab_pin.sym} 1620 1850 0 0 {name=l133 lab=VD}
C {lab_pin.sym} 1580 1820 0 0 {name=l134 lab=WP0}
C {lab_pin.sym} 1620 1820 0 0 {name=l135 lab=VDD}
T {or into VD} 1540 1870 0 0 0.2 0.2 {}
C {nmos_lv.sym} 1920 1820 0 0 {name=MSNKP0 w=2.52u l=0.5u ng=1 m=1 ad=0.8568p as=0.8568p pd=5.72u ps=5.72u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 1790 0 0 {name=l136 lab=SNP0}
C {lab_pin.sym} 1940 1850 0 0 {name=l137 lab=VSS}
C {lab_pin.sym} 1900 1820 0 0 {name=l138 lab=VBNI}
C {lab_pin.sym} 1940 1820 0 0 {name=l139 lab=VSS}
T {about the mirror ratio; smaller sinks let the plates drift up at ss_cold} 1860 1870 0 0 0.2 0.2 {}
C {nmos_lv.sym} 2240 1820 0 0 {name=MCNP0 w=4u l=0.25u ng=2 m=1 ad=0.76p as=1.36p pd=4.76u ps=9.36u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 1790 0 0 {name=l140 lab=TNP0}
C {lab_pin.sym} 2260 1850 0 0 {name=l141 lab=SNP0}
C {lab_pin.sym} 2220 1820 0 0 {name=l142 lab=VCN}
C {lab_pin.sym} 2260 1820 0 0 {name=l143 lab=VSS}
C {nmos_lv.sym} 0 2080 0 0 {name=MWNP0 w=4u l=0.13u ng=2 m=1 ad=0.76p as=1.36p pd=4.76u ps=9.36u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2050 0 0 {name=l144 lab=ND}
C {lab_pin.sym} 20 2110 0 0 {name=l145 lab=TNP0}
C {lab_pin.sym} -20 2080 0 0 {name=l146 lab=WP0}
C {lab_pin.sym} 20 2080 0 0 {name=l147 lab=VSS}
T {pull from the other plate} -60 2130 0 0 0.2 0.2 {}
C {nmos_lv.sym} 320 2080 0 0 {name=MDNP0 w=4u l=0.13u ng=2 m=1 ad=0.76p as=1.36p pd=4.76u ps=9.36u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 2050 0 0 {name=l148 lab=VD}
C {lab_pin.sym} 340 2110 0 0 {name=l149 lab=TNP0}
C {lab_pin.sym} 300 2080 0 0 {name=l150 lab=WBP0}
C {lab_pin.sym} 340 2080 0 0 {name=l151 lab=VSS}
T {BRIDGE N0} -40 2280 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 0 2340 0 0 {name=xwn0 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} -60 2320 0 0 {name=l152 lab=ENB2}
C {lab_pin.sym} -60 2360 0 0 {name=l153 lab=UN0}
C {lab_pin.sym} 60 2340 0 0 {name=l154 lab=WN0}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 320 2340 0 0 {name=xwbn0 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 280 2340 0 0 {name=l155 lab=WN0}
C {lab_pin.sym} 360 2340 0 0 {name=l156 lab=WBN0}
C {pmos_lv.sym} 640 2340 0 0 {name=MSRCN0 w=5u l=0.5u ng=2 m=1 ad=0.95p as=1.7p pd=5.76u ps=11.36u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 2310 0 0 {name=l157 lab=VDD}
C {lab_pin.sym} 660 2370 0 0 {name=l158 lab=SPN0}
C {lab_pin.sym} 620 2340 0 0 {name=l159 lab=VBPI}
C {lab_pin.sym} 660 2340 0 0 {name=l160 lab=VDD}
C {pmos_lv.sym} 960 2340 0 0 {name=MCPN0 w=4u l=0.25u ng=2 m=1 ad=0.76p as=1.36p pd=4.76u ps=9.36u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 2310 0 0 {name=l161 lab=SPN0}
C {lab_pin.sym} 980 2370 0 0 {name=l162 lab=TPN0}
C {lab_pin.sym} 940 2340 0 0 {name=l163 lab=VCP}
C {lab_pin.sym} 980 2340 0 0 {name=l164 lab=VDD}
C {pmos_lv.sym} 1280 2340 0 0 {name=MWPN0 w=4u l=0.13u ng=2 m=1 ad=0.76p as=1.36p pd=4.76u ps=9.36u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 2310 0 0 {name=l165 lab=TPN0}
C {lab_pin.sym} 1300 2370 0 0 {name=l166 lab=ND}
C {lab_pin.sym} 1260 2340 0 0 {name=l167 lab=WBN0}
C {lab_pin.sym} 1300 2340 0 0 {name=l168 lab=VDD}
C {pmos_lv.sym} 1600 2340 0 0 {name=MDPN0 w=4u l=0.13u ng=2 m=1 ad=0.76p as=1.36p pd=4.76u ps=9.36u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 2310 0 0 {name=l169 lab=TPN0}
C {lab_pin.sym} 1620 2370 0 0 {name=l170 lab=VD}
C {lab_pin.sym} 1580 2340 0 0 {name=l171 lab=WN0}
C {lab_pin.sym} 1620 2340 0 0 {name=l172 lab=VDD}
C {nmos_lv.sym} 1920 2340 0 0 {name=MSNKN0 w=2.52u l=0.5u ng=1 m=1 ad=0.8568p as=0.8568p pd=5.72u ps=5.72u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 2310 0 0 {name=l173 lab=SNN0}
C {lab_pin.sym} 1940 2370 0 0 {name=l174 lab=VSS}
C {lab_pin.sym} 1900 2340 0 0 {name=l175 lab=VBNI}
C {lab_pin.sym} 1940 2340 0 0 {name=l176 lab=VSS}
C {nmos_lv.sym} 2240 2340 0 0 {name=MCNN0 w=4u l=0.25u ng=2 m=1 ad=0.76p as=1.36p pd=4.76u ps=9.36u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 2310 0 0 {name=l177 lab=TNN0}
C {lab_pin.sym} 2260 2370 0 0 {name=l178 lab=SNN0}
C {lab_pin.sym} 2220 2340 0 0 {name=l179 lab=VCN}
C {lab_pin.sym} 2260 2340 0 0 {name=l180 lab=VSS}
C {nmos_lv.sym} 0 2600 0 0 {name=MWNN0 w=4u l=0.13u ng=2 m=1 ad=0.76p as=1.36p pd=4.76u ps=9.36u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2570 0 0 {name=l181 lab=NU}
C {lab_pin.sym} 20 2630 0 0 {name=l182 lab=TNN0}
C {lab_pin.sym} -20 2600 0 0 {name=l183 lab=WN0}
C {lab_pin.sym} 20 2600 0 0 {name=l184 lab=VSS}
C {nmos_lv.sym} 320 2600 0 0 {name=MDNN0 w=4u l=0.13u ng=2 m=1 ad=0.76p as=1.36p pd=4.76u ps=9.36u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 2570 0 0 {name=l185 lab=VD}
C {lab_pin.sym} 340 2630 0 0 {name=l186 lab=TNN0}
C {lab_pin.sym} 300 2600 0 0 {name=l187 lab=WBN0}
C {lab_pin.sym} 340 2600 0 0 {name=l188 lab=VSS}
T {BRIDGE P1} -40 2800 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 0 2860 0 0 {name=xwp1 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} -60 2840 0 0 {name=l189 lab=EPB}
C {lab_pin.sym} -60 2880 0 0 {name=l190 lab=UN1}
C {lab_pin.sym} 60 2860 0 0 {name=l191 lab=WP1}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 320 2860 0 0 {name=xwbp1 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 280 2860 0 0 {name=l192 lab=WP1}
C {lab_pin.sym} 360 2860 0 0 {name=l193 lab=WBP1}
C {pmos_lv.sym} 640 2860 0 0 {name=MSRCP1 w=5u l=0.5u ng=2 m=1 ad=0.95p as=1.7p pd=5.76u ps=11.36u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 2830 0 0 {name=l194 lab=VDD}
C {lab_pin.sym} 660 2890 0 0 {name=l195 lab=SPP1}
C {lab_pin.sym} 620 2860 0 0 {name=l196 lab=VBPI}
C {lab_pin.sym} 660 2860 0 0 {name=l197 lab=VDD}
C {pmos_lv.sym} 960 2860 0 0 {name=MCPP1 w=4u l=0.25u ng=2 m=1 ad=0.76p as=1.36p pd=4.76u ps=9.36u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 2830 0 0 {name=l198 lab=SPP1}
C {lab_pin.sym} 980 2890 0 0 {name=l199 lab=TPP1}
C {lab_pin.sym} 940 2860 0 0 {name=l200 lab=VCP}
C {lab_pin.sym} 980 2860 0 0 {name=l201 lab=VDD}
C {pmos_lv.sym} 1280 2860 0 0 {name=MWPP1 w=4u l=0.13u ng=2 m=1 ad=0.76p as=1.36p pd=4.76u ps=9.36u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 2830 0 0 {name=l202 lab=TPP1}
C {lab_pin.sym} 1300 2890 0 0 {name=l203 lab=NU}
C {lab_pin.sym} 1260 2860 0 0 {name=l204 lab=WBP1}
C {lab_pin.sym} 1300 2860 0 0 {name=l205 lab=VDD}
C {pmos_lv.sym} 1600 2860 0 0 {name=MDPP1 w=4u l=0.13u ng=2 m=1 ad=0.76p as=1.36p pd=4.76u ps=9.36u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 2830 0 0 {name=l206 lab=TPP1}
C {lab_pin.sym} 1620 2890 0 0 {name=l207 lab=VD}
C {lab_pin.sym} 1580 2860 0 0 {name=l208 lab=WP1}
C {lab_pin.sym} 1620 2860 0 0 {name=l209 lab=VDD}
C {nmos_lv.sym} 1920 2860 0 0 {name=MSNKP1 w=2.52u l=0.5u ng=1 m=1 ad=0.8568p as=0.8568p pd=5.72u ps=5.72u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 2830 0 0 {name=l210 lab=SNP1}
C {lab_pin.sym} 1940 2890 0 0 {name=l211 lab=VSS}
C {lab_pin.sym} 1900 2860 0 0 {name=l212 lab=VBNI}
C {lab_pin.sym} 1940 2860 0 0 {name=l213 lab=VSS}
C {nmos_lv.sym} 2240 2860 0 0 {name=MCNP1 w=4u l=0.25u ng=2 m=1 ad=0.76p as=1.36p pd=4.76u ps=9.36u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 2830 0 0 {name=l214 lab=TNP1}
C {lab_pin.sym} 2260 2890 0 0 {name=l215 lab=SNP1}
C {lab_pin.sym} 2220 2860 0 0 {name=l216 lab=VCN}
C {lab_pin.sym} 2260 2860 0 0 {name=l217 lab=VSS}
C {nmos_lv.sym} 0 3120 0 0 {name=MWNP1 w=4u l=0.13u ng=2 m=1 ad=0.76p as=1.36p pd=4.76u ps=9.36u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3090 0 0 {name=l218 lab=ND}
C {lab_pin.sym} 20 3150 0 0 {name=l219 lab=TNP1}
C {lab_pin.sym} -20 3120 0 0 {name=l220 lab=WP1}
C {lab_pin.sym} 20 3120 0 0 {name=l221 lab=VSS}
C {nmos_lv.sym} 320 3120 0 0 {name=MDNP1 w=4u l=0.13u ng=2 m=1 ad=0.76p as=1.36p pd=4.76u ps=9.36u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 3090 0 0 {name=l222 lab=VD}
C {lab_pin.sym} 340 3150 0 0 {name=l223 lab=TNP1}
C {lab_pin.sym} 300 3120 0 0 {name=l224 lab=WBP1}
C {lab_pin.sym} 340 3120 0 0 {name=l225 lab=VSS}
T {BRIDGE N1} -40 3320 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 0 3380 0 0 {name=xwn1 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} -60 3360 0 0 {name=l226 lab=ENB2}
C {lab_pin.sym} -60 3400 0 0 {name=l227 lab=UN1}
C {lab_pin.sym} 60 3380 0 0 {name=l228 lab=WN1}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 320 3380 0 0 {name=xwbn1 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 280 3380 0 0 {name=l229 lab=WN1}
C {lab_pin.sym} 360 3380 0 0 {name=l230 lab=WBN1}
C {pmos_lv.sym} 640 3380 0 0 {name=MSRCN1 w=5u l=0.5u ng=2 m=1 ad=0.95p as=1.7p pd=5.76u ps=11.36u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 3350 0 0 {name=l231 lab=VDD}
C {lab_pin.sym} 660 3410 0 0 {name=l232 lab=SPN1}
C {lab_pin.sym} 620 3380 0 0 {name=l233 lab=VBPI}
C {lab_pin.sym} 660 3380 0 0 {name=l234 lab=VDD}
C {pmos_lv.sym} 960 3380 0 0 {name=MCPN1 w=4u l=0.25u ng=2 m=1 ad=0.76p as=1.36p pd=4.76u ps=9.36u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 3350 0 0 {name=l235 lab=SPN1}
C {lab_pin.sym} 980 3410 0 0 {name=l236 lab=TPN1}
C {lab_pin.sym} 940 3380 0 0 {name=l237 lab=VCP}
C {lab_pin.sym} 980 3380 0 0 {name=l238 lab=VDD}
C {pmos_lv.sym} 1280 3380 0 0 {name=MWPN1 w=4u l=0.13u ng=2 m=1 ad=0.76p as=1.36p pd=4.76u ps=9.36u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 3350 0 0 {name=l239 lab=TPN1}
C {lab_pin.sym} 1300 3410 0 0 {name=l240 lab=ND}
C {lab_pin.sym} 1260 3380 0 0 {name=l241 lab=WBN1}
C {lab_pin.sym} 1300 3380 0 0 {name=l242 lab=VDD}
C {pmos_lv.sym} 1600 3380 0 0 {name=MDPN1 w=4u l=0.13u ng=2 m=1 ad=0.76p as=1.36p pd=4.76u ps=9.36u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 3350 0 0 {name=l243 lab=TPN1}
C {lab_pin.sym} 1620 3410 0 0 {name=l244 lab=VD}
C {lab_pin.sym} 1580 3380 0 0 {name=l245 lab=WN1}
C {lab_pin.sym} 1620 3380 0 0 {name=l246 lab=VDD}
C {nmos_lv.sym} 1920 3380 0 0 {name=MSNKN1 w=2.52u l=0.5u ng=1 m=1 ad=0.8568p as=0.8568p pd=5.72u ps=5.72u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 3350 0 0 {name=l247 lab=SNN1}
C {lab_pin.sym} 1940 3410 0 0 {name=l248 lab=VSS}
C {lab_pin.sym} 1900 3380 0 0 {name=l249 lab=VBNI}
C {lab_pin.sym} 1940 3380 0 0 {name=l250 lab=VSS}
C {nmos_lv.sym} 2240 3380 0 0 {name=MCNN1 w=4u l=0.25u ng=2 m=1 ad=0.76p as=1.36p pd=4.76u ps=9.36u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 3350 0 0 {name=l251 lab=TNN1}
C {lab_pin.sym} 2260 3410 0 0 {name=l252 lab=SNN1}
C {lab_pin.sym} 2220 3380 0 0 {name=l253 lab=VCN}
C {lab_pin.sym} 2260 3380 0 0 {name=l254 lab=VSS}
C {nmos_lv.sym} 0 3640 0 0 {name=MWNN1 w=4u l=0.13u ng=2 m=1 ad=0.76p as=1.36p pd=4.76u ps=9.36u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3610 0 0 {name=l255 lab=NU}
C {lab_pin.sym} 20 3670 0 0 {name=l256 lab=TNN1}
C {lab_pin.sym} -20 3640 0 0 {name=l257 lab=WN1}
C {lab_pin.sym} 20 3640 0 0 {name=l258 lab=VSS}
C {nmos_lv.sym} 320 3640 0 0 {name=MDNN1 w=4u l=0.13u ng=2 m=1 ad=0.76p as=1.36p pd=4.76u ps=9.36u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 3610 0 0 {name=l259 lab=VD}
C {lab_pin.sym} 340 3670 0 0 {name=l260 lab=TNN1}
C {lab_pin.sym} 300 3640 0 0 {name=l261 lab=WBN1}
C {lab_pin.sym} 340 3640 0 0 {name=l262 lab=VSS}
T {BRIDGE P2} -40 3840 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 0 3900 0 0 {name=xwp2 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} -60 3880 0 0 {name=l263 lab=EPB}
C {lab_pin.sym} -60 3920 0 0 {name=l264 lab=UN2}
C {lab_pin.sym} 60 3900 0 0 {name=l265 lab=WP2}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 320 3900 0 0 {name=xwbp2 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 280 3900 0 0 {name=l266 lab=WP2}
C {lab_pin.sym} 360 3900 0 0 {name=l267 lab=WBP2}
C {pmos_lv.sym} 640 3900 0 0 {name=MSRCP2 w=5u l=0.5u ng=2 m=1 ad=0.95p as=1.7p pd=5.76u ps=11.36u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 3870 0 0 {name=l268 lab=VDD}
C {lab_pin.sym} 660 3930 0 0 {name=l269 lab=SPP2}
C {lab_pin.sym} 620 3900 0 0 {name=l270 lab=VBPI}
C {lab_pin.sym} 660 3900 0 0 {name=l271 lab=VDD}
C {pmos_lv.sym} 960 3900 0 0 {name=MCPP2 w=4u l=0.25u ng=2 m=1 ad=0.76p as=1.36p pd=4.76u ps=9.36u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 3870 0 0 {name=l272 lab=SPP2}
C {lab_pin.sym} 980 3930 0 0 {name=l273 lab=TPP2}
C {lab_pin.sym} 940 3900 0 0 {name=l274 lab=VCP}
C {lab_pin.sym} 980 3900 0 0 {name=l275 lab=VDD}
C {pmos_lv.sym} 1280 3900 0 0 {name=MWPP2 w=4u l=0.13u ng=2 m=1 ad=0.76p as=1.36p pd=4.76u ps=9.36u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 3870 0 0 {name=l276 lab=TPP2}
C {lab_pin.sym} 1300 3930 0 0 {name=l277 lab=NU}
C {lab_pin.sym} 1260 3900 0 0 {name=l278 lab=WBP2}
C {lab_pin.sym} 1300 3900 0 0 {name=l279 lab=VDD}
C {pmos_lv.sym} 1600 3900 0 0 {name=MDPP2 w=4u l=0.13u ng=2 m=1 ad=0.76p as=1.36p pd=4.76u ps=9.36u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 3870 0 0 {name=l280 lab=TPP2}
C {lab_pin.sym} 1620 3930 0 0 {name=l281 lab=VD}
C {lab_pin.sym} 1580 3900 0 0 {name=l282 lab=WP2}
C {lab_pin.sym} 1620 3900 0 0 {name=l283 lab=VDD}
C {nmos_lv.sym} 1920 3900 0 0 {name=MSNKP2 w=2.52u l=0.5u ng=1 m=1 ad=0.8568p as=0.8568p pd=5.72u ps=5.72u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 3870 0 0 {name=l284 lab=SNP2}
C {lab_pin.sym} 1940 3930 0 0 {name=l285 lab=VSS}
C {lab_pin.sym} 1900 3900 0 0 {name=l286 lab=VBNI}
C {lab_pin.sym} 1940 3900 0 0 {name=l287 lab=VSS}
C {nmos_lv.sym} 2240 3900 0 0 {name=MCNP2 w=4u l=0.25u ng=2 m=1 ad=0.76p as=1.36p pd=4.76u ps=9.36u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 3870 0 0 {name=l288 lab=TNP2}
C {lab_pin.sym} 2260 3930 0 0 {name=l289 lab=SNP2}
C {lab_pin.sym} 2220 3900 0 0 {name=l290 lab=VCN}
C {lab_pin.sym} 2260 3900 0 0 {name=l291 lab=VSS}
C {nmos_lv.sym} 0 4160 0 0 {name=MWNP2 w=4u l=0.13u ng=2 m=1 ad=0.76p as=1.36p pd=4.76u ps=9.36u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 4130 0 0 {name=l292 lab=ND}
C {lab_pin.sym} 20 4190 0 0 {name=l293 lab=TNP2}
C {lab_pin.sym} -20 4160 0 0 {name=l294 lab=WP2}
C {lab_pin.sym} 20 4160 0 0 {name=l295 lab=VSS}
C {nmos_lv.sym} 320 4160 0 0 {name=MDNP2 w=4u l=0.13u ng=2 m=1 ad=0.76p as=1.36p pd=4.76u ps=9.36u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 4130 0 0 {name=l296 lab=VD}
C {lab_pin.sym} 340 4190 0 0 {name=l297 lab=TNP2}
C {lab_pin.sym} 300 4160 0 0 {name=l298 lab=WBP2}
C {lab_pin.sym} 340 4160 0 0 {name=l299 lab=VSS}
T {BRIDGE N2} -40 4360 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 0 4420 0 0 {name=xwn2 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} -60 4400 0 0 {name=l300 lab=ENB2}
C {lab_pin.sym} -60 4440 0 0 {name=l301 lab=UN2}
C {lab_pin.sym} 60 4420 0 0 {name=l302 lab=WN2}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 320 4420 0 0 {name=xwbn2 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 280 4420 0 0 {name=l303 lab=WN2}
C {lab_pin.sym} 360 4420 0 0 {name=l304 lab=WBN2}
C {pmos_lv.sym} 640 4420 0 0 {name=MSRCN2 w=5u l=0.5u ng=2 m=1 ad=0.95p as=1.7p pd=5.76u ps=11.36u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 4390 0 0 {name=l305 lab=VDD}
C {lab_pin.sym} 660 4450 0 0 {name=l306 lab=SPN2}
C {lab_pin.sym} 620 4420 0 0 {name=l307 lab=VBPI}
C {lab_pin.sym} 660 4420 0 0 {name=l308 lab=VDD}
C {pmos_lv.sym} 960 4420 0 0 {name=MCPN2 w=4u l=0.25u ng=2 m=1 ad=0.76p as=1.36p pd=4.76u ps=9.36u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 4390 0 0 {name=l309 lab=SPN2}
C {lab_pin.sym} 980 4450 0 0 {name=l310 lab=TPN2}
C {lab_pin.sym} 940 4420 0 0 {name=l311 lab=VCP}
C {lab_pin.sym} 980 4420 0 0 {name=l312 lab=VDD}
C {pmos_lv.sym} 1280 4420 0 0 {name=MWPN2 w=4u l=0.13u ng=2 m=1 ad=0.76p as=1.36p pd=4.76u ps=9.36u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 4390 0 0 {name=l313 lab=TPN2}
C {lab_pin.sym} 1300 4450 0 0 {name=l314 lab=ND}
C {lab_pin.sym} 1260 4420 0 0 {name=l315 lab=WBN2}
C {lab_pin.sym} 1300 4420 0 0 {name=l316 lab=VDD}
C {pmos_lv.sym} 1600 4420 0 0 {name=MDPN2 w=4u l=0.13u ng=2 m=1 ad=0.76p as=1.36p pd=4.76u ps=9.36u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 4390 0 0 {name=l317 lab=TPN2}
C {lab_pin.sym} 1620 4450 0 0 {name=l318 lab=VD}
C {lab_pin.sym} 1580 4420 0 0 {name=l319 lab=WN2}
C {lab_pin.sym} 1620 4420 0 0 {name=l320 lab=VDD}
C {nmos_lv.sym} 1920 4420 0 0 {name=MSNKN2 w=2.52u l=0.5u ng=1 m=1 ad=0.8568p as=0.8568p pd=5.72u ps=5.72u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 4390 0 0 {name=l321 lab=SNN2}
C {lab_pin.sym} 1940 4450 0 0 {name=l322 lab=VSS}
C {lab_pin.sym} 1900 4420 0 0 {name=l323 lab=VBNI}
C {lab_pin.sym} 1940 4420 0 0 {name=l324 lab=VSS}
C {nmos_lv.sym} 2240 4420 0 0 {name=MCNN2 w=4u l=0.25u ng=2 m=1 ad=0.76p as=1.36p pd=4.76u ps=9.36u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 4390 0 0 {name=l325 lab=TNN2}
C {lab_pin.sym} 2260 4450 0 0 {name=l326 lab=SNN2}
C {lab_pin.sym} 2220 4420 0 0 {name=l327 lab=VCN}
C {lab_pin.sym} 2260 4420 0 0 {name=l328 lab=VSS}
C {nmos_lv.sym} 0 4680 0 0 {name=MWNN2 w=4u l=0.13u ng=2 m=1 ad=0.76p as=1.36p pd=4.76u ps=9.36u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 4650 0 0 {name=l329 lab=NU}
C {lab_pin.sym} 20 4710 0 0 {name=l330 lab=TNN2}
C {lab_pin.sym} -20 4680 0 0 {name=l331 lab=WN2}
C {lab_pin.sym} 20 4680 0 0 {name=l332 lab=VSS}
C {nmos_lv.sym} 320 4680 0 0 {name=MDNN2 w=4u l=0.13u ng=2 m=1 ad=0.76p as=1.36p pd=4.76u ps=9.36u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 4650 0 0 {name=l333 lab=VD}
C {lab_pin.sym} 340 4710 0 0 {name=l334 lab=TNN2}
C {lab_pin.sym} 300 4680 0 0 {name=l335 lab=WBN2}
C {lab_pin.sym} 340 4680 0 0 {name=l336 lab=VSS}
T {Multi-finger MOS: drains on inner strips 0.38u long, sources on the two outer strips 0.34u and the other inner ones} -600 -120 0 0 0.2 0.2 {}
