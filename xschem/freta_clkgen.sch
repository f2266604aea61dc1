v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -600 40 0 0 {name=p2 lab=VSS}
C {ipin.sym} -600 80 0 0 {name=p3 lab=CLK}
C {opin.sym} -600 120 0 0 {name=p4 lab=TRK}
C {opin.sym} -600 160 0 0 {name=p5 lab=DIS}
C {opin.sym} -600 200 0 0 {name=p6 lab=DISB}
C {opin.sym} -600 240 0 0 {name=p7 lab=REF}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 0 0 0 {name=XCLKB VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} -40 0 0 0 {name=l1 lab=CLK}
C {lab_pin.sym} 40 0 0 0 {name=l2 lab=CLKB}
T {clock complement} -60 60 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2_2.sym} 320 0 0 0 {name=XTRK0 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 260 -20 0 0 {name=l3 lab=CLKB}
C {lab_pin.sym} 260 20 0 0 {name=l4 lab=DISC}
C {lab_pin.sym} 380 0 0 0 {name=l5 lab=TRK0}
T {TRK waits for DIS low} 260 60 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 640 0 0 0 {name=XTRK1 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 600 0 0 0 {name=l6 lab=TRK0}
C {lab_pin.sym} 680 0 0 0 {name=l7 lab=TRK0B}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 960 0 0 0 {name=XTRK2 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 920 0 0 0 {name=l8 lab=TRK0B}
C {lab_pin.sym} 1000 0 0 0 {name=l9 lab=TRK}
T {TRK: two boots, two tap switches} 900 60 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2_2.sym} 1280 0 0 0 {name=XDIS0 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1220 -20 0 0 {name=l10 lab=CLK}
C {lab_pin.sym} 1220 20 0 0 {name=l11 lab=TRKC}
C {lab_pin.sym} 1340 0 0 0 {name=l12 lab=DIS0}
T {DIS waits for TRK low} 1220 60 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1600 0 0 0 {name=XTRKC VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1560 0 0 0 {name=l13 lab=TRK0B}
C {lab_pin.sym} 1640 0 0 0 {name=l14 lab=TRKC}
T {light copies of TRK and DIS close the loop about 40 ps sooner} 1540 60 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 260 0 0 {name=XDISC VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} -40 260 0 0 {name=l15 lab=DIS0B}
C {lab_pin.sym} 40 260 0 0 {name=l16 lab=DISC}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 320 260 0 0 {name=XDIS1 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 280 260 0 0 {name=l17 lab=DIS0}
C {lab_pin.sym} 360 260 0 0 {name=l18 lab=DIS0B}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 640 260 0 0 {name=XDIS2 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 600 260 0 0 {name=l19 lab=DIS0B}
C {lab_pin.sym} 680 260 0 0 {name=l20 lab=DIS}
T {DIS: two discharge cells} 580 320 0 0 0.2 0.2 {}
C {nmos_lv.sym} 960 260 0 0 {name=MSKEWN w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 230 0 0 {name=l21 lab=DIS0}
C {lab_pin.sym} 940 260 0 0 {name=l22 lab=VDD}
C {lab_pin.sym} 980 290 0 0 {name=l23 lab=DIS0D}
C {lab_pin.sym} 980 260 0 0 {name=l24 lab=VSS}
T {pass gate in place of XDIS1, so DISB has the same stage count as DIS} 900 320 0 0 0.2 0.2 {}
C {pmos_lv.sym} 1280 260 0 0 {name=MSKEWP w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 230 0 0 {name=l25 lab=DIS0}
C {lab_pin.sym} 1260 260 0 0 {name=l26 lab=VSS}
C {lab_pin.sym} 1300 290 0 0 {name=l27 lab=DIS0D}
C {lab_pin.sym} 1300 260 0 0 {name=l28 lab=VDD}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 1600 260 0 0 {name=XDISB VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1560 260 0 0 {name=l29 lab=DIS0D}
C {lab_pin.sym} 1640 260 0 0 {name=l30 lab=DISB}
C {pmos_lv.sym} 0 520 0 0 {name=MRAMP w=2u l=0.13u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 490 0 0 {name=l31 lab=VDD}
C {lab_pin.sym} -20 520 0 0 {name=l32 lab=DIS0B}
C {lab_pin.sym} 20 550 0 0 {name=l33 lab=RTOP}
C {lab_pin.sym} 20 520 0 0 {name=l34 lab=VDD}
T {A switch, not a kit inverter, feeds RREF: inv_1 sagged 0.3 V under its current at ss_cold.} -60 580 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 320 520 0 0 {name=RREF w=1e-6 l=24e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 490 0 0 {name=l35 lab=RTOP}
C {lab_pin.sym} 320 550 0 0 {name=l36 lab=RAMP}
T {24u: REF 1.1 ns after DIS at tt, 1.52 ns at ss_cold, 0.85 ns at ff_hot} 260 580 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 640 520 0 0 {name=CREF model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 640 490 0 0 {name=l37 lab=RAMP}
C {lab_pin.sym} 640 550 0 0 {name=l38 lab=VSS}
T {150f ramp} 580 580 0 0 0.2 0.2 {}
C {nmos_lv.sym} 960 520 0 0 {name=MRESET w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 490 0 0 {name=l39 lab=RAMP}
C {lab_pin.sym} 940 520 0 0 {name=l40 lab=DISB}
C {lab_pin.sym} 980 550 0 0 {name=l41 lab=VSS}
C {lab_pin.sym} 980 520 0 0 {name=l42 lab=VSS}
T {empties CREF while DIS is low} 900 580 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1280 520 0 0 {name=XREF1 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1240 520 0 0 {name=l43 lab=RAMP}
C {lab_pin.sym} 1320 520 0 0 {name=l44 lab=RAMPB}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1600 520 0 0 {name=XREF2 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1560 520 0 0 {name=l45 lab=RAMPB}
C {lab_pin.sym} 1640 520 0 0 {name=l46 lab=RAMPD}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 0 780 0 0 {name=XREF3 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} -60 760 0 0 {name=l47 lab=RAMPD}
C {lab_pin.sym} -60 800 0 0 {name=l48 lab=DIS}
C {lab_pin.sym} 60 780 0 0 {name=l49 lab=REFB}
T {REF falls with DIS} -60 840 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 320 780 0 0 {name=XREF4 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 280 780 0 0 {name=l50 lab=REFB}
C {lab_pin.sym} 360 780 0 0 {name=l51 lab=REF}
