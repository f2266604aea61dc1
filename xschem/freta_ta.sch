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
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 200 0 0 0 {name=x1 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 140 -20 0 0 {name=l1 lab=STARTP}
C {lab_pin.sym} 140 20 0 0 {name=l2 lab=LATCHAB}
C {lab_pin.sym} 260 0 0 0 {name=l3 lab=LATCHA}
T {latch A} 160 40 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 460 0 0 0 {name=x2 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 400 -20 0 0 {name=l4 lab=DELN}
C {lab_pin.sym} 400 20 0 0 {name=l5 lab=LATCHA}
C {lab_pin.sym} 520 0 0 0 {name=l6 lab=LATCHAB}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 720 0 0 0 {name=x3 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 660 -20 0 0 {name=l7 lab=STARTN}
C {lab_pin.sym} 660 20 0 0 {name=l8 lab=LATCHBB}
C {lab_pin.sym} 780 0 0 0 {name=l9 lab=LATCHB}
T {latch B} 680 40 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 980 0 0 0 {name=x4 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 920 -20 0 0 {name=l10 lab=DELP}
C {lab_pin.sym} 920 20 0 0 {name=l11 lab=LATCHB}
C {lab_pin.sym} 1040 0 0 0 {name=l12 lab=LATCHBB}
C {sg13g2_pr/cap_cmim.sym} 1240 0 0 0 {name=C1 model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1240 -30 0 0 {name=l13 lab=LATCHA}
C {lab_pin.sym} 1240 30 0 0 {name=l14 lab=VSS}
T {about 96 fF per latch node, sets tau} 1260 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 0 0 0 {name=C2 model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 -30 0 0 {name=l15 lab=LATCHAB}
C {lab_pin.sym} 1500 30 0 0 {name=l16 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 200 220 0 0 {name=C3 model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 190 0 0 {name=l17 lab=LATCHB}
C {lab_pin.sym} 200 250 0 0 {name=l18 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 460 220 0 0 {name=C4 model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 460 190 0 0 {name=l19 lab=LATCHBB}
C {lab_pin.sym} 460 250 0 0 {name=l20 lab=VSS}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 720 220 0 0 {name=x5 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 680 220 0 0 {name=l21 lab=LATCHA}
C {lab_pin.sym} 760 220 0 0 {name=l22 lab=OUTPB}
T {output buffers} 680 260 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_2.sym} 980 220 0 0 {name=x6 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 940 220 0 0 {name=l23 lab=OUTPB}
C {lab_pin.sym} 1020 220 0 0 {name=l24 lab=OUTP}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1240 220 0 0 {name=x7 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1200 220 0 0 {name=l25 lab=LATCHB}
C {lab_pin.sym} 1280 220 0 0 {name=l26 lab=OUTNB}
C {sg13g2_stdcells/sg13g2_buf_2.sym} 1500 220 0 0 {name=x8 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1460 220 0 0 {name=l27 lab=OUTNB}
C {lab_pin.sym} 1540 220 0 0 {name=l28 lab=OUTN}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 200 440 0 0 {name=x9 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 160 440 0 0 {name=l29 lab=LATCHAB}
C {lab_pin.sym} 240 440 0 0 {name=l30 lab=DUMMYA}
T {load balance} 160 480 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 460 440 0 0 {name=x10 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 420 440 0 0 {name=l31 lab=LATCHBB}
C {lab_pin.sym} 500 440 0 0 {name=l32 lab=DUMMYB}
