v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -600 40 0 0 {name=p2 lab=VSS}
C {ipin.sym} -600 80 0 0 {name=p3 lab=EN}
C {ipin.sym} -600 120 0 0 {name=p4 lab=INP}
C {ipin.sym} -600 160 0 0 {name=p5 lab=INN}
C {ipin.sym} -600 200 0 0 {name=p6 lab=CLK}
C {ipin.sym} -600 240 0 0 {name=p7 lab=AZ}
C {opin.sym} -600 280 0 0 {name=p8 lab=DEC}
T {OFFSET STORAGE SWITCHES} -40 -60 0 0 0.3 0.3 {}
C {pmos_lv.sym} 640 0 0 0 {name=M3 w=0.5u l=0.13u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 -30 0 0 {name=l9 lab=VB}
C {lab_pin.sym} 620 0 0 0 {name=l10 lab=AZB1}
C {lab_pin.sym} 660 30 0 0 {name=l11 lab=B2P}
C {lab_pin.sym} 660 0 0 0 {name=l12 lab=VDD}
T {own reference, so injection never reaches INN} 580 50 0 0 0.2 0.2 {}
C {pmos_lv.sym} 960 0 0 0 {name=M4 w=0.5u l=0.13u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 -30 0 0 {name=l13 lab=VB}
C {lab_pin.sym} 940 0 0 0 {name=l14 lab=AZB1}
C {lab_pin.sym} 980 30 0 0 {name=l15 lab=B2N}
C {lab_pin.sym} 980 0 0 0 {name=l16 lab=VDD}
C {pmos_lv.sym} 1280 0 0 0 {name=M5 w=0.5u l=0.13u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 0 {name=l17 lab=VB}
C {lab_pin.sym} 1260 0 0 0 {name=l18 lab=AZR}
C {lab_pin.sym} 1300 30 0 0 {name=l19 lab=LP}
C {lab_pin.sym} 1300 0 0 0 {name=l20 lab=VDD}
T {latch inputs open last, so stage 2 injection is stored} 1220 50 0 0 0.2 0.2 {}
C {pmos_lv.sym} 1600 0 0 0 {name=M6 w=0.5u l=0.13u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l21 lab=VB}
C {lab_pin.sym} 1580 0 0 0 {name=l22 lab=AZR}
C {lab_pin.sym} 1620 30 0 0 {name=l23 lab=LN}
C {lab_pin.sym} 1620 0 0 0 {name=l24 lab=VDD}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1920 0 0 0 {name=x1 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1880 0 0 0 {name=l25 lab=AZ}
C {lab_pin.sym} 1960 0 0 0 {name=l26 lab=AZB1}
C {sg13g2_pr/rppd.sym} 2240 0 0 0 {name=R1 w=1e-6 l=153.8e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2240 -30 0 0 {name=l27 lab=AZB1}
C {lab_pin.sym} 2240 30 0 0 {name=l28 lab=AZR}
T {40k and 60 fF: latch inputs open about 1 ns after stage 2} 2180 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 260 0 0 {name=C1 model=cap_cmim w=6.3e-6 l=6.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 230 0 0 {name=l29 lab=AZR}
C {lab_pin.sym} 0 290 0 0 {name=l30 lab=VSS}
C {sg13g2_pr/rppd.sym} 640 260 0 0 {name=R8 w=1e-6 l=76.92e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 230 0 0 {name=l33 lab=VDD}
C {lab_pin.sym} 640 290 0 0 {name=l34 lab=VB}
T {VB near 0.75 V for stage 2 and latch inputs} 580 310 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 960 260 0 0 {name=R9 w=1e-6 l=192.3e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 230 0 0 {name=l35 lab=VB}
C {lab_pin.sym} 960 290 0 0 {name=l36 lab=VBF}
C {nmos_lv.sym} 1280 260 0 0 {name=M22 w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 230 0 0 {name=l37 lab=VBF}
C {lab_pin.sym} 1260 260 0 0 {name=l38 lab=EN}
C {lab_pin.sym} 1300 290 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 1300 260 0 0 {name=l40 lab=VSS}
T {EN low opens every resistor path} 1220 310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 260 0 0 {name=C6 model=cap_cmim w=18.3e-6 l=18.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 230 0 0 {name=l41 lab=VB}
C {lab_pin.sym} 1600 290 0 0 {name=l42 lab=VSS}
T {0.5 pF holds VB through the releases} 1540 310 0 0 0.2 0.2 {}
T {PREAMPLIFIER STAGE 1} -40 460 0 0 0.3 0.3 {}
C {nmos_lv.sym} 0 520 0 0 {name=M7 w=8u l=0.5u ng=4 m=1 ad=1.52p as=2.12p pd=9.52u ps=14.12u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 490 0 0 {name=l43 lab=A1P}
C {lab_pin.sym} -20 520 0 0 {name=l44 lab=INP}
C {lab_pin.sym} 20 550 0 0 {name=l45 lab=T1}
C {lab_pin.sym} 20 520 0 0 {name=l46 lab=VSS}
T {8u/0.5u near weak inversion for gain. The inputs stay on the plates during AZ, so the plates' own start difference is stored with the offset.} -60 570 0 0 0.2 0.2 {}
C {nmos_lv.sym} 320 520 0 0 {name=M8 w=8u l=0.5u ng=4 m=1 ad=1.52p as=2.12p pd=9.52u ps=14.12u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 490 0 0 {name=l47 lab=A1N}
C {lab_pin.sym} 300 520 0 0 {name=l48 lab=INN}
C {lab_pin.sym} 340 550 0 0 {name=l49 lab=T1}
C {lab_pin.sym} 340 520 0 0 {name=l50 lab=VSS}
C {sg13g2_pr/rppd.sym} 640 520 0 0 {name=R2 w=1e-6 l=92.3e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 490 0 0 {name=l51 lab=VDD}
C {lab_pin.sym} 640 550 0 0 {name=l52 lab=A1P}
T {24k: the plates sit near 0.53 V, so this stage runs on little current} 580 570 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 960 520 0 0 {name=R3 w=1e-6 l=92.3e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 490 0 0 {name=l53 lab=VDD}
C {lab_pin.sym} 960 550 0 0 {name=l54 lab=A1N}
C {sg13g2_pr/rppd.sym} 1280 520 0 0 {name=R4 w=1e-6 l=15.38e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1280 490 0 0 {name=l55 lab=T1}
C {lab_pin.sym} 1280 550 0 0 {name=l56 lab=T1F}
T {resistor tail, no bias pin} 1220 570 0 0 0.2 0.2 {}
C {nmos_lv.sym} 1600 520 0 0 {name=M23 w=4u l=0.13u ng=2 m=1 ad=0.76p as=1.36p pd=4.76u ps=9.36u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 490 0 0 {name=l57 lab=T1F}
C {lab_pin.sym} 1580 520 0 0 {name=l58 lab=EN}
C {lab_pin.sym} 1620 550 0 0 {name=l59 lab=VSS}
C {lab_pin.sym} 1620 520 0 0 {name=l60 lab=VSS}
T {4u: 10 mV at 80 uA} 1540 570 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1920 520 0 0 {name=C2 model=cap_cmim w=5.16e-6 l=5.16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1920 490 0 0 {name=l61 lab=A1N}
C {lab_pin.sym} 1920 550 0 0 {name=l62 lab=B2P}
T {40 fF offset storage, four times the next gate} 1860 570 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2240 520 0 0 {name=C3 model=cap_cmim w=5.16e-6 l=5.16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2240 490 0 0 {name=l63 lab=A1P}
C {lab_pin.sym} 2240 550 0 0 {name=l64 lab=B2N}
T {PREAMPLIFIER STAGE 2} -40 720 0 0 0.3 0.3 {}
C {nmos_lv.sym} 0 780 0 0 {name=M9 w=4u l=0.25u ng=2 m=1 ad=0.76p as=1.36p pd=4.76u ps=9.36u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 750 0 0 {name=l65 lab=A2P}
C {lab_pin.sym} -20 780 0 0 {name=l66 lab=B2P}
C {lab_pin.sym} 20 810 0 0 {name=l67 lab=T2}
C {lab_pin.sym} 20 780 0 0 {name=l68 lab=VSS}
T {small gate, its offset is stored too} -60 830 0 0 0.2 0.2 {}
C {nmos_lv.sym} 320 780 0 0 {name=M10 w=4u l=0.25u ng=2 m=1 ad=0.76p as=1.36p pd=4.76u ps=9.36u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 750 0 0 {name=l69 lab=A2N}
C {lab_pin.sym} 300 780 0 0 {name=l70 lab=B2N}
C {lab_pin.sym} 340 810 0 0 {name=l71 lab=T2}
C {lab_pin.sym} 340 780 0 0 {name=l72 lab=VSS}
C {sg13g2_pr/rppd.sym} 640 780 0 0 {name=R5 w=1e-6 l=46.15e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 750 0 0 {name=l73 lab=VDD}
C {lab_pin.sym} 640 810 0 0 {name=l74 lab=A2P}
C {sg13g2_pr/rppd.sym} 960 780 0 0 {name=R6 w=1e-6 l=46.15e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 750 0 0 {name=l75 lab=VDD}
C {lab_pin.sym} 960 810 0 0 {name=l76 lab=A2N}
C {sg13g2_pr/rppd.sym} 1280 780 0 0 {name=R7 w=1e-6 l=15.38e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1280 750 0 0 {name=l77 lab=T2}
C {lab_pin.sym} 1280 810 0 0 {name=l78 lab=T2F}
C {nmos_lv.sym} 1600 780 0 0 {name=M24 w=4u l=0.13u ng=2 m=1 ad=0.76p as=1.36p pd=4.76u ps=9.36u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 750 0 0 {name=l79 lab=T2F}
C {lab_pin.sym} 1580 780 0 0 {name=l80 lab=EN}
C {lab_pin.sym} 1620 810 0 0 {name=l81 lab=VSS}
C {lab_pin.sym} 1620 780 0 0 {name=l82 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1920 780 0 0 {name=C4 model=cap_cmim w=3.65e-6 l=3.65e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1920 750 0 0 {name=l83 lab=A2N}
C {lab_pin.sym} 1920 810 0 0 {name=l84 lab=LP}
T {20 fF, stage 2 settles in 0.3 ns while AZ holds LP} 1860 830 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2240 780 0 0 {name=C5 model=cap_cmim w=3.65e-6 l=3.65e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2240 750 0 0 {name=l85 lab=A2P}
C {lab_pin.sym} 2240 810 0 0 {name=l86 lab=LN}
T {STRONGARM LATCH} -40 980 0 0 0.3 0.3 {}
C {nmos_lv.sym} 0 1040 0 0 {name=M11 w=4u l=0.13u ng=2 m=1 ad=0.76p as=1.36p pd=4.76u ps=9.36u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1010 0 0 {name=l87 lab=TS}
C {lab_pin.sym} -20 1040 0 0 {name=l88 lab=CLK}
C {lab_pin.sym} 20 1070 0 0 {name=l89 lab=VSS}
C {lab_pin.sym} 20 1040 0 0 {name=l90 lab=VSS}
C {nmos_lv.sym} 320 1040 0 0 {name=M12 w=2u l=0.26u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 1010 0 0 {name=l91 lab=N1}
C {lab_pin.sym} 300 1040 0 0 {name=l92 lab=LP}
C {lab_pin.sym} 340 1070 0 0 {name=l93 lab=TS}
C {lab_pin.sym} 340 1040 0 0 {name=l94 lab=VSS}
T {2u/0.26u: its offset over the preamplifier's gain is what the offset storage leaves; falls first when INP is higher} 260 1090 0 0 0.2 0.2 {}
C {nmos_lv.sym} 640 1040 0 0 {name=M13 w=2u l=0.26u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 1010 0 0 {name=l95 lab=N2}
C {lab_pin.sym} 620 1040 0 0 {name=l96 lab=LN}
C {lab_pin.sym} 660 1070 0 0 {name=l97 lab=TS}
C {lab_pin.sym} 660 1040 0 0 {name=l98 lab=VSS}
C {nmos_lv.sym} 960 1040 0 0 {name=M14 w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 1010 0 0 {name=l99 lab=ON}
C {lab_pin.sym} 940 1040 0 0 {name=l100 lab=OP}
C {lab_pin.sym} 980 1070 0 0 {name=l101 lab=N1}
C {lab_pin.sym} 980 1040 0 0 {name=l102 lab=VSS}
C {nmos_lv.sym} 1280 1040 0 0 {name=M15 w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 1010 0 0 {name=l103 lab=OP}
C {lab_pin.sym} 1260 1040 0 0 {name=l104 lab=ON}
C {lab_pin.sym} 1300 1070 0 0 {name=l105 lab=N2}
C {lab_pin.sym} 1300 1040 0 0 {name=l106 lab=VSS}
C {pmos_lv.sym} 1600 1040 0 0 {name=M16 w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1010 0 0 {name=l107 lab=VDD}
C {lab_pin.sym} 1580 1040 0 0 {name=l108 lab=OP}
C {lab_pin.sym} 1620 1070 0 0 {name=l109 lab=ON}
C {lab_pin.sym} 1620 1040 0 0 {name=l110 lab=VDD}
C {pmos_lv.sym} 1920 1040 0 0 {name=M17 w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1940 1010 0 0 {name=l111 lab=VDD}
C {lab_pin.sym} 1900 1040 0 0 {name=l112 lab=ON}
C {lab_pin.sym} 1940 1070 0 0 {name=l113 lab=OP}
C {lab_pin.sym} 1940 1040 0 0 {name=l114 lab=VDD}
C {pmos_lv.sym} 2240 1040 0 0 {name=M18 w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2260 1010 0 0 {name=l115 lab=VDD}
C {lab_pin.sym} 2220 1040 0 0 {name=l116 lab=CLK}
C {lab_pin.sym} 2260 1070 0 0 {name=l117 lab=ON}
C {lab_pin.sym} 2260 1040 0 0 {name=l118 lab=VDD}
C {pmos_lv.sym} 0 1300 0 0 {name=M19 w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1270 0 0 {name=l119 lab=VDD}
C {lab_pin.sym} -20 1300 0 0 {name=l120 lab=CLK}
C {lab_pin.sym} 20 1330 0 0 {name=l121 lab=OP}
C {lab_pin.sym} 20 1300 0 0 {name=l122 lab=VDD}
C {pmos_lv.sym} 320 1300 0 0 {name=M20 w=0.5u l=0.13u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 1270 0 0 {name=l123 lab=VDD}
C {lab_pin.sym} 300 1300 0 0 {name=l124 lab=CLK}
C {lab_pin.sym} 340 1330 0 0 {name=l125 lab=N1}
C {lab_pin.sym} 340 1300 0 0 {name=l126 lab=VDD}
C {pmos_lv.sym} 640 1300 0 0 {name=M21 w=0.5u l=0.13u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 1270 0 0 {name=l127 lab=VDD}
C {lab_pin.sym} 620 1300 0 0 {name=l128 lab=CLK}
C {lab_pin.sym} 660 1330 0 0 {name=l129 lab=N2}
C {lab_pin.sym} 660 1300 0 0 {name=l130 lab=VDD}
T {OUTPUT} -40 1500 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 1560 0 0 {name=x3 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} -40 1560 0 0 {name=l131 lab=ON}
C {lab_pin.sym} 40 1560 0 0 {name=l132 lab=DECI}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 0 1720 0 0 {name=x5 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -40 1720 0 0 {name=l135 lab=DECI}
C {lab_pin.sym} 40 1720 0 0 {name=l136 lab=DEC}
T {DEC is valid while CLK is high; the search samples it then} -60 1640 0 0 0.2 0.2 {}
T {buffer: 3 fF on an unbuffered DEC put -0.13 mV of offset on the inputs (strongarm bench)} -60 1780 0 0 0.2 0.2 {}
T {Multi-finger MOS: drains on inner strips 0.38u long, sources on the two outer strips 0.34u and the other inner ones} -600 -120 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 320 1560 0 0 {name=x4 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 280 1560 0 0 {name=l133 lab=OP}
C {lab_pin.sym} 360 1560 0 0 {name=l134 lab=OPD}
T {dummy, loads OP as x3 loads ON} 260 1640 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 320 1720 0 0 {name=x6 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 280 1720 0 0 {name=l137 lab=OPD}
C {lab_pin.sym} 360 1720 0 0 {name=l138 lab=OPDD}
T {dummy, loads OPD as x5 loads DECI} 260 1780 0 0 0.2 0.2 {}
