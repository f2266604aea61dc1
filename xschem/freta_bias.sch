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
C {nmos_lv.sym} 0 0 0 0 {name=MREF w=1u l=0.5u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=IREF}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=IREF}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
T {IREF input, unit 1u/0.5u diode} -60 60 0 0 0.2 0.2 {}
C {nmos_lv.sym} 320 0 0 0 {name=MBP w=1u l=0.5u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 -30 0 0 {name=l5 lab=VBP}
C {lab_pin.sym} 300 0 0 0 {name=l6 lab=IREF}
C {lab_pin.sym} 340 30 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 340 0 0 0 {name=l8 lab=VSS}
T {1:1, 10 uA into the VBP diode} 260 60 0 0 0.2 0.2 {}
C {pmos_lv.sym} 640 0 0 0 {name=MVBP w=2u l=0.5u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 -30 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 620 0 0 0 {name=l10 lab=VBP}
C {lab_pin.sym} 660 30 0 0 {name=l11 lab=VBP}
C {lab_pin.sym} 660 0 0 0 {name=l12 lab=VDD}
T {unit 2u/0.5u diode} 580 60 0 0 0.2 0.2 {}
C {pmos_lv.sym} 960 0 0 0 {name=MBN w=2u l=0.5u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 -30 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} 940 0 0 0 {name=l14 lab=VBP}
C {lab_pin.sym} 980 30 0 0 {name=l15 lab=VBN}
C {lab_pin.sym} 980 0 0 0 {name=l16 lab=VDD}
T {1:1, 10 uA into the VBN diode} 900 60 0 0 0.2 0.2 {}
C {nmos_lv.sym} 1280 0 0 0 {name=MVBN w=1u l=0.5u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 0 {name=l17 lab=VBN}
C {lab_pin.sym} 1260 0 0 0 {name=l18 lab=VBN}
C {lab_pin.sym} 1300 30 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 1300 0 0 0 {name=l20 lab=VSS}
T {unit 1u/0.5u diode} 1220 60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 0 0 0 {name=CVBN model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 -30 0 0 {name=l21 lab=VBN}
C {lab_pin.sym} 1600 30 0 0 {name=l22 lab=VSS}
T {150f: absorbs the legs kickback} 1540 60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 260 0 0 {name=CVBP model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 230 0 0 {name=l23 lab=VDD}
C {lab_pin.sym} 0 290 0 0 {name=l24 lab=VBP}
T {150f} -60 320 0 0 0.2 0.2 {}
C {nmos_lv.sym} 320 260 0 0 {name=MBPI w=1u l=0.5u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 230 0 0 {name=l25 lab=VBPI}
C {lab_pin.sym} 300 260 0 0 {name=l26 lab=IREF}
C {lab_pin.sym} 340 290 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 340 260 0 0 {name=l28 lab=VSS}
T {1:1, own branch for the integrator} 260 320 0 0 0.2 0.2 {}
C {pmos_lv.sym} 640 260 0 0 {name=MVBPI w=2u l=0.5u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 230 0 0 {name=l29 lab=VDD}
C {lab_pin.sym} 620 260 0 0 {name=l30 lab=VBPI}
C {lab_pin.sym} 660 290 0 0 {name=l31 lab=VBPI}
C {lab_pin.sym} 660 260 0 0 {name=l32 lab=VDD}
T {unit 2u/0.5u diode} 580 320 0 0 0.2 0.2 {}
C {pmos_lv.sym} 960 260 0 0 {name=MBNI w=2u l=0.5u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 230 0 0 {name=l33 lab=VDD}
C {lab_pin.sym} 940 260 0 0 {name=l34 lab=VBPI}
C {lab_pin.sym} 980 290 0 0 {name=l35 lab=VBNI}
C {lab_pin.sym} 980 260 0 0 {name=l36 lab=VDD}
T {1:1, 10 uA into the VBNI diode} 900 320 0 0 0.2 0.2 {}
C {nmos_lv.sym} 1280 260 0 0 {name=MVBNI w=1u l=0.5u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 230 0 0 {name=l37 lab=VBNI}
C {lab_pin.sym} 1260 260 0 0 {name=l38 lab=VBNI}
C {lab_pin.sym} 1300 290 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 1300 260 0 0 {name=l40 lab=VSS}
T {unit 1u/0.5u diode} 1220 320 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 260 0 0 {name=CVBNI model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 230 0 0 {name=l41 lab=VBNI}
C {lab_pin.sym} 1600 290 0 0 {name=l42 lab=VSS}
T {150f} 1540 320 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 520 0 0 {name=CVBPI model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 490 0 0 {name=l43 lab=VDD}
C {lab_pin.sym} 0 550 0 0 {name=l44 lab=VBPI}
T {150f} -60 580 0 0 0.2 0.2 {}
