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
C {pmos_lv.sym} 720 0 0 0 {name=MPD w=20u l=0.5u ng=5 m=1 ad=4.4p as=4.4p pd=26.2u ps=26.2u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 -30 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 700 0 0 0 {name=l10 lab=VBP}
C {lab_pin.sym} 740 30 0 0 {name=l11 lab=VBP}
C {lab_pin.sym} 740 0 0 0 {name=l12 lab=VDD}
T {diode of five 4u fingers, holds the replica drain near 0.6 V} 760 40 0 0 0.2 0.2 {}
C {pmos_lv.sym} 460 220 0 0 {name=MPC w=20u l=0.5u ng=5 m=1 ad=4.4p as=4.4p pd=26.2u ps=26.2u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 190 0 0 {name=l29 lab=VDD}
C {lab_pin.sym} 440 220 0 0 {name=l30 lab=VBP}
C {lab_pin.sym} 480 250 0 0 {name=l31 lab=VBN}
C {lab_pin.sym} 480 220 0 0 {name=l32 lab=VDD}
T {1:1 copy into the VBN diode, interleaved with the diode units} 500 260 0 0 0.2 0.2 {}
C {nmos_lv.sym} 200 440 0 0 {name=MND w=30u l=2u ng=15 m=1 ad=6p as=6p pd=38u ps=38u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 410 0 0 {name=l49 lab=VBN}
C {lab_pin.sym} 180 440 0 0 {name=l50 lab=VBN}
C {lab_pin.sym} 220 470 0 0 {name=l51 lab=VSS}
C {lab_pin.sym} 220 440 0 0 {name=l52 lab=VSS}
T {VBN diode of 15 tail unit fingers, about 5 uA each at tt. Its 75 uA charges the 3 pF of tail gate on VBN in about 20 ns after power-up} 240 480 0 0 0.2 0.2 {}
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
