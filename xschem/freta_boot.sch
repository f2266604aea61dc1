v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -600 40 0 0 {name=p2 lab=VSS}
C {ipin.sym} -600 80 0 0 {name=p3 lab=TRK}
C {ipin.sym} -600 120 0 0 {name=p4 lab=VIN}
C {opin.sym} -600 160 0 0 {name=p5 lab=VOUT}
C {nmos_lv.sym} 0 0 0 0 {name=MSW w=2.5u l=0.13u ng=1 m=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VIN}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=GATE}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=VOUT}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
T {2.5u, the same device on every path onto C_S} -60 60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 320 0 0 0 {name=CB model=cap_cmim w=9e-6 l=9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=BOOT}
C {lab_pin.sym} 320 30 0 0 {name=l6 lab=BOT}
T {120f: boost about 0.9 VDD over GATE parasitics} 260 60 0 0 0.2 0.2 {}
C {pmos_lv.sym} 640 0 0 0 {name=MCHG w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 -30 0 0 {name=l7 lab=BOOT}
C {lab_pin.sym} 620 0 0 0 {name=l8 lab=GATE}
C {lab_pin.sym} 660 30 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 660 0 0 0 {name=l10 lab=BOOT}
T {CB top to VDD in hold, n-well on BOOT} 580 60 0 0 0.2 0.2 {}
C {nmos_lv.sym} 960 0 0 0 {name=MBOT w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -30 0 0 {name=l11 lab=BOT}
C {lab_pin.sym} 940 0 0 0 {name=l12 lab=TRKB}
C {lab_pin.sym} 980 30 0 0 {name=l13 lab=VSS}
C {lab_pin.sym} 980 0 0 0 {name=l14 lab=VSS}
T {CB bottom to ground in hold} 900 60 0 0 0.2 0.2 {}
C {pmos_lv.sym} 1280 0 0 0 {name=MON w=2u l=0.13u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 0 {name=l15 lab=BOOT}
C {lab_pin.sym} 1260 0 0 0 {name=l16 lab=GOFF}
C {lab_pin.sym} 1300 30 0 0 {name=l17 lab=GATE}
C {lab_pin.sym} 1300 0 0 0 {name=l18 lab=BOOT}
T {BOOT onto GATE, n-well on BOOT} 1220 60 0 0 0.2 0.2 {}
C {pmos_lv.sym} 1600 0 0 0 {name=MOFF w=0.5u l=0.13u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l19 lab=VDD}
C {lab_pin.sym} 1580 0 0 0 {name=l20 lab=TRK}
C {lab_pin.sym} 1620 30 0 0 {name=l21 lab=GOFF}
C {lab_pin.sym} 1620 0 0 0 {name=l22 lab=VDD}
T {MON off in hold} 1540 60 0 0 0.2 0.2 {}
C {nmos_lv.sym} 0 260 0 0 {name=MARM w=0.5u l=0.13u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l23 lab=GOFF}
C {lab_pin.sym} -20 260 0 0 {name=l24 lab=TRK}
C {lab_pin.sym} 20 290 0 0 {name=l25 lab=BOT}
C {lab_pin.sym} 20 260 0 0 {name=l26 lab=VSS}
T {starts MON} -60 320 0 0 0.2 0.2 {}
C {nmos_lv.sym} 320 260 0 0 {name=MLATCH w=0.5u l=0.13u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 230 0 0 {name=l27 lab=GOFF}
C {lab_pin.sym} 300 260 0 0 {name=l28 lab=GATE}
C {lab_pin.sym} 340 290 0 0 {name=l29 lab=BOT}
C {lab_pin.sym} 340 260 0 0 {name=l30 lab=VSS}
T {keeps MON on as BOT rises} 260 320 0 0 0.2 0.2 {}
C {nmos_lv.sym} 640 260 0 0 {name=MIN w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 230 0 0 {name=l31 lab=VIN}
C {lab_pin.sym} 620 260 0 0 {name=l32 lab=GATE}
C {lab_pin.sym} 660 290 0 0 {name=l33 lab=BOT}
C {lab_pin.sym} 660 260 0 0 {name=l34 lab=VSS}
T {VIN onto CB bottom} 580 320 0 0 0.2 0.2 {}
C {nmos_lv.sym} 960 260 0 0 {name=MPROT w=2u l=0.13u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 230 0 0 {name=l35 lab=GATE}
C {lab_pin.sym} 940 260 0 0 {name=l36 lab=VDD}
C {lab_pin.sym} 980 290 0 0 {name=l37 lab=DIS1}
C {lab_pin.sym} 980 260 0 0 {name=l38 lab=VSS}
T {protection, keeps the MDIS drain at VDD} 900 320 0 0 0.2 0.2 {}
C {pmos_lv.sym} 1280 260 0 0 {name=MCLAMP w=0.5u l=0.13u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 230 0 0 {name=l39 lab=VDD}
C {lab_pin.sym} 1260 260 0 0 {name=l40 lab=TRKB}
C {lab_pin.sym} 1300 290 0 0 {name=l41 lab=DIS1}
C {lab_pin.sym} 1300 260 0 0 {name=l42 lab=VDD}
T {Parks DIS1 at VDD in track. A boosted protection gate left DIS1 charging through a subthreshold follower, and that current came from VIN and spoiled settling.} 1220 320 0 0 0.2 0.2 {}
C {nmos_lv.sym} 1600 260 0 0 {name=MDIS w=0.6u l=0.13u ng=1 m=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 230 0 0 {name=l43 lab=DIS1}
C {lab_pin.sym} 1580 260 0 0 {name=l44 lab=TRKB}
C {lab_pin.sym} 1620 290 0 0 {name=l45 lab=VSS}
C {lab_pin.sym} 1620 260 0 0 {name=l46 lab=VSS}
T {GATE discharge in hold. 0.6u lets DIS1 fall with GATE, so MPROT keeps under the kit's 1.5 V drain-source rating at the end of track (1.59 V with 2u at ss_cold)} 1540 320 0 0 0.2 0.2 {}
C {nmos_lv.sym} 0 520 0 0 {name=MINVN w=0.5u l=0.13u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 490 0 0 {name=l47 lab=TRKB}
C {lab_pin.sym} -20 520 0 0 {name=l48 lab=TRK}
C {lab_pin.sym} 20 550 0 0 {name=l49 lab=VSS}
C {lab_pin.sym} 20 520 0 0 {name=l50 lab=VSS}
T {TRK complement} -60 580 0 0 0.2 0.2 {}
C {pmos_lv.sym} 320 520 0 0 {name=MINVP w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 490 0 0 {name=l51 lab=VDD}
C {lab_pin.sym} 300 520 0 0 {name=l52 lab=TRK}
C {lab_pin.sym} 340 550 0 0 {name=l53 lab=TRKB}
C {lab_pin.sym} 340 520 0 0 {name=l54 lab=VDD}
