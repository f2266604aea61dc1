v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -600 40 0 0 {name=p2 lab=VSS}
C {ipin.sym} -600 80 0 0 {name=p3 lab=DIS}
C {ipin.sym} -600 120 0 0 {name=p4 lab=DISB}
C {iopin.sym} -600 160 0 0 {name=p5 lab=VS}
C {opin.sym} -600 200 0 0 {name=p6 lab=TRIP}
C {ipin.sym} -600 240 0 0 {name=p7 lab=CLR}
C {sg13g2_pr/cap_cmim.sym} 200 0 0 0 {name=C1 model=cap_cmim w=5.77e-6 l=5.77e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 -30 0 0 {name=l1 lab=VS}
C {lab_pin.sym} 200 30 0 0 {name=l2 lab=VSS}
T {C_S, 50 fF} 220 40 0 0 0.2 0.2 {}
C {nmos_lv.sym} 460 0 0 0 {name=M1 w=1.5u l=0.13u ng=1 m=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 -30 0 0 {name=l3 lab=VS}
C {lab_pin.sym} 440 0 0 0 {name=l4 lab=GATE}
C {lab_pin.sym} 480 30 0 0 {name=l5 lab=VSS}
C {lab_pin.sym} 480 0 0 0 {name=l6 lab=VSS}
T {1.5u gives about 35 ps half span at tt} 500 40 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 720 0 0 0 {name=x1 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 680 0 0 0 {name=l7 lab=DIS}
C {lab_pin.sym} 760 0 0 0 {name=l8 lab=GATEB}
T {gate driver} 680 40 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 980 0 0 0 {name=x2 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 940 0 0 0 {name=l9 lab=GATEB}
C {lab_pin.sym} 1020 0 0 0 {name=l10 lab=GATE}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1240 0 0 0 {name=x3 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1200 0 0 0 {name=l11 lab=DIS}
C {lab_pin.sym} 1280 0 0 0 {name=l12 lab=ARM}
T {Arms the NOR from DIS itself. inv_1 sets the arming edge near the gate edge, which places the knee. DISB is not used, because a DIS to DISB skew of 20 ps from the clock generator turned the compression expansive.} 1200 40 0 0 0.2 0.2 {}
C {pmos_lv.sym} 200 220 0 0 {name=M2 w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 250 0 0 {name=l15 lab=NOR}
C {lab_pin.sym} 180 220 0 0 {name=l16 lab=ARM}
C {lab_pin.sym} 220 190 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 220 220 0 0 {name=l18 lab=VDD}
T {comparator NOR} 240 260 0 0 0.2 0.2 {}
C {pmos_lv.sym} 460 220 0 0 {name=M3 w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 250 0 0 {name=l19 lab=TRIPB}
C {lab_pin.sym} 440 220 0 0 {name=l20 lab=VS}
C {lab_pin.sym} 480 190 0 0 {name=l21 lab=NOR}
C {lab_pin.sym} 480 220 0 0 {name=l22 lab=VDD}
T {weak pull-up puts V_M low} 500 260 0 0 0.2 0.2 {}
C {nmos_lv.sym} 720 220 0 0 {name=M4 w=2u l=0.13u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 190 0 0 {name=l23 lab=TRIPB}
C {lab_pin.sym} 700 220 0 0 {name=l24 lab=VS}
C {lab_pin.sym} 740 250 0 0 {name=l25 lab=VSS}
C {lab_pin.sym} 740 220 0 0 {name=l26 lab=VSS}
C {nmos_lv.sym} 980 220 0 0 {name=M5 w=2u l=0.13u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 190 0 0 {name=l27 lab=TRIPB}
C {lab_pin.sym} 960 220 0 0 {name=l28 lab=ARM}
C {lab_pin.sym} 1000 250 0 0 {name=l29 lab=VSS}
C {lab_pin.sym} 1000 220 0 0 {name=l30 lab=VSS}
C {sg13g2_stdcells/sg13g2_buf_2.sym} 1240 220 0 0 {name=x5 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1200 220 0 0 {name=l31 lab=TRIPB}
C {lab_pin.sym} 1280 220 0 0 {name=l32 lab=SET}
T {comparator buffer} 1200 260 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 200 440 0 0 {name=x6 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 140 420 0 0 {name=l33 lab=SET}
C {lab_pin.sym} 140 460 0 0 {name=l34 lab=HOLD}
C {lab_pin.sym} 260 440 0 0 {name=l35 lab=HELDB}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 460 440 0 0 {name=x7 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 400 420 0 0 {name=l36 lab=CLR}
C {lab_pin.sym} 400 460 0 0 {name=l37 lab=HELDB}
C {lab_pin.sym} 520 440 0 0 {name=l38 lab=HOLD}
T {Set-only trip latch. DIS falls before the outputs and REF at ss_cold, so the trip is held here and cleared by REF, which comes after the latest output edge at every corner.} 140 480 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 720 440 0 0 {name=x8 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 680 440 0 0 {name=l39 lab=HELDB}
C {lab_pin.sym} 760 440 0 0 {name=l40 lab=TRIP}
T {output buffer} 680 480 0 0 0.2 0.2 {}
