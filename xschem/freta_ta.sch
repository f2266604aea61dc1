v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -600 40 0 0 {name=p2 lab=VSS}
C {ipin.sym} -600 80 0 0 {name=p3 lab=STARTP}
C {ipin.sym} -600 120 0 0 {name=p4 lab=STARTN}
C {ipin.sym} -600 160 0 0 {name=p5 lab=DELP}
C {ipin.sym} -600 200 0 0 {name=p6 lab=DELN}
C {opin.sym} -600 240 0 0 {name=p7 lab=OUTP}
C {opin.sym} -600 280 0 0 {name=p8 lab=OUTN}
C {pmos_lv.sym} 200 0 0 0 {name=MRP1 w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 180 0 0 0 {name=l2 lab=STARTP}
C {lab_pin.sym} 220 30 0 0 {name=l3 lab=REFP}
C {lab_pin.sym} 220 0 0 0 {name=l4 lab=VDD}
T {unstarved copy of the delay line stages, so only the starving sets T_off} 240 40 0 0 0.2 0.2 {}
C {nmos_lv.sym} 460 0 0 0 {name=MRP2 w=2u l=0.13u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 -30 0 0 {name=l5 lab=REFP}
C {lab_pin.sym} 440 0 0 0 {name=l6 lab=STARTP}
C {lab_pin.sym} 480 30 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 480 0 0 0 {name=l8 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 720 0 0 0 {name=CRP model=cap_cmim w=3.6e-6 l=3.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 720 -30 0 0 {name=l9 lab=REFP}
C {lab_pin.sym} 720 30 0 0 {name=l10 lab=VSS}
T {20 fF, trims the delay left after the copy} 740 40 0 0 0.2 0.2 {}
C {pmos_lv.sym} 980 0 0 0 {name=MRP3 w=1.5u l=0.13u ng=1 m=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1000 -30 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} 960 0 0 0 {name=l12 lab=REFP}
C {lab_pin.sym} 1000 30 0 0 {name=l13 lab=STARTPD}
C {lab_pin.sym} 1000 0 0 0 {name=l14 lab=VDD}
C {nmos_lv.sym} 1240 0 0 0 {name=MRP4 w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 -30 0 0 {name=l15 lab=STARTPD}
C {lab_pin.sym} 1220 0 0 0 {name=l16 lab=REFP}
C {lab_pin.sym} 1260 30 0 0 {name=l17 lab=VSS}
C {lab_pin.sym} 1260 0 0 0 {name=l18 lab=VSS}
C {pmos_lv.sym} 1500 0 0 0 {name=MRN1 w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l19 lab=VDD}
C {lab_pin.sym} 1480 0 0 0 {name=l20 lab=STARTN}
C {lab_pin.sym} 1520 30 0 0 {name=l21 lab=REFN}
C {lab_pin.sym} 1520 0 0 0 {name=l22 lab=VDD}
C {nmos_lv.sym} 200 220 0 0 {name=MRN2 w=2u l=0.13u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 190 0 0 {name=l23 lab=REFN}
C {lab_pin.sym} 180 220 0 0 {name=l24 lab=STARTN}
C {lab_pin.sym} 220 250 0 0 {name=l25 lab=VSS}
C {lab_pin.sym} 220 220 0 0 {name=l26 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 460 220 0 0 {name=CRN model=cap_cmim w=3.6e-6 l=3.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 460 190 0 0 {name=l27 lab=REFN}
C {lab_pin.sym} 460 250 0 0 {name=l28 lab=VSS}
C {pmos_lv.sym} 720 220 0 0 {name=MRN3 w=1.5u l=0.13u ng=1 m=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 190 0 0 {name=l29 lab=VDD}
C {lab_pin.sym} 700 220 0 0 {name=l30 lab=REFN}
C {lab_pin.sym} 740 250 0 0 {name=l31 lab=STARTND}
C {lab_pin.sym} 740 220 0 0 {name=l32 lab=VDD}
C {nmos_lv.sym} 980 220 0 0 {name=MRN4 w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 190 0 0 {name=l33 lab=STARTND}
C {lab_pin.sym} 960 220 0 0 {name=l34 lab=REFN}
C {lab_pin.sym} 1000 250 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} 1000 220 0 0 {name=l36 lab=VSS}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 1240 220 0 0 {name=x1 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1180 200 0 0 {name=l37 lab=STARTPD}
C {lab_pin.sym} 1180 240 0 0 {name=l38 lab=LATCHAB}
C {lab_pin.sym} 1300 220 0 0 {name=l39 lab=LATCHA}
T {latch A} 1200 260 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 1500 220 0 0 {name=x2 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1440 200 0 0 {name=l40 lab=DELN}
C {lab_pin.sym} 1440 240 0 0 {name=l41 lab=LATCHA}
C {lab_pin.sym} 1560 220 0 0 {name=l42 lab=LATCHAB}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 200 440 0 0 {name=x3 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 140 420 0 0 {name=l43 lab=STARTND}
C {lab_pin.sym} 140 460 0 0 {name=l44 lab=LATCHBB}
C {lab_pin.sym} 260 440 0 0 {name=l45 lab=LATCHB}
T {latch B} 160 480 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 460 440 0 0 {name=x4 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 400 420 0 0 {name=l46 lab=DELP}
C {lab_pin.sym} 400 460 0 0 {name=l47 lab=LATCHB}
C {lab_pin.sym} 520 440 0 0 {name=l48 lab=LATCHBB}
C {sg13g2_pr/cap_cmim.sym} 720 440 0 0 {name=C1 model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 720 410 0 0 {name=l49 lab=LATCHA}
C {lab_pin.sym} 720 470 0 0 {name=l50 lab=VSS}
T {about 96 fF per latch node, sets tau} 740 480 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 980 440 0 0 {name=C2 model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 980 410 0 0 {name=l51 lab=LATCHAB}
C {lab_pin.sym} 980 470 0 0 {name=l52 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1240 440 0 0 {name=C3 model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1240 410 0 0 {name=l53 lab=LATCHB}
C {lab_pin.sym} 1240 470 0 0 {name=l54 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1500 440 0 0 {name=C4 model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 410 0 0 {name=l55 lab=LATCHBB}
C {lab_pin.sym} 1500 470 0 0 {name=l56 lab=VSS}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 200 660 0 0 {name=x5 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 160 660 0 0 {name=l57 lab=LATCHA}
C {lab_pin.sym} 240 660 0 0 {name=l58 lab=OUTPB}
T {output buffers} 160 700 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_2.sym} 460 660 0 0 {name=x6 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 420 660 0 0 {name=l59 lab=OUTPB}
C {lab_pin.sym} 500 660 0 0 {name=l60 lab=OUTP}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 720 660 0 0 {name=x7 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 680 660 0 0 {name=l61 lab=LATCHB}
C {lab_pin.sym} 760 660 0 0 {name=l62 lab=OUTNB}
C {sg13g2_stdcells/sg13g2_buf_2.sym} 980 660 0 0 {name=x8 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 940 660 0 0 {name=l63 lab=OUTNB}
C {lab_pin.sym} 1020 660 0 0 {name=l64 lab=OUTN}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1240 660 0 0 {name=x9 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1200 660 0 0 {name=l65 lab=LATCHAB}
C {lab_pin.sym} 1280 660 0 0 {name=l66 lab=DUMMYA}
T {load balance} 1200 700 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1500 660 0 0 {name=x10 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1460 660 0 0 {name=l67 lab=LATCHBB}
C {lab_pin.sym} 1540 660 0 0 {name=l68 lab=DUMMYB}
