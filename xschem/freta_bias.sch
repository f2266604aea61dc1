v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -600 40 0 0 {name=p2 lab=VSS}
C {iopin.sym} -600 80 0 0 {name=p3 lab=IREF}
C {opin.sym} -600 120 0 0 {name=p4 lab=VBN}
C {opin.sym} -600 160 0 0 {name=p5 lab=VBP}
C {opin.sym} -600 200 0 0 {name=p6 lab=VBNI}
C {opin.sym} -600 240 0 0 {name=p7 lab=VBPI}
C {nmos_lv.sym} 200 0 0 0 {name=MREF w=1u l=0.5u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l1 lab=IREF}
C {lab_pin.sym} 180 0 0 0 {name=l2 lab=IREF}
C {lab_pin.sym} 220 30 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 220 0 0 0 {name=l4 lab=VSS}
T {IREF input, unit 1u/0.5u diode} 240 40 0 0 0.2 0.2 {}
C {nmos_lv.sym} 460 0 0 0 {name=MREP w=0.2u l=0.13u ng=1 m=1 ad=0.068p as=0.068p pd=1.08u ps=1.08u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 -30 0 0 {name=l5 lab=VBP}
C {lab_pin.sym} 440 0 0 0 {name=l6 lab=VDD}
C {lab_pin.sym} 480 30 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 480 0 0 0 {name=l8 lab=VSS}
T {replica of the discharge NMOS, same length and gate drive, so the starving current follows the converter} 500 40 0 0 0.2 0.2 {}
C {pmos_lv.sym} 720 0 0 0 {name=MPD0 w=4u l=0.5u ng=1 m=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 -30 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 700 0 0 0 {name=l10 lab=VBP}
C {lab_pin.sym} 740 30 0 0 {name=l11 lab=VBP}
C {lab_pin.sym} 740 0 0 0 {name=l12 lab=VDD}
T {diode of five 4u units, holds the replica drain near 0.6 V} 760 40 0 0 0.2 0.2 {}
C {pmos_lv.sym} 980 0 0 0 {name=MPD1 w=4u l=0.5u ng=1 m=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1000 -30 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} 960 0 0 0 {name=l14 lab=VBP}
C {lab_pin.sym} 1000 30 0 0 {name=l15 lab=VBP}
C {lab_pin.sym} 1000 0 0 0 {name=l16 lab=VDD}
C {pmos_lv.sym} 1240 0 0 0 {name=MPD2 w=4u l=0.5u ng=1 m=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 -30 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 1220 0 0 0 {name=l18 lab=VBP}
C {lab_pin.sym} 1260 30 0 0 {name=l19 lab=VBP}
C {lab_pin.sym} 1260 0 0 0 {name=l20 lab=VDD}
C {pmos_lv.sym} 1500 0 0 0 {name=MPD3 w=4u l=0.5u ng=1 m=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l21 lab=VDD}
C {lab_pin.sym} 1480 0 0 0 {name=l22 lab=VBP}
C {lab_pin.sym} 1520 30 0 0 {name=l23 lab=VBP}
C {lab_pin.sym} 1520 0 0 0 {name=l24 lab=VDD}
C {pmos_lv.sym} 200 220 0 0 {name=MPD4 w=4u l=0.5u ng=1 m=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 190 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} 180 220 0 0 {name=l26 lab=VBP}
C {lab_pin.sym} 220 250 0 0 {name=l27 lab=VBP}
C {lab_pin.sym} 220 220 0 0 {name=l28 lab=VDD}
C {pmos_lv.sym} 460 220 0 0 {name=MPC0 w=4u l=0.5u ng=1 m=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 190 0 0 {name=l29 lab=VDD}
C {lab_pin.sym} 440 220 0 0 {name=l30 lab=VBP}
C {lab_pin.sym} 480 250 0 0 {name=l31 lab=VBN}
C {lab_pin.sym} 480 220 0 0 {name=l32 lab=VDD}
T {1:1 copy into the VBN diode, interleaved with the diode units} 500 260 0 0 0.2 0.2 {}
C {pmos_lv.sym} 720 220 0 0 {name=MPC1 w=4u l=0.5u ng=1 m=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 190 0 0 {name=l33 lab=VDD}
C {lab_pin.sym} 700 220 0 0 {name=l34 lab=VBP}
C {lab_pin.sym} 740 250 0 0 {name=l35 lab=VBN}
C {lab_pin.sym} 740 220 0 0 {name=l36 lab=VDD}
C {pmos_lv.sym} 980 220 0 0 {name=MPC2 w=4u l=0.5u ng=1 m=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1000 190 0 0 {name=l37 lab=VDD}
C {lab_pin.sym} 960 220 0 0 {name=l38 lab=VBP}
C {lab_pin.sym} 1000 250 0 0 {name=l39 lab=VBN}
C {lab_pin.sym} 1000 220 0 0 {name=l40 lab=VDD}
C {pmos_lv.sym} 1240 220 0 0 {name=MPC3 w=4u l=0.5u ng=1 m=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 190 0 0 {name=l41 lab=VDD}
C {lab_pin.sym} 1220 220 0 0 {name=l42 lab=VBP}
C {lab_pin.sym} 1260 250 0 0 {name=l43 lab=VBN}
C {lab_pin.sym} 1260 220 0 0 {name=l44 lab=VDD}
C {pmos_lv.sym} 1500 220 0 0 {name=MPC4 w=4u l=0.5u ng=1 m=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 190 0 0 {name=l45 lab=VDD}
C {lab_pin.sym} 1480 220 0 0 {name=l46 lab=VBP}
C {lab_pin.sym} 1520 250 0 0 {name=l47 lab=VBN}
C {lab_pin.sym} 1520 220 0 0 {name=l48 lab=VDD}
C {nmos_lv.sym} 200 440 0 0 {name=MND0 w=2u l=2u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 410 0 0 {name=l49 lab=VBN}
C {lab_pin.sym} 180 440 0 0 {name=l50 lab=VBN}
C {lab_pin.sym} 220 470 0 0 {name=l51 lab=VSS}
C {lab_pin.sym} 220 440 0 0 {name=l52 lab=VSS}
T {VBN diode of 15 tail units, about 5 uA each at tt. Its 75 uA charges the 3 pF of tail gate on VBN in about 20 ns after power-up} 240 480 0 0 0.2 0.2 {}
C {nmos_lv.sym} 460 440 0 0 {name=MND1 w=2u l=2u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 410 0 0 {name=l53 lab=VBN}
C {lab_pin.sym} 440 440 0 0 {name=l54 lab=VBN}
C {lab_pin.sym} 480 470 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 480 440 0 0 {name=l56 lab=VSS}
C {nmos_lv.sym} 720 440 0 0 {name=MND2 w=2u l=2u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 410 0 0 {name=l57 lab=VBN}
C {lab_pin.sym} 700 440 0 0 {name=l58 lab=VBN}
C {lab_pin.sym} 740 470 0 0 {name=l59 lab=VSS}
C {lab_pin.sym} 740 440 0 0 {name=l60 lab=VSS}
C {nmos_lv.sym} 980 440 0 0 {name=MND3 w=2u l=2u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 410 0 0 {name=l61 lab=VBN}
C {lab_pin.sym} 960 440 0 0 {name=l62 lab=VBN}
C {lab_pin.sym} 1000 470 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 1000 440 0 0 {name=l64 lab=VSS}
C {nmos_lv.sym} 1240 440 0 0 {name=MND4 w=2u l=2u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 410 0 0 {name=l65 lab=VBN}
C {lab_pin.sym} 1220 440 0 0 {name=l66 lab=VBN}
C {lab_pin.sym} 1260 470 0 0 {name=l67 lab=VSS}
C {lab_pin.sym} 1260 440 0 0 {name=l68 lab=VSS}
C {nmos_lv.sym} 1500 440 0 0 {name=MND5 w=2u l=2u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 410 0 0 {name=l69 lab=VBN}
C {lab_pin.sym} 1480 440 0 0 {name=l70 lab=VBN}
C {lab_pin.sym} 1520 470 0 0 {name=l71 lab=VSS}
C {lab_pin.sym} 1520 440 0 0 {name=l72 lab=VSS}
C {nmos_lv.sym} 200 660 0 0 {name=MND6 w=2u l=2u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 630 0 0 {name=l73 lab=VBN}
C {lab_pin.sym} 180 660 0 0 {name=l74 lab=VBN}
C {lab_pin.sym} 220 690 0 0 {name=l75 lab=VSS}
C {lab_pin.sym} 220 660 0 0 {name=l76 lab=VSS}
C {nmos_lv.sym} 460 660 0 0 {name=MND7 w=2u l=2u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 630 0 0 {name=l77 lab=VBN}
C {lab_pin.sym} 440 660 0 0 {name=l78 lab=VBN}
C {lab_pin.sym} 480 690 0 0 {name=l79 lab=VSS}
C {lab_pin.sym} 480 660 0 0 {name=l80 lab=VSS}
C {nmos_lv.sym} 720 660 0 0 {name=MND8 w=2u l=2u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 630 0 0 {name=l81 lab=VBN}
C {lab_pin.sym} 700 660 0 0 {name=l82 lab=VBN}
C {lab_pin.sym} 740 690 0 0 {name=l83 lab=VSS}
C {lab_pin.sym} 740 660 0 0 {name=l84 lab=VSS}
C {nmos_lv.sym} 980 660 0 0 {name=MND9 w=2u l=2u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 630 0 0 {name=l85 lab=VBN}
C {lab_pin.sym} 960 660 0 0 {name=l86 lab=VBN}
C {lab_pin.sym} 1000 690 0 0 {name=l87 lab=VSS}
C {lab_pin.sym} 1000 660 0 0 {name=l88 lab=VSS}
C {nmos_lv.sym} 1240 660 0 0 {name=MND10 w=2u l=2u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 630 0 0 {name=l89 lab=VBN}
C {lab_pin.sym} 1220 660 0 0 {name=l90 lab=VBN}
C {lab_pin.sym} 1260 690 0 0 {name=l91 lab=VSS}
C {lab_pin.sym} 1260 660 0 0 {name=l92 lab=VSS}
C {nmos_lv.sym} 1500 660 0 0 {name=MND11 w=2u l=2u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 630 0 0 {name=l93 lab=VBN}
C {lab_pin.sym} 1480 660 0 0 {name=l94 lab=VBN}
C {lab_pin.sym} 1520 690 0 0 {name=l95 lab=VSS}
C {lab_pin.sym} 1520 660 0 0 {name=l96 lab=VSS}
C {nmos_lv.sym} 200 880 0 0 {name=MND12 w=2u l=2u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 850 0 0 {name=l97 lab=VBN}
C {lab_pin.sym} 180 880 0 0 {name=l98 lab=VBN}
C {lab_pin.sym} 220 910 0 0 {name=l99 lab=VSS}
C {lab_pin.sym} 220 880 0 0 {name=l100 lab=VSS}
C {nmos_lv.sym} 460 880 0 0 {name=MND13 w=2u l=2u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 850 0 0 {name=l101 lab=VBN}
C {lab_pin.sym} 440 880 0 0 {name=l102 lab=VBN}
C {lab_pin.sym} 480 910 0 0 {name=l103 lab=VSS}
C {lab_pin.sym} 480 880 0 0 {name=l104 lab=VSS}
C {nmos_lv.sym} 720 880 0 0 {name=MND14 w=2u l=2u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 850 0 0 {name=l105 lab=VBN}
C {lab_pin.sym} 700 880 0 0 {name=l106 lab=VBN}
C {lab_pin.sym} 740 910 0 0 {name=l107 lab=VSS}
C {lab_pin.sym} 740 880 0 0 {name=l108 lab=VSS}
C {nmos_lv.sym} 980 880 0 0 {name=MBPI w=1u l=0.5u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 850 0 0 {name=l109 lab=VBPI}
C {lab_pin.sym} 960 880 0 0 {name=l110 lab=IREF}
C {lab_pin.sym} 1000 910 0 0 {name=l111 lab=VSS}
C {lab_pin.sym} 1000 880 0 0 {name=l112 lab=VSS}
T {1:1, own branch for the integrator} 1020 920 0 0 0.2 0.2 {}
C {pmos_lv.sym} 1240 880 0 0 {name=MVBPI w=2u l=0.5u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 850 0 0 {name=l113 lab=VDD}
C {lab_pin.sym} 1220 880 0 0 {name=l114 lab=VBPI}
C {lab_pin.sym} 1260 910 0 0 {name=l115 lab=VBPI}
C {lab_pin.sym} 1260 880 0 0 {name=l116 lab=VDD}
T {unit 2u/0.5u diode} 1280 920 0 0 0.2 0.2 {}
C {pmos_lv.sym} 1500 880 0 0 {name=MBNI w=2u l=0.5u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 850 0 0 {name=l117 lab=VDD}
C {lab_pin.sym} 1480 880 0 0 {name=l118 lab=VBPI}
C {lab_pin.sym} 1520 910 0 0 {name=l119 lab=VBNI}
C {lab_pin.sym} 1520 880 0 0 {name=l120 lab=VDD}
T {1:1, 10 uA into the VBNI diode} 1540 920 0 0 0.2 0.2 {}
C {nmos_lv.sym} 200 1100 0 0 {name=MVBNI w=1u l=0.5u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1070 0 0 {name=l121 lab=VBNI}
C {lab_pin.sym} 180 1100 0 0 {name=l122 lab=VBNI}
C {lab_pin.sym} 220 1130 0 0 {name=l123 lab=VSS}
C {lab_pin.sym} 220 1100 0 0 {name=l124 lab=VSS}
T {unit 1u/0.5u diode} 240 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 460 1100 0 0 {name=CVBNI model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 460 1070 0 0 {name=l125 lab=VBNI}
C {lab_pin.sym} 460 1130 0 0 {name=l126 lab=VSS}
T {150f} 480 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 720 1100 0 0 {name=CVBPI model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 720 1070 0 0 {name=l127 lab=VDD}
C {lab_pin.sym} 720 1130 0 0 {name=l128 lab=VBPI}
T {150f} 740 1140 0 0 0.2 0.2 {}
