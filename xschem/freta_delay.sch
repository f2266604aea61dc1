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
T {VBP is not used} -600 460 0 0 0.2 0.2 {}
C {pmos_lv.sym} 200 0 0 0 {name=MP1 w=4u l=0.13u ng=1 m=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 180 0 0 0 {name=l2 lab=IN}
C {lab_pin.sym} 220 30 0 0 {name=l3 lab=RAMP}
C {lab_pin.sym} 220 0 0 0 {name=l4 lab=VDD}
T {precharge, carries the whole tail between edges} 240 40 0 0 0.2 0.2 {}
C {nmos_lv.sym} 460 0 0 0 {name=MN1 w=3u l=0.13u ng=1 m=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 -30 0 0 {name=l5 lab=RAMP}
C {lab_pin.sym} 440 0 0 0 {name=l6 lab=OUTB}
C {lab_pin.sym} 480 30 0 0 {name=l7 lab=TAIL}
C {lab_pin.sym} 480 0 0 0 {name=l8 lab=VSS}
T {ramp switch, opens once OUT has switched} 500 40 0 0 0.2 0.2 {}
C {nmos_lv.sym} 720 0 0 0 {name=MN5 w=3u l=0.13u ng=1 m=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 -30 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 700 0 0 0 {name=l10 lab=OUT}
C {lab_pin.sym} 740 30 0 0 {name=l11 lab=TAIL}
C {lab_pin.sym} 740 0 0 0 {name=l12 lab=VSS}
T {takes the tail after the crossing, so that TAIL never collapses and VBN is not kicked} 760 40 0 0 0.2 0.2 {}
C {nmos_lv.sym} 980 0 0 0 {name=MN6 w=3u l=0.13u ng=1 m=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 -30 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} 960 0 0 0 {name=l14 lab=VDD}
C {lab_pin.sym} 1000 30 0 0 {name=l15 lab=DUMP}
C {lab_pin.sym} 1000 0 0 0 {name=l16 lab=VSS}
T {holds DUMP near the TAIL level for the unselected legs} 1020 40 0 0 0.2 0.2 {}
C {pmos_lv.sym} 1240 0 0 0 {name=MP3 w=0.5u l=0.13u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 -30 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 1220 0 0 0 {name=l18 lab=OUT}
C {lab_pin.sym} 1260 30 0 0 {name=l19 lab=OUTB}
C {lab_pin.sym} 1260 0 0 0 {name=l20 lab=VDD}
C {nmos_lv.sym} 1500 0 0 0 {name=MN3 w=0.3u l=0.13u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l21 lab=OUTB}
C {lab_pin.sym} 1480 0 0 0 {name=l22 lab=OUT}
C {lab_pin.sym} 1520 30 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 1520 0 0 0 {name=l24 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 200 220 0 0 {name=CL model=cap_cmim w=3.2e-6 l=3.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 190 0 0 {name=l25 lab=RAMP}
C {lab_pin.sym} 200 250 0 0 {name=l26 lab=VSS}
T {about 15 fF, sets the charge per ramp with the stage parasitics} 220 260 0 0 0.2 0.2 {}
C {pmos_lv.sym} 460 220 0 0 {name=MP2 w=1.5u l=0.13u ng=1 m=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 190 0 0 {name=l27 lab=VDD}
C {lab_pin.sym} 440 220 0 0 {name=l28 lab=RAMP}
C {lab_pin.sym} 480 250 0 0 {name=l29 lab=OUT}
C {lab_pin.sym} 480 220 0 0 {name=l30 lab=VDD}
T {output stage, copied in the TA reference} 500 260 0 0 0.2 0.2 {}
C {nmos_lv.sym} 720 220 0 0 {name=MN2 w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 190 0 0 {name=l31 lab=OUT}
C {lab_pin.sym} 700 220 0 0 {name=l32 lab=RAMP}
C {lab_pin.sym} 740 250 0 0 {name=l33 lab=VSS}
C {lab_pin.sym} 740 220 0 0 {name=l34 lab=VSS}
C {nmos_lv.sym} 980 220 0 0 {name=MB w=30u l=2u ng=15 m=1 ad=6p as=6p pd=38u ps=38u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 190 0 0 {name=l35 lab=TAIL}
C {lab_pin.sym} 960 220 0 0 {name=l36 lab=VBN}
C {lab_pin.sym} 1000 250 0 0 {name=l37 lab=VSS}
C {lab_pin.sym} 1000 220 0 0 {name=l38 lab=VSS}
T {base tail, 15 unit fingers of 2u/2u. One instance, because the kit draws its mismatch from the whole area, as it would for 15 separate units, at a third of the simulation cost} 1020 260 0 0 0.2 0.2 {}
C {nmos_lv.sym} 200 880 0 0 {name=MS0 w=0.5u l=0.13u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 850 0 0 {name=l95 lab=TAIL}
C {lab_pin.sym} 180 880 0 0 {name=l96 lab=C0}
C {lab_pin.sym} 220 910 0 0 {name=l97 lab=LEG0}
C {lab_pin.sym} 220 880 0 0 {name=l98 lab=VSS}
T {bit switch, width follows the bit weight} 240 920 0 0 0.2 0.2 {}
C {nmos_lv.sym} 460 880 0 0 {name=MD0 w=0.5u l=0.13u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 850 0 0 {name=l99 lab=DUMP}
C {lab_pin.sym} 440 880 0 0 {name=l100 lab=CB0}
C {lab_pin.sym} 480 910 0 0 {name=l101 lab=LEG0}
C {lab_pin.sym} 480 880 0 0 {name=l102 lab=VSS}
T {steers an unselected leg to DUMP, so no unit leaves saturation on a code change} 500 920 0 0 0.2 0.2 {}
C {pmos_lv.sym} 720 880 0 0 {name=MIP0 w=0.5u l=0.13u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 850 0 0 {name=l103 lab=VDD}
C {lab_pin.sym} 700 880 0 0 {name=l104 lab=C0}
C {lab_pin.sym} 740 910 0 0 {name=l105 lab=CB0}
C {lab_pin.sym} 740 880 0 0 {name=l106 lab=VDD}
C {nmos_lv.sym} 980 880 0 0 {name=MIN0 w=0.3u l=0.13u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 850 0 0 {name=l107 lab=CB0}
C {lab_pin.sym} 960 880 0 0 {name=l108 lab=C0}
C {lab_pin.sym} 1000 910 0 0 {name=l109 lab=VSS}
C {lab_pin.sym} 1000 880 0 0 {name=l110 lab=VSS}
C {nmos_lv.sym} 1240 880 0 0 {name=MU0 w=2u l=2u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 850 0 0 {name=l111 lab=LEG0}
C {lab_pin.sym} 1220 880 0 0 {name=l112 lab=VBN}
C {lab_pin.sym} 1260 910 0 0 {name=l113 lab=VSS}
C {lab_pin.sym} 1260 880 0 0 {name=l114 lab=VSS}
T {leg tail, 2^k unit fingers of 2u/2u in one instance, so its mismatch draw scales with its area} 1280 920 0 0 0.2 0.2 {}
C {nmos_lv.sym} 1500 880 0 0 {name=MS1 w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 850 0 0 {name=l115 lab=TAIL}
C {lab_pin.sym} 1480 880 0 0 {name=l116 lab=C1}
C {lab_pin.sym} 1520 910 0 0 {name=l117 lab=LEG1}
C {lab_pin.sym} 1520 880 0 0 {name=l118 lab=VSS}
C {nmos_lv.sym} 200 1100 0 0 {name=MD1 w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1070 0 0 {name=l119 lab=DUMP}
C {lab_pin.sym} 180 1100 0 0 {name=l120 lab=CB1}
C {lab_pin.sym} 220 1130 0 0 {name=l121 lab=LEG1}
C {lab_pin.sym} 220 1100 0 0 {name=l122 lab=VSS}
C {pmos_lv.sym} 460 1100 0 0 {name=MIP1 w=0.5u l=0.13u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 1070 0 0 {name=l123 lab=VDD}
C {lab_pin.sym} 440 1100 0 0 {name=l124 lab=C1}
C {lab_pin.sym} 480 1130 0 0 {name=l125 lab=CB1}
C {lab_pin.sym} 480 1100 0 0 {name=l126 lab=VDD}
C {nmos_lv.sym} 720 1100 0 0 {name=MIN1 w=0.3u l=0.13u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 1070 0 0 {name=l127 lab=CB1}
C {lab_pin.sym} 700 1100 0 0 {name=l128 lab=C1}
C {lab_pin.sym} 740 1130 0 0 {name=l129 lab=VSS}
C {lab_pin.sym} 740 1100 0 0 {name=l130 lab=VSS}
C {nmos_lv.sym} 980 1100 0 0 {name=MU1 w=4u l=2u ng=2 m=1 ad=1.06p as=1.06p pd=7.06u ps=7.06u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 1070 0 0 {name=l131 lab=LEG1}
C {lab_pin.sym} 960 1100 0 0 {name=l132 lab=VBN}
C {lab_pin.sym} 1000 1130 0 0 {name=l133 lab=VSS}
C {lab_pin.sym} 1000 1100 0 0 {name=l134 lab=VSS}
C {nmos_lv.sym} 1500 1100 0 0 {name=MS2 w=2u l=0.13u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1070 0 0 {name=l139 lab=TAIL}
C {lab_pin.sym} 1480 1100 0 0 {name=l140 lab=C2}
C {lab_pin.sym} 1520 1130 0 0 {name=l141 lab=LEG2}
C {lab_pin.sym} 1520 1100 0 0 {name=l142 lab=VSS}
C {nmos_lv.sym} 200 1320 0 0 {name=MD2 w=2u l=0.13u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1290 0 0 {name=l143 lab=DUMP}
C {lab_pin.sym} 180 1320 0 0 {name=l144 lab=CB2}
C {lab_pin.sym} 220 1350 0 0 {name=l145 lab=LEG2}
C {lab_pin.sym} 220 1320 0 0 {name=l146 lab=VSS}
C {pmos_lv.sym} 460 1320 0 0 {name=MIP2 w=0.5u l=0.13u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 1290 0 0 {name=l147 lab=VDD}
C {lab_pin.sym} 440 1320 0 0 {name=l148 lab=C2}
C {lab_pin.sym} 480 1350 0 0 {name=l149 lab=CB2}
C {lab_pin.sym} 480 1320 0 0 {name=l150 lab=VDD}
C {nmos_lv.sym} 720 1320 0 0 {name=MIN2 w=0.3u l=0.13u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 1290 0 0 {name=l151 lab=CB2}
C {lab_pin.sym} 700 1320 0 0 {name=l152 lab=C2}
C {lab_pin.sym} 740 1350 0 0 {name=l153 lab=VSS}
C {lab_pin.sym} 740 1320 0 0 {name=l154 lab=VSS}
C {nmos_lv.sym} 980 1320 0 0 {name=MU2 w=8u l=2u ng=4 m=1 ad=1.82p as=1.82p pd=11.82u ps=11.82u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 1290 0 0 {name=l155 lab=LEG2}
C {lab_pin.sym} 960 1320 0 0 {name=l156 lab=VBN}
C {lab_pin.sym} 1000 1350 0 0 {name=l157 lab=VSS}
C {lab_pin.sym} 1000 1320 0 0 {name=l158 lab=VSS}
C {nmos_lv.sym} 460 1540 0 0 {name=MS3 w=4u l=0.13u ng=1 m=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 1510 0 0 {name=l171 lab=TAIL}
C {lab_pin.sym} 440 1540 0 0 {name=l172 lab=C3}
C {lab_pin.sym} 480 1570 0 0 {name=l173 lab=LEG3}
C {lab_pin.sym} 480 1540 0 0 {name=l174 lab=VSS}
C {nmos_lv.sym} 720 1540 0 0 {name=MD3 w=4u l=0.13u ng=1 m=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 1510 0 0 {name=l175 lab=DUMP}
C {lab_pin.sym} 700 1540 0 0 {name=l176 lab=CB3}
C {lab_pin.sym} 740 1570 0 0 {name=l177 lab=LEG3}
C {lab_pin.sym} 740 1540 0 0 {name=l178 lab=VSS}
C {pmos_lv.sym} 980 1540 0 0 {name=MIP3 w=0.5u l=0.13u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1000 1510 0 0 {name=l179 lab=VDD}
C {lab_pin.sym} 960 1540 0 0 {name=l180 lab=C3}
C {lab_pin.sym} 1000 1570 0 0 {name=l181 lab=CB3}
C {lab_pin.sym} 1000 1540 0 0 {name=l182 lab=VDD}
C {nmos_lv.sym} 1240 1540 0 0 {name=MIN3 w=0.3u l=0.13u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 1510 0 0 {name=l183 lab=CB3}
C {lab_pin.sym} 1220 1540 0 0 {name=l184 lab=C3}
C {lab_pin.sym} 1260 1570 0 0 {name=l185 lab=VSS}
C {lab_pin.sym} 1260 1540 0 0 {name=l186 lab=VSS}
C {nmos_lv.sym} 1500 1540 0 0 {name=MU3 w=16u l=2u ng=8 m=1 ad=3.34p as=3.34p pd=21.34u ps=21.34u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1510 0 0 {name=l187 lab=LEG3}
C {lab_pin.sym} 1480 1540 0 0 {name=l188 lab=VBN}
C {lab_pin.sym} 1520 1570 0 0 {name=l189 lab=VSS}
C {lab_pin.sym} 1520 1540 0 0 {name=l190 lab=VSS}
C {nmos_lv.sym} 460 1980 0 0 {name=MS4 w=8u l=0.13u ng=1 m=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 1950 0 0 {name=l219 lab=TAIL}
C {lab_pin.sym} 440 1980 0 0 {name=l220 lab=C4}
C {lab_pin.sym} 480 2010 0 0 {name=l221 lab=LEG4}
C {lab_pin.sym} 480 1980 0 0 {name=l222 lab=VSS}
C {nmos_lv.sym} 720 1980 0 0 {name=MD4 w=8u l=0.13u ng=1 m=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 1950 0 0 {name=l223 lab=DUMP}
C {lab_pin.sym} 700 1980 0 0 {name=l224 lab=CB4}
C {lab_pin.sym} 740 2010 0 0 {name=l225 lab=LEG4}
C {lab_pin.sym} 740 1980 0 0 {name=l226 lab=VSS}
C {pmos_lv.sym} 980 1980 0 0 {name=MIP4 w=0.5u l=0.13u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1000 1950 0 0 {name=l227 lab=VDD}
C {lab_pin.sym} 960 1980 0 0 {name=l228 lab=C4}
C {lab_pin.sym} 1000 2010 0 0 {name=l229 lab=CB4}
C {lab_pin.sym} 1000 1980 0 0 {name=l230 lab=VDD}
C {nmos_lv.sym} 1240 1980 0 0 {name=MIN4 w=0.3u l=0.13u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 1950 0 0 {name=l231 lab=CB4}
C {lab_pin.sym} 1220 1980 0 0 {name=l232 lab=C4}
C {lab_pin.sym} 1260 2010 0 0 {name=l233 lab=VSS}
C {lab_pin.sym} 1260 1980 0 0 {name=l234 lab=VSS}
C {nmos_lv.sym} 1500 1980 0 0 {name=MU4 w=32u l=2u ng=16 m=1 ad=6.38p as=6.38p pd=40.38u ps=40.38u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1950 0 0 {name=l235 lab=LEG4}
C {lab_pin.sym} 1480 1980 0 0 {name=l236 lab=VBN}
C {lab_pin.sym} 1520 2010 0 0 {name=l237 lab=VSS}
C {lab_pin.sym} 1520 1980 0 0 {name=l238 lab=VSS}
