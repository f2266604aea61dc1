v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -600 40 0 0 {name=p2 lab=VSS}
C {ipin.sym} -600 80 0 0 {name=p3 lab=VREF}
C {ipin.sym} -600 120 0 0 {name=p4 lab=EN}
C {opin.sym} -600 160 0 0 {name=p5 lab=FSP}
C {opin.sym} -600 200 0 0 {name=p6 lab=HSP}
C {opin.sym} -600 240 0 0 {name=p7 lab=CM}
C {opin.sym} -600 280 0 0 {name=p8 lab=HSN}
C {opin.sym} -600 320 0 0 {name=p9 lab=FSN}
T {LADDER} -40 -60 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=10e-6 l=3e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=VREF}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=top1}
T {80 ohm unit: 1.1 to 1.3 mA, FSN source resistance 270 ohm} -60 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 320 0 0 0 {name=R2 w=10e-6 l=3e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 -30 0 0 {name=l3 lab=top1}
C {lab_pin.sym} 320 30 0 0 {name=l4 lab=FSP}
C {sg13g2_pr/rppd.sym} 640 0 0 0 {name=R3 w=10e-6 l=3e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 -30 0 0 {name=l5 lab=FSP}
C {lab_pin.sym} 640 30 0 0 {name=l6 lab=HSP}
C {sg13g2_pr/rppd.sym} 960 0 0 0 {name=R4 w=10e-6 l=3e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 -30 0 0 {name=l7 lab=HSP}
C {lab_pin.sym} 960 30 0 0 {name=l8 lab=CM}
C {sg13g2_pr/rppd.sym} 1280 0 0 0 {name=R5 w=10e-6 l=3e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1280 -30 0 0 {name=l9 lab=CM}
C {lab_pin.sym} 1280 30 0 0 {name=l10 lab=HSN}
C {sg13g2_pr/rppd.sym} 1600 0 0 0 {name=R6 w=10e-6 l=3e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 -30 0 0 {name=l11 lab=HSN}
C {lab_pin.sym} 1600 30 0 0 {name=l12 lab=FSN}
C {sg13g2_pr/rppd.sym} 1920 0 0 0 {name=R7 w=10e-6 l=3e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1920 -30 0 0 {name=l13 lab=FSN}
C {lab_pin.sym} 1920 30 0 0 {name=l14 lab=low1}
C {sg13g2_pr/rppd.sym} 2240 0 0 0 {name=R8 w=10e-6 l=3e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2240 -30 0 0 {name=l15 lab=low1}
C {lab_pin.sym} 2240 30 0 0 {name=l16 lab=low2}
C {sg13g2_pr/rppd.sym} 0 260 0 0 {name=R9 w=10e-6 l=3e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 230 0 0 {name=l17 lab=low2}
C {lab_pin.sym} 0 290 0 0 {name=l18 lab=low3}
C {sg13g2_pr/rppd.sym} 320 260 0 0 {name=R10 w=10e-6 l=3e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 230 0 0 {name=l19 lab=low3}
C {lab_pin.sym} 320 290 0 0 {name=l20 lab=low4}
C {sg13g2_pr/rppd.sym} 640 260 0 0 {name=R11 w=10e-6 l=3e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 230 0 0 {name=l21 lab=low4}
C {lab_pin.sym} 640 290 0 0 {name=l22 lab=low5}
C {sg13g2_pr/rppd.sym} 960 260 0 0 {name=R12 w=10e-6 l=3e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 230 0 0 {name=l23 lab=low5}
C {lab_pin.sym} 960 290 0 0 {name=l24 lab=FOOT}
T {ENABLE} -40 460 0 0 0.3 0.3 {}
C {nmos_lv.sym} 0 520 0 0 {name=M1 w=80u l=0.13u ng=16 m=1 ad=15.2p as=16.7p pd=86.08u ps=96.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 490 0 0 {name=l25 lab=FOOT}
C {lab_pin.sym} -20 520 0 0 {name=l26 lab=EN}
C {lab_pin.sym} 20 550 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 20 520 0 0 {name=l28 lab=VSS}
T {80u: under 10 ohm, taps sit under 8 mV high at ss_cold} -60 570 0 0 0.2 0.2 {}
T {TAP DECOUPLING} -40 720 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 780 0 0 {name=C1 model=cap_cmim w=5e-6 l=5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 750 0 0 {name=l29 lab=FSP}
C {lab_pin.sym} 0 810 0 0 {name=l30 lab=VSS}
T {small on purpose: a large cap recovers slower than the 1.6 ns track} -60 830 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 320 780 0 0 {name=C2 model=cap_cmim w=5e-6 l=5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 320 750 0 0 {name=l31 lab=HSP}
C {lab_pin.sym} 320 810 0 0 {name=l32 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 640 780 0 0 {name=C3 model=cap_cmim w=5e-6 l=5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 640 750 0 0 {name=l33 lab=CM}
C {lab_pin.sym} 640 810 0 0 {name=l34 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 960 780 0 0 {name=C4 model=cap_cmim w=5e-6 l=5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 960 750 0 0 {name=l35 lab=HSN}
C {lab_pin.sym} 960 810 0 0 {name=l36 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1280 780 0 0 {name=C5 model=cap_cmim w=5e-6 l=5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1280 750 0 0 {name=l37 lab=FSN}
C {lab_pin.sym} 1280 810 0 0 {name=l38 lab=VSS}
T {Multi-finger MOS: drains on inner strips 0.38u long, sources on the two outer strips 0.34u and the other inner ones} -600 -120 0 0 0.2 0.2 {}
