v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -600 40 0 0 {name=p2 lab=VSS}
C {ipin.sym} -600 80 0 0 {name=p3 lab=VBN}
C {ipin.sym} -600 120 0 0 {name=p4 lab=VBP}
C {ipin.sym} -600 160 0 0 {name=p5 lab=IN}
C {opin.sym} -600 200 0 0 {name=p6 lab=OUT}
C {ipin.sym} -600 240 0 0 {name=p7 lab=C0}
C {ipin.sym} -600 280 0 0 {name=p8 lab=C1}
C {ipin.sym} -600 320 0 0 {name=p9 lab=C2}
C {ipin.sym} -600 360 0 0 {name=p10 lab=C3}
C {ipin.sym} -600 400 0 0 {name=p11 lab=C4}
C {pmos_lv.sym} 200 0 0 0 {name=M1 w=3.5u l=1u ng=1 m=1 ad=1.19p as=1.19p pd=7.68u ps=7.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 30 0 0 {name=l1 lab=BIAS}
C {lab_pin.sym} 180 0 0 0 {name=l2 lab=VBP}
C {lab_pin.sym} 220 -30 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 220 0 0 0 {name=l4 lab=VDD}
T {base leg, sets T_off at code 0} 240 40 0 0 0.2 0.2 {}
C {nmos_lv.sym} 460 0 0 0 {name=MS0 w=0.5u l=0.13u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 -30 0 0 {name=l5 lab=LEG0}
C {lab_pin.sym} 440 0 0 0 {name=l6 lab=C0}
C {lab_pin.sym} 480 30 0 0 {name=l7 lab=BIAS}
C {lab_pin.sym} 480 0 0 0 {name=l8 lab=VSS}
T {bit switches scale with the leg count} 500 40 0 0 0.2 0.2 {}
C {pmos_lv.sym} 720 0 0 0 {name=MU1 w=0.75u l=1u ng=1 m=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 30 0 0 {name=l9 lab=LEG0}
C {lab_pin.sym} 700 0 0 0 {name=l10 lab=VBP}
C {lab_pin.sym} 740 -30 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} 740 0 0 0 {name=l12 lab=VDD}
T {unit leg, one instance each so every unit draws its own mismatch} 760 40 0 0 0.2 0.2 {}
C {nmos_lv.sym} 980 0 0 0 {name=MS1 w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 -30 0 0 {name=l13 lab=LEG1}
C {lab_pin.sym} 960 0 0 0 {name=l14 lab=C1}
C {lab_pin.sym} 1000 30 0 0 {name=l15 lab=BIAS}
C {lab_pin.sym} 1000 0 0 0 {name=l16 lab=VSS}
C {pmos_lv.sym} 1240 0 0 0 {name=MU2 w=0.75u l=1u ng=1 m=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 30 0 0 {name=l17 lab=LEG1}
C {lab_pin.sym} 1220 0 0 0 {name=l18 lab=VBP}
C {lab_pin.sym} 1260 -30 0 0 {name=l19 lab=VDD}
C {lab_pin.sym} 1260 0 0 0 {name=l20 lab=VDD}
C {pmos_lv.sym} 1500 0 0 0 {name=MU3 w=0.75u l=1u ng=1 m=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 30 0 0 {name=l21 lab=LEG1}
C {lab_pin.sym} 1480 0 0 0 {name=l22 lab=VBP}
C {lab_pin.sym} 1520 -30 0 0 {name=l23 lab=VDD}
C {lab_pin.sym} 1520 0 0 0 {name=l24 lab=VDD}
C {nmos_lv.sym} 200 220 0 0 {name=MS2 w=2u l=0.13u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 190 0 0 {name=l25 lab=LEG2}
C {lab_pin.sym} 180 220 0 0 {name=l26 lab=C2}
C {lab_pin.sym} 220 250 0 0 {name=l27 lab=BIAS}
C {lab_pin.sym} 220 220 0 0 {name=l28 lab=VSS}
C {pmos_lv.sym} 460 220 0 0 {name=MU4 w=0.75u l=1u ng=1 m=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 250 0 0 {name=l29 lab=LEG2}
C {lab_pin.sym} 440 220 0 0 {name=l30 lab=VBP}
C {lab_pin.sym} 480 190 0 0 {name=l31 lab=VDD}
C {lab_pin.sym} 480 220 0 0 {name=l32 lab=VDD}
C {pmos_lv.sym} 720 220 0 0 {name=MU5 w=0.75u l=1u ng=1 m=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 250 0 0 {name=l33 lab=LEG2}
C {lab_pin.sym} 700 220 0 0 {name=l34 lab=VBP}
C {lab_pin.sym} 740 190 0 0 {name=l35 lab=VDD}
C {lab_pin.sym} 740 220 0 0 {name=l36 lab=VDD}
C {pmos_lv.sym} 980 220 0 0 {name=MU6 w=0.75u l=1u ng=1 m=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1000 250 0 0 {name=l37 lab=LEG2}
C {lab_pin.sym} 960 220 0 0 {name=l38 lab=VBP}
C {lab_pin.sym} 1000 190 0 0 {name=l39 lab=VDD}
C {lab_pin.sym} 1000 220 0 0 {name=l40 lab=VDD}
C {pmos_lv.sym} 1240 220 0 0 {name=MU7 w=0.75u l=1u ng=1 m=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 250 0 0 {name=l41 lab=LEG2}
C {lab_pin.sym} 1220 220 0 0 {name=l42 lab=VBP}
C {lab_pin.sym} 1260 190 0 0 {name=l43 lab=VDD}
C {lab_pin.sym} 1260 220 0 0 {name=l44 lab=VDD}
C {nmos_lv.sym} 1500 220 0 0 {name=MS3 w=4u l=0.13u ng=1 m=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 190 0 0 {name=l45 lab=LEG3}
C {lab_pin.sym} 1480 220 0 0 {name=l46 lab=C3}
C {lab_pin.sym} 1520 250 0 0 {name=l47 lab=BIAS}
C {lab_pin.sym} 1520 220 0 0 {name=l48 lab=VSS}
C {pmos_lv.sym} 200 440 0 0 {name=MU8 w=0.75u l=1u ng=1 m=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 470 0 0 {name=l49 lab=LEG3}
C {lab_pin.sym} 180 440 0 0 {name=l50 lab=VBP}
C {lab_pin.sym} 220 410 0 0 {name=l51 lab=VDD}
C {lab_pin.sym} 220 440 0 0 {name=l52 lab=VDD}
C {pmos_lv.sym} 460 440 0 0 {name=MU9 w=0.75u l=1u ng=1 m=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 470 0 0 {name=l53 lab=LEG3}
C {lab_pin.sym} 440 440 0 0 {name=l54 lab=VBP}
C {lab_pin.sym} 480 410 0 0 {name=l55 lab=VDD}
C {lab_pin.sym} 480 440 0 0 {name=l56 lab=VDD}
C {pmos_lv.sym} 720 440 0 0 {name=MU10 w=0.75u l=1u ng=1 m=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 470 0 0 {name=l57 lab=LEG3}
C {lab_pin.sym} 700 440 0 0 {name=l58 lab=VBP}
C {lab_pin.sym} 740 410 0 0 {name=l59 lab=VDD}
C {lab_pin.sym} 740 440 0 0 {name=l60 lab=VDD}
C {pmos_lv.sym} 980 440 0 0 {name=MU11 w=0.75u l=1u ng=1 m=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1000 470 0 0 {name=l61 lab=LEG3}
C {lab_pin.sym} 960 440 0 0 {name=l62 lab=VBP}
C {lab_pin.sym} 1000 410 0 0 {name=l63 lab=VDD}
C {lab_pin.sym} 1000 440 0 0 {name=l64 lab=VDD}
C {pmos_lv.sym} 1240 440 0 0 {name=MU12 w=0.75u l=1u ng=1 m=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 470 0 0 {name=l65 lab=LEG3}
C {lab_pin.sym} 1220 440 0 0 {name=l66 lab=VBP}
C {lab_pin.sym} 1260 410 0 0 {name=l67 lab=VDD}
C {lab_pin.sym} 1260 440 0 0 {name=l68 lab=VDD}
C {pmos_lv.sym} 1500 440 0 0 {name=MU13 w=0.75u l=1u ng=1 m=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 470 0 0 {name=l69 lab=LEG3}
C {lab_pin.sym} 1480 440 0 0 {name=l70 lab=VBP}
C {lab_pin.sym} 1520 410 0 0 {name=l71 lab=VDD}
C {lab_pin.sym} 1520 440 0 0 {name=l72 lab=VDD}
C {pmos_lv.sym} 200 660 0 0 {name=MU14 w=0.75u l=1u ng=1 m=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 690 0 0 {name=l73 lab=LEG3}
C {lab_pin.sym} 180 660 0 0 {name=l74 lab=VBP}
C {lab_pin.sym} 220 630 0 0 {name=l75 lab=VDD}
C {lab_pin.sym} 220 660 0 0 {name=l76 lab=VDD}
C {pmos_lv.sym} 460 660 0 0 {name=MU15 w=0.75u l=1u ng=1 m=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 690 0 0 {name=l77 lab=LEG3}
C {lab_pin.sym} 440 660 0 0 {name=l78 lab=VBP}
C {lab_pin.sym} 480 630 0 0 {name=l79 lab=VDD}
C {lab_pin.sym} 480 660 0 0 {name=l80 lab=VDD}
C {nmos_lv.sym} 720 660 0 0 {name=MS4 w=8u l=0.13u ng=1 m=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 630 0 0 {name=l81 lab=LEG4}
C {lab_pin.sym} 700 660 0 0 {name=l82 lab=C4}
C {lab_pin.sym} 740 690 0 0 {name=l83 lab=BIAS}
C {lab_pin.sym} 740 660 0 0 {name=l84 lab=VSS}
C {pmos_lv.sym} 980 660 0 0 {name=MU16 w=0.75u l=1u ng=1 m=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1000 690 0 0 {name=l85 lab=LEG4}
C {lab_pin.sym} 960 660 0 0 {name=l86 lab=VBP}
C {lab_pin.sym} 1000 630 0 0 {name=l87 lab=VDD}
C {lab_pin.sym} 1000 660 0 0 {name=l88 lab=VDD}
C {pmos_lv.sym} 1240 660 0 0 {name=MU17 w=0.75u l=1u ng=1 m=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 690 0 0 {name=l89 lab=LEG4}
C {lab_pin.sym} 1220 660 0 0 {name=l90 lab=VBP}
C {lab_pin.sym} 1260 630 0 0 {name=l91 lab=VDD}
C {lab_pin.sym} 1260 660 0 0 {name=l92 lab=VDD}
C {pmos_lv.sym} 1500 660 0 0 {name=MU18 w=0.75u l=1u ng=1 m=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 690 0 0 {name=l93 lab=LEG4}
C {lab_pin.sym} 1480 660 0 0 {name=l94 lab=VBP}
C {lab_pin.sym} 1520 630 0 0 {name=l95 lab=VDD}
C {lab_pin.sym} 1520 660 0 0 {name=l96 lab=VDD}
C {pmos_lv.sym} 200 880 0 0 {name=MU19 w=0.75u l=1u ng=1 m=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 910 0 0 {name=l97 lab=LEG4}
C {lab_pin.sym} 180 880 0 0 {name=l98 lab=VBP}
C {lab_pin.sym} 220 850 0 0 {name=l99 lab=VDD}
C {lab_pin.sym} 220 880 0 0 {name=l100 lab=VDD}
C {pmos_lv.sym} 460 880 0 0 {name=MU20 w=0.75u l=1u ng=1 m=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 910 0 0 {name=l101 lab=LEG4}
C {lab_pin.sym} 440 880 0 0 {name=l102 lab=VBP}
C {lab_pin.sym} 480 850 0 0 {name=l103 lab=VDD}
C {lab_pin.sym} 480 880 0 0 {name=l104 lab=VDD}
C {pmos_lv.sym} 720 880 0 0 {name=MU21 w=0.75u l=1u ng=1 m=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 910 0 0 {name=l105 lab=LEG4}
C {lab_pin.sym} 700 880 0 0 {name=l106 lab=VBP}
C {lab_pin.sym} 740 850 0 0 {name=l107 lab=VDD}
C {lab_pin.sym} 740 880 0 0 {name=l108 lab=VDD}
C {pmos_lv.sym} 980 880 0 0 {name=MU22 w=0.75u l=1u ng=1 m=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1000 910 0 0 {name=l109 lab=LEG4}
C {lab_pin.sym} 960 880 0 0 {name=l110 lab=VBP}
C {lab_pin.sym} 1000 850 0 0 {name=l111 lab=VDD}
C {lab_pin.sym} 1000 880 0 0 {name=l112 lab=VDD}
C {pmos_lv.sym} 1240 880 0 0 {name=MU23 w=0.75u l=1u ng=1 m=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 910 0 0 {name=l113 lab=LEG4}
C {lab_pin.sym} 1220 880 0 0 {name=l114 lab=VBP}
C {lab_pin.sym} 1260 850 0 0 {name=l115 lab=VDD}
C {lab_pin.sym} 1260 880 0 0 {name=l116 lab=VDD}
C {pmos_lv.sym} 1500 880 0 0 {name=MU24 w=0.75u l=1u ng=1 m=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 910 0 0 {name=l117 lab=LEG4}
C {lab_pin.sym} 1480 880 0 0 {name=l118 lab=VBP}
C {lab_pin.sym} 1520 850 0 0 {name=l119 lab=VDD}
C {lab_pin.sym} 1520 880 0 0 {name=l120 lab=VDD}
C {pmos_lv.sym} 200 1100 0 0 {name=MU25 w=0.75u l=1u ng=1 m=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1130 0 0 {name=l121 lab=LEG4}
C {lab_pin.sym} 180 1100 0 0 {name=l122 lab=VBP}
C {lab_pin.sym} 220 1070 0 0 {name=l123 lab=VDD}
C {lab_pin.sym} 220 1100 0 0 {name=l124 lab=VDD}
C {pmos_lv.sym} 460 1100 0 0 {name=MU26 w=0.75u l=1u ng=1 m=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 1130 0 0 {name=l125 lab=LEG4}
C {lab_pin.sym} 440 1100 0 0 {name=l126 lab=VBP}
C {lab_pin.sym} 480 1070 0 0 {name=l127 lab=VDD}
C {lab_pin.sym} 480 1100 0 0 {name=l128 lab=VDD}
C {pmos_lv.sym} 720 1100 0 0 {name=MU27 w=0.75u l=1u ng=1 m=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 1130 0 0 {name=l129 lab=LEG4}
C {lab_pin.sym} 700 1100 0 0 {name=l130 lab=VBP}
C {lab_pin.sym} 740 1070 0 0 {name=l131 lab=VDD}
C {lab_pin.sym} 740 1100 0 0 {name=l132 lab=VDD}
C {pmos_lv.sym} 980 1100 0 0 {name=MU28 w=0.75u l=1u ng=1 m=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1000 1130 0 0 {name=l133 lab=LEG4}
C {lab_pin.sym} 960 1100 0 0 {name=l134 lab=VBP}
C {lab_pin.sym} 1000 1070 0 0 {name=l135 lab=VDD}
C {lab_pin.sym} 1000 1100 0 0 {name=l136 lab=VDD}
C {pmos_lv.sym} 1240 1100 0 0 {name=MU29 w=0.75u l=1u ng=1 m=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 1130 0 0 {name=l137 lab=LEG4}
C {lab_pin.sym} 1220 1100 0 0 {name=l138 lab=VBP}
C {lab_pin.sym} 1260 1070 0 0 {name=l139 lab=VDD}
C {lab_pin.sym} 1260 1100 0 0 {name=l140 lab=VDD}
C {pmos_lv.sym} 1500 1100 0 0 {name=MU30 w=0.75u l=1u ng=1 m=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1130 0 0 {name=l141 lab=LEG4}
C {lab_pin.sym} 1480 1100 0 0 {name=l142 lab=VBP}
C {lab_pin.sym} 1520 1070 0 0 {name=l143 lab=VDD}
C {lab_pin.sym} 1520 1100 0 0 {name=l144 lab=VDD}
C {pmos_lv.sym} 200 1320 0 0 {name=MU31 w=0.75u l=1u ng=1 m=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1350 0 0 {name=l145 lab=LEG4}
C {lab_pin.sym} 180 1320 0 0 {name=l146 lab=VBP}
C {lab_pin.sym} 220 1290 0 0 {name=l147 lab=VDD}
C {lab_pin.sym} 220 1320 0 0 {name=l148 lab=VDD}
C {nmos_lv.sym} 460 1320 0 0 {name=M2 w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 1290 0 0 {name=l149 lab=BIAS}
C {lab_pin.sym} 440 1320 0 0 {name=l150 lab=BIAS}
C {lab_pin.sym} 480 1350 0 0 {name=l151 lab=VSS}
C {lab_pin.sym} 480 1320 0 0 {name=l152 lab=VSS}
T {mirror 1 to 6 keeps the static current low} 500 1360 0 0 0.2 0.2 {}
C {nmos_lv.sym} 720 1320 0 0 {name=MT1 w=6u l=0.13u ng=1 m=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 1290 0 0 {name=l153 lab=TAIL1}
C {lab_pin.sym} 700 1320 0 0 {name=l154 lab=BIAS}
C {lab_pin.sym} 740 1350 0 0 {name=l155 lab=VSS}
C {lab_pin.sym} 740 1320 0 0 {name=l156 lab=VSS}
T {starving tail} 760 1360 0 0 0.2 0.2 {}
C {pmos_lv.sym} 980 1320 0 0 {name=MP1 w=1.5u l=0.13u ng=1 m=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1000 1350 0 0 {name=l157 lab=STAGE1}
C {lab_pin.sym} 960 1320 0 0 {name=l158 lab=IN}
C {lab_pin.sym} 1000 1290 0 0 {name=l159 lab=VDD}
C {lab_pin.sym} 1000 1320 0 0 {name=l160 lab=VDD}
C {nmos_lv.sym} 1240 1320 0 0 {name=MN1 w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 1290 0 0 {name=l161 lab=STAGE1}
C {lab_pin.sym} 1220 1320 0 0 {name=l162 lab=IN}
C {lab_pin.sym} 1260 1350 0 0 {name=l163 lab=TAIL1}
C {lab_pin.sym} 1260 1320 0 0 {name=l164 lab=VSS}
C {nmos_lv.sym} 1500 1320 0 0 {name=MT2 w=6u l=0.13u ng=1 m=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1290 0 0 {name=l165 lab=TAIL2}
C {lab_pin.sym} 1480 1320 0 0 {name=l166 lab=BIAS}
C {lab_pin.sym} 1520 1350 0 0 {name=l167 lab=VSS}
C {lab_pin.sym} 1520 1320 0 0 {name=l168 lab=VSS}
C {pmos_lv.sym} 200 1540 0 0 {name=MP2 w=1.5u l=0.13u ng=1 m=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1570 0 0 {name=l169 lab=STAGE2}
C {lab_pin.sym} 180 1540 0 0 {name=l170 lab=STAGE1}
C {lab_pin.sym} 220 1510 0 0 {name=l171 lab=VDD}
C {lab_pin.sym} 220 1540 0 0 {name=l172 lab=VDD}
C {nmos_lv.sym} 460 1540 0 0 {name=MN2 w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 1510 0 0 {name=l173 lab=STAGE2}
C {lab_pin.sym} 440 1540 0 0 {name=l174 lab=STAGE1}
C {lab_pin.sym} 480 1570 0 0 {name=l175 lab=TAIL2}
C {lab_pin.sym} 480 1540 0 0 {name=l176 lab=VSS}
C {nmos_lv.sym} 720 1540 0 0 {name=MT3 w=6u l=0.13u ng=1 m=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 1510 0 0 {name=l177 lab=TAIL3}
C {lab_pin.sym} 700 1540 0 0 {name=l178 lab=BIAS}
C {lab_pin.sym} 740 1570 0 0 {name=l179 lab=VSS}
C {lab_pin.sym} 740 1540 0 0 {name=l180 lab=VSS}
C {pmos_lv.sym} 980 1540 0 0 {name=MP3 w=1.5u l=0.13u ng=1 m=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1000 1570 0 0 {name=l181 lab=STAGE3}
C {lab_pin.sym} 960 1540 0 0 {name=l182 lab=STAGE2}
C {lab_pin.sym} 1000 1510 0 0 {name=l183 lab=VDD}
C {lab_pin.sym} 1000 1540 0 0 {name=l184 lab=VDD}
C {nmos_lv.sym} 1240 1540 0 0 {name=MN3 w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 1510 0 0 {name=l185 lab=STAGE3}
C {lab_pin.sym} 1220 1540 0 0 {name=l186 lab=STAGE2}
C {lab_pin.sym} 1260 1570 0 0 {name=l187 lab=TAIL3}
C {lab_pin.sym} 1260 1540 0 0 {name=l188 lab=VSS}
C {nmos_lv.sym} 1500 1540 0 0 {name=MT4 w=6u l=0.13u ng=1 m=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1510 0 0 {name=l189 lab=TAIL4}
C {lab_pin.sym} 1480 1540 0 0 {name=l190 lab=BIAS}
C {lab_pin.sym} 1520 1570 0 0 {name=l191 lab=VSS}
C {lab_pin.sym} 1520 1540 0 0 {name=l192 lab=VSS}
C {pmos_lv.sym} 200 1760 0 0 {name=MP4 w=1.5u l=0.13u ng=1 m=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1790 0 0 {name=l193 lab=OUT}
C {lab_pin.sym} 180 1760 0 0 {name=l194 lab=STAGE3}
C {lab_pin.sym} 220 1730 0 0 {name=l195 lab=VDD}
C {lab_pin.sym} 220 1760 0 0 {name=l196 lab=VDD}
C {nmos_lv.sym} 460 1760 0 0 {name=MN4 w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 1730 0 0 {name=l197 lab=OUT}
C {lab_pin.sym} 440 1760 0 0 {name=l198 lab=STAGE3}
C {lab_pin.sym} 480 1790 0 0 {name=l199 lab=TAIL4}
C {lab_pin.sym} 480 1760 0 0 {name=l200 lab=VSS}
