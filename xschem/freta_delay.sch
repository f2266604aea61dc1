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
T {VBN is not used} -600 460 0 0 0.2 0.2 {}
C {pmos_lv.sym} 200 0 0 0 {name=MR w=2u l=0.5u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 180 0 0 0 {name=l2 lab=VBP}
C {lab_pin.sym} 220 30 0 0 {name=l3 lab=BIAS}
C {lab_pin.sym} 220 0 0 0 {name=l4 lab=VDD}
T {copy of the VBP diode, 10 uA} 240 40 0 0 0.2 0.2 {}
C {nmos_lv.sym} 460 0 0 0 {name=MD w=2.8u l=1u ng=1 m=1 ad=0.952p as=0.952p pd=6.28u ps=6.28u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 -30 0 0 {name=l5 lab=BIAS}
C {lab_pin.sym} 440 0 0 0 {name=l6 lab=BIAS}
C {lab_pin.sym} 480 30 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 480 0 0 0 {name=l8 lab=VSS}
T {local diode} 500 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 720 0 0 0 {name=CB model=cap_cmim w=3e-6 l=3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 720 -30 0 0 {name=l9 lab=BIAS}
C {lab_pin.sym} 720 30 0 0 {name=l10 lab=VSS}
T {14 fF, softens the tail kick on BIAS} 740 40 0 0 0.2 0.2 {}
C {nmos_lv.sym} 980 0 0 0 {name=MT w=17u l=1u ng=2 m=1 ad=3.23p as=5.78p pd=17.76u ps=35.36u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 -30 0 0 {name=l11 lab=TAIL}
C {lab_pin.sym} 960 0 0 0 {name=l12 lab=BIAS}
C {lab_pin.sym} 1000 30 0 0 {name=l13 lab=VSS}
C {lab_pin.sym} 1000 0 0 0 {name=l14 lab=VSS}
T {base tail, sets T_off at code 0. Two fingers, drain on the shared inner strip} 1020 40 0 0 0.2 0.2 {}
C {nmos_lv.sym} 1240 0 0 0 {name=MS0 w=0.5u l=0.13u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 -30 0 0 {name=l15 lab=TAIL}
C {lab_pin.sym} 1220 0 0 0 {name=l16 lab=C0}
C {lab_pin.sym} 1260 30 0 0 {name=l17 lab=LEG0}
C {lab_pin.sym} 1260 0 0 0 {name=l18 lab=VSS}
T {switch width follows the bit weight} 1280 40 0 0 0.2 0.2 {}
C {nmos_lv.sym} 1500 0 0 0 {name=MU1 w=0.63u l=1u ng=1 m=1 ad=0.2142p as=0.2142p pd=1.94u ps=1.94u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l19 lab=LEG0}
C {lab_pin.sym} 1480 0 0 0 {name=l20 lab=BIAS}
C {lab_pin.sym} 1520 30 0 0 {name=l21 lab=VSS}
C {lab_pin.sym} 1520 0 0 0 {name=l22 lab=VSS}
T {unit tail, one instance per unit for its own mismatch draw} 1540 40 0 0 0.2 0.2 {}
C {nmos_lv.sym} 200 220 0 0 {name=MS1 w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 190 0 0 {name=l23 lab=TAIL}
C {lab_pin.sym} 180 220 0 0 {name=l24 lab=C1}
C {lab_pin.sym} 220 250 0 0 {name=l25 lab=LEG1}
C {lab_pin.sym} 220 220 0 0 {name=l26 lab=VSS}
C {nmos_lv.sym} 460 220 0 0 {name=MU2 w=0.63u l=1u ng=1 m=1 ad=0.2142p as=0.2142p pd=1.94u ps=1.94u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 190 0 0 {name=l27 lab=LEG1}
C {lab_pin.sym} 440 220 0 0 {name=l28 lab=BIAS}
C {lab_pin.sym} 480 250 0 0 {name=l29 lab=VSS}
C {lab_pin.sym} 480 220 0 0 {name=l30 lab=VSS}
C {nmos_lv.sym} 720 220 0 0 {name=MU3 w=0.63u l=1u ng=1 m=1 ad=0.2142p as=0.2142p pd=1.94u ps=1.94u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 190 0 0 {name=l31 lab=LEG1}
C {lab_pin.sym} 700 220 0 0 {name=l32 lab=BIAS}
C {lab_pin.sym} 740 250 0 0 {name=l33 lab=VSS}
C {lab_pin.sym} 740 220 0 0 {name=l34 lab=VSS}
C {nmos_lv.sym} 980 220 0 0 {name=MS2 w=2u l=0.13u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 190 0 0 {name=l35 lab=TAIL}
C {lab_pin.sym} 960 220 0 0 {name=l36 lab=C2}
C {lab_pin.sym} 1000 250 0 0 {name=l37 lab=LEG2}
C {lab_pin.sym} 1000 220 0 0 {name=l38 lab=VSS}
C {nmos_lv.sym} 1240 220 0 0 {name=MU4 w=0.63u l=1u ng=1 m=1 ad=0.2142p as=0.2142p pd=1.94u ps=1.94u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 190 0 0 {name=l39 lab=LEG2}
C {lab_pin.sym} 1220 220 0 0 {name=l40 lab=BIAS}
C {lab_pin.sym} 1260 250 0 0 {name=l41 lab=VSS}
C {lab_pin.sym} 1260 220 0 0 {name=l42 lab=VSS}
C {nmos_lv.sym} 1500 220 0 0 {name=MU5 w=0.63u l=1u ng=1 m=1 ad=0.2142p as=0.2142p pd=1.94u ps=1.94u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 190 0 0 {name=l43 lab=LEG2}
C {lab_pin.sym} 1480 220 0 0 {name=l44 lab=BIAS}
C {lab_pin.sym} 1520 250 0 0 {name=l45 lab=VSS}
C {lab_pin.sym} 1520 220 0 0 {name=l46 lab=VSS}
C {nmos_lv.sym} 200 440 0 0 {name=MU6 w=0.63u l=1u ng=1 m=1 ad=0.2142p as=0.2142p pd=1.94u ps=1.94u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 410 0 0 {name=l47 lab=LEG2}
C {lab_pin.sym} 180 440 0 0 {name=l48 lab=BIAS}
C {lab_pin.sym} 220 470 0 0 {name=l49 lab=VSS}
C {lab_pin.sym} 220 440 0 0 {name=l50 lab=VSS}
C {nmos_lv.sym} 460 440 0 0 {name=MU7 w=0.63u l=1u ng=1 m=1 ad=0.2142p as=0.2142p pd=1.94u ps=1.94u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 410 0 0 {name=l51 lab=LEG2}
C {lab_pin.sym} 440 440 0 0 {name=l52 lab=BIAS}
C {lab_pin.sym} 480 470 0 0 {name=l53 lab=VSS}
C {lab_pin.sym} 480 440 0 0 {name=l54 lab=VSS}
C {nmos_lv.sym} 720 440 0 0 {name=MS3 w=4u l=0.13u ng=1 m=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 410 0 0 {name=l55 lab=TAIL}
C {lab_pin.sym} 700 440 0 0 {name=l56 lab=C3}
C {lab_pin.sym} 740 470 0 0 {name=l57 lab=LEG3}
C {lab_pin.sym} 740 440 0 0 {name=l58 lab=VSS}
C {nmos_lv.sym} 980 440 0 0 {name=MU8 w=0.63u l=1u ng=1 m=1 ad=0.2142p as=0.2142p pd=1.94u ps=1.94u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 410 0 0 {name=l59 lab=LEG3}
C {lab_pin.sym} 960 440 0 0 {name=l60 lab=BIAS}
C {lab_pin.sym} 1000 470 0 0 {name=l61 lab=VSS}
C {lab_pin.sym} 1000 440 0 0 {name=l62 lab=VSS}
C {nmos_lv.sym} 1240 440 0 0 {name=MU9 w=0.63u l=1u ng=1 m=1 ad=0.2142p as=0.2142p pd=1.94u ps=1.94u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 410 0 0 {name=l63 lab=LEG3}
C {lab_pin.sym} 1220 440 0 0 {name=l64 lab=BIAS}
C {lab_pin.sym} 1260 470 0 0 {name=l65 lab=VSS}
C {lab_pin.sym} 1260 440 0 0 {name=l66 lab=VSS}
C {nmos_lv.sym} 1500 440 0 0 {name=MU10 w=0.63u l=1u ng=1 m=1 ad=0.2142p as=0.2142p pd=1.94u ps=1.94u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 410 0 0 {name=l67 lab=LEG3}
C {lab_pin.sym} 1480 440 0 0 {name=l68 lab=BIAS}
C {lab_pin.sym} 1520 470 0 0 {name=l69 lab=VSS}
C {lab_pin.sym} 1520 440 0 0 {name=l70 lab=VSS}
C {nmos_lv.sym} 200 660 0 0 {name=MU11 w=0.63u l=1u ng=1 m=1 ad=0.2142p as=0.2142p pd=1.94u ps=1.94u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 630 0 0 {name=l71 lab=LEG3}
C {lab_pin.sym} 180 660 0 0 {name=l72 lab=BIAS}
C {lab_pin.sym} 220 690 0 0 {name=l73 lab=VSS}
C {lab_pin.sym} 220 660 0 0 {name=l74 lab=VSS}
C {nmos_lv.sym} 460 660 0 0 {name=MU12 w=0.63u l=1u ng=1 m=1 ad=0.2142p as=0.2142p pd=1.94u ps=1.94u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 630 0 0 {name=l75 lab=LEG3}
C {lab_pin.sym} 440 660 0 0 {name=l76 lab=BIAS}
C {lab_pin.sym} 480 690 0 0 {name=l77 lab=VSS}
C {lab_pin.sym} 480 660 0 0 {name=l78 lab=VSS}
C {nmos_lv.sym} 720 660 0 0 {name=MU13 w=0.63u l=1u ng=1 m=1 ad=0.2142p as=0.2142p pd=1.94u ps=1.94u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 630 0 0 {name=l79 lab=LEG3}
C {lab_pin.sym} 700 660 0 0 {name=l80 lab=BIAS}
C {lab_pin.sym} 740 690 0 0 {name=l81 lab=VSS}
C {lab_pin.sym} 740 660 0 0 {name=l82 lab=VSS}
C {nmos_lv.sym} 980 660 0 0 {name=MU14 w=0.63u l=1u ng=1 m=1 ad=0.2142p as=0.2142p pd=1.94u ps=1.94u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 630 0 0 {name=l83 lab=LEG3}
C {lab_pin.sym} 960 660 0 0 {name=l84 lab=BIAS}
C {lab_pin.sym} 1000 690 0 0 {name=l85 lab=VSS}
C {lab_pin.sym} 1000 660 0 0 {name=l86 lab=VSS}
C {nmos_lv.sym} 1240 660 0 0 {name=MU15 w=0.63u l=1u ng=1 m=1 ad=0.2142p as=0.2142p pd=1.94u ps=1.94u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 630 0 0 {name=l87 lab=LEG3}
C {lab_pin.sym} 1220 660 0 0 {name=l88 lab=BIAS}
C {lab_pin.sym} 1260 690 0 0 {name=l89 lab=VSS}
C {lab_pin.sym} 1260 660 0 0 {name=l90 lab=VSS}
C {nmos_lv.sym} 1500 660 0 0 {name=MS4 w=8u l=0.13u ng=1 m=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 630 0 0 {name=l91 lab=TAIL}
C {lab_pin.sym} 1480 660 0 0 {name=l92 lab=C4}
C {lab_pin.sym} 1520 690 0 0 {name=l93 lab=LEG4}
C {lab_pin.sym} 1520 660 0 0 {name=l94 lab=VSS}
C {nmos_lv.sym} 200 880 0 0 {name=MU16 w=0.63u l=1u ng=1 m=1 ad=0.2142p as=0.2142p pd=1.94u ps=1.94u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 850 0 0 {name=l95 lab=LEG4}
C {lab_pin.sym} 180 880 0 0 {name=l96 lab=BIAS}
C {lab_pin.sym} 220 910 0 0 {name=l97 lab=VSS}
C {lab_pin.sym} 220 880 0 0 {name=l98 lab=VSS}
C {nmos_lv.sym} 460 880 0 0 {name=MU17 w=0.63u l=1u ng=1 m=1 ad=0.2142p as=0.2142p pd=1.94u ps=1.94u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 850 0 0 {name=l99 lab=LEG4}
C {lab_pin.sym} 440 880 0 0 {name=l100 lab=BIAS}
C {lab_pin.sym} 480 910 0 0 {name=l101 lab=VSS}
C {lab_pin.sym} 480 880 0 0 {name=l102 lab=VSS}
C {nmos_lv.sym} 720 880 0 0 {name=MU18 w=0.63u l=1u ng=1 m=1 ad=0.2142p as=0.2142p pd=1.94u ps=1.94u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 850 0 0 {name=l103 lab=LEG4}
C {lab_pin.sym} 700 880 0 0 {name=l104 lab=BIAS}
C {lab_pin.sym} 740 910 0 0 {name=l105 lab=VSS}
C {lab_pin.sym} 740 880 0 0 {name=l106 lab=VSS}
C {nmos_lv.sym} 980 880 0 0 {name=MU19 w=0.63u l=1u ng=1 m=1 ad=0.2142p as=0.2142p pd=1.94u ps=1.94u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 850 0 0 {name=l107 lab=LEG4}
C {lab_pin.sym} 960 880 0 0 {name=l108 lab=BIAS}
C {lab_pin.sym} 1000 910 0 0 {name=l109 lab=VSS}
C {lab_pin.sym} 1000 880 0 0 {name=l110 lab=VSS}
C {nmos_lv.sym} 1240 880 0 0 {name=MU20 w=0.63u l=1u ng=1 m=1 ad=0.2142p as=0.2142p pd=1.94u ps=1.94u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 850 0 0 {name=l111 lab=LEG4}
C {lab_pin.sym} 1220 880 0 0 {name=l112 lab=BIAS}
C {lab_pin.sym} 1260 910 0 0 {name=l113 lab=VSS}
C {lab_pin.sym} 1260 880 0 0 {name=l114 lab=VSS}
C {nmos_lv.sym} 1500 880 0 0 {name=MU21 w=0.63u l=1u ng=1 m=1 ad=0.2142p as=0.2142p pd=1.94u ps=1.94u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 850 0 0 {name=l115 lab=LEG4}
C {lab_pin.sym} 1480 880 0 0 {name=l116 lab=BIAS}
C {lab_pin.sym} 1520 910 0 0 {name=l117 lab=VSS}
C {lab_pin.sym} 1520 880 0 0 {name=l118 lab=VSS}
C {nmos_lv.sym} 200 1100 0 0 {name=MU22 w=0.63u l=1u ng=1 m=1 ad=0.2142p as=0.2142p pd=1.94u ps=1.94u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1070 0 0 {name=l119 lab=LEG4}
C {lab_pin.sym} 180 1100 0 0 {name=l120 lab=BIAS}
C {lab_pin.sym} 220 1130 0 0 {name=l121 lab=VSS}
C {lab_pin.sym} 220 1100 0 0 {name=l122 lab=VSS}
C {nmos_lv.sym} 460 1100 0 0 {name=MU23 w=0.63u l=1u ng=1 m=1 ad=0.2142p as=0.2142p pd=1.94u ps=1.94u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 1070 0 0 {name=l123 lab=LEG4}
C {lab_pin.sym} 440 1100 0 0 {name=l124 lab=BIAS}
C {lab_pin.sym} 480 1130 0 0 {name=l125 lab=VSS}
C {lab_pin.sym} 480 1100 0 0 {name=l126 lab=VSS}
C {nmos_lv.sym} 720 1100 0 0 {name=MU24 w=0.63u l=1u ng=1 m=1 ad=0.2142p as=0.2142p pd=1.94u ps=1.94u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 1070 0 0 {name=l127 lab=LEG4}
C {lab_pin.sym} 700 1100 0 0 {name=l128 lab=BIAS}
C {lab_pin.sym} 740 1130 0 0 {name=l129 lab=VSS}
C {lab_pin.sym} 740 1100 0 0 {name=l130 lab=VSS}
C {nmos_lv.sym} 980 1100 0 0 {name=MU25 w=0.63u l=1u ng=1 m=1 ad=0.2142p as=0.2142p pd=1.94u ps=1.94u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 1070 0 0 {name=l131 lab=LEG4}
C {lab_pin.sym} 960 1100 0 0 {name=l132 lab=BIAS}
C {lab_pin.sym} 1000 1130 0 0 {name=l133 lab=VSS}
C {lab_pin.sym} 1000 1100 0 0 {name=l134 lab=VSS}
C {nmos_lv.sym} 1240 1100 0 0 {name=MU26 w=0.63u l=1u ng=1 m=1 ad=0.2142p as=0.2142p pd=1.94u ps=1.94u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 1070 0 0 {name=l135 lab=LEG4}
C {lab_pin.sym} 1220 1100 0 0 {name=l136 lab=BIAS}
C {lab_pin.sym} 1260 1130 0 0 {name=l137 lab=VSS}
C {lab_pin.sym} 1260 1100 0 0 {name=l138 lab=VSS}
C {nmos_lv.sym} 1500 1100 0 0 {name=MU27 w=0.63u l=1u ng=1 m=1 ad=0.2142p as=0.2142p pd=1.94u ps=1.94u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1070 0 0 {name=l139 lab=LEG4}
C {lab_pin.sym} 1480 1100 0 0 {name=l140 lab=BIAS}
C {lab_pin.sym} 1520 1130 0 0 {name=l141 lab=VSS}
C {lab_pin.sym} 1520 1100 0 0 {name=l142 lab=VSS}
C {nmos_lv.sym} 200 1320 0 0 {name=MU28 w=0.63u l=1u ng=1 m=1 ad=0.2142p as=0.2142p pd=1.94u ps=1.94u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1290 0 0 {name=l143 lab=LEG4}
C {lab_pin.sym} 180 1320 0 0 {name=l144 lab=BIAS}
C {lab_pin.sym} 220 1350 0 0 {name=l145 lab=VSS}
C {lab_pin.sym} 220 1320 0 0 {name=l146 lab=VSS}
C {nmos_lv.sym} 460 1320 0 0 {name=MU29 w=0.63u l=1u ng=1 m=1 ad=0.2142p as=0.2142p pd=1.94u ps=1.94u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 1290 0 0 {name=l147 lab=LEG4}
C {lab_pin.sym} 440 1320 0 0 {name=l148 lab=BIAS}
C {lab_pin.sym} 480 1350 0 0 {name=l149 lab=VSS}
C {lab_pin.sym} 480 1320 0 0 {name=l150 lab=VSS}
C {nmos_lv.sym} 720 1320 0 0 {name=MU30 w=0.63u l=1u ng=1 m=1 ad=0.2142p as=0.2142p pd=1.94u ps=1.94u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 1290 0 0 {name=l151 lab=LEG4}
C {lab_pin.sym} 700 1320 0 0 {name=l152 lab=BIAS}
C {lab_pin.sym} 740 1350 0 0 {name=l153 lab=VSS}
C {lab_pin.sym} 740 1320 0 0 {name=l154 lab=VSS}
C {nmos_lv.sym} 980 1320 0 0 {name=MU31 w=0.63u l=1u ng=1 m=1 ad=0.2142p as=0.2142p pd=1.94u ps=1.94u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 1290 0 0 {name=l155 lab=LEG4}
C {lab_pin.sym} 960 1320 0 0 {name=l156 lab=BIAS}
C {lab_pin.sym} 1000 1350 0 0 {name=l157 lab=VSS}
C {lab_pin.sym} 1000 1320 0 0 {name=l158 lab=VSS}
C {pmos_lv.sym} 1240 1320 0 0 {name=MP1 w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 1290 0 0 {name=l159 lab=VDD}
C {lab_pin.sym} 1220 1320 0 0 {name=l160 lab=IN}
C {lab_pin.sym} 1260 1350 0 0 {name=l161 lab=RAMP}
C {lab_pin.sym} 1260 1320 0 0 {name=l162 lab=VDD}
T {starved stage} 1280 1360 0 0 0.2 0.2 {}
C {nmos_lv.sym} 1500 1320 0 0 {name=MN1 w=2u l=0.13u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1290 0 0 {name=l163 lab=RAMP}
C {lab_pin.sym} 1480 1320 0 0 {name=l164 lab=IN}
C {lab_pin.sym} 1520 1350 0 0 {name=l165 lab=TAIL}
C {lab_pin.sym} 1520 1320 0 0 {name=l166 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 200 1540 0 0 {name=CL model=cap_cmim w=5.1e-6 l=5.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 1510 0 0 {name=l167 lab=RAMP}
C {lab_pin.sym} 200 1570 0 0 {name=l168 lab=VSS}
T {40 fF ramp, TAIL charge sharing stays small beside it} 220 1580 0 0 0.2 0.2 {}
C {pmos_lv.sym} 460 1540 0 0 {name=MP2 w=1.5u l=0.13u ng=1 m=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 1510 0 0 {name=l169 lab=VDD}
C {lab_pin.sym} 440 1540 0 0 {name=l170 lab=RAMP}
C {lab_pin.sym} 480 1570 0 0 {name=l171 lab=OUT}
C {lab_pin.sym} 480 1540 0 0 {name=l172 lab=VDD}
T {output stage, copied in the TA reference} 500 1580 0 0 0.2 0.2 {}
C {nmos_lv.sym} 720 1540 0 0 {name=MN2 w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 1510 0 0 {name=l173 lab=OUT}
C {lab_pin.sym} 700 1540 0 0 {name=l174 lab=RAMP}
C {lab_pin.sym} 740 1570 0 0 {name=l175 lab=VSS}
C {lab_pin.sym} 740 1540 0 0 {name=l176 lab=VSS}
