Freta checker: whole decisions of the calibration sequence, zero-signal residue and one-step decisions

* CORNER
* Edges as the whole circuit gives them, in the PWL sources ahead of the TA's sg13g2_buf_2: tdel is
* the mean output time after CLK less the buffer, tout the output pulse width, and tlate the latest
* edge seen (+1.5 FS at code 16). They come from whole-circuit runs with FORCE (tt at code 2, ss_cold
* and ff_hot at code 16 from a supply ramp). tfs is T(+FS) near the optimum code, and one code step is
* that much of [T(+FS) - T(-FS)] - 2[T(+HS) - T(-HS)] per set of six conversions: 0.45 ps at tt,
* half of it at ff_hot, and at ss_cold the ff_hot figure scaled by the converter's time scale (2.1).
.param slow={vdd < 1.17} fast={vdd > 1.23}
.param tdel={slow ? 4.09n : (fast ? 3.06n : 3.41n)}
.param tout={slow ? 1.26n : (fast ? 1.6n : 1.53n)}
.param tlate={slow ? 4.435n : (fast ? 3.209n : 3.62n)}
.param tfs={slow ? 95p : (fast ? 45p : 90p)}
.param step={slow ? 0.47p : (fast ? 0.225p : 0.45p)}

* DECISIONS
* b: M = 2, one step compressive; c: M = 2, one step expansive; d: M = 8, no signal. The M = 2
* residue with no signal is the mean of b and c. Each block of twelve conversions follows the search
* logic's plan on bridge pair 0: +FS -HS -HS, -FS +HS +HS, +HS +HS -FS, -HS -HS +FS, with the
* signs swapped in odd blocks.
.param sig_b=1 sig_c=-1 sig_d=0
.param ths_b={tfs/2 + sig_b*step/4} ths_c={tfs/2 + sig_c*step/4} ths_d={tfs/2 + sig_d*step/4}

* SUPPLY, BIAS AND CLOCK
* The supply ramps with uic because the clock generator's loop has no operating point at ss_cold.
vdd vdd 0 pwl(0 0 5n {vdd})
iref vdd iref {iref}
xbias vdd 0 iref vbn vbp vbni vbpi freta_bias
vclk clks 0 pulse(0 {vdd} 8n 50p 50p 1.95n 4n)
rclk clks clk 50
xclk vdd 0 clk trk dis disb ref freta_clkgen
* two boots and two tap switches on TRK, a discharge cell on DIS and DISB
ctrk trk 0 40f
* the corner's figures, for the control section
vpstep pstep 0 {step*1e12}
vplate plate 0 {tlate*1e9}
cdis dis 0 30f
cdisb disb 0 30f

* OUTPUT EDGES FROM THE TA
voutp outpsrc 0 pwl(0 0
+ {8.0n+tdel+0.5*0} 0 {8.0n+tdel+30p+0.5*0} {vdd} {8.0n+tdel+tout} {vdd} {8.0n+tdel+tout+30p} 0
+ {12.0n+tdel+0.5*0} 0 {12.0n+tdel+30p+0.5*0} {vdd} {12.0n+tdel+tout} {vdd} {12.0n+tdel+tout+30p} 0
+ {16.0n+tdel+0.5*0} 0 {16.0n+tdel+30p+0.5*0} {vdd} {16.0n+tdel+tout} {vdd} {16.0n+tdel+tout+30p} 0
+ {20.0n+tdel+0.5*0} 0 {20.0n+tdel+30p+0.5*0} {vdd} {20.0n+tdel+tout} {vdd} {20.0n+tdel+tout+30p} 0
+ {24.0n+tdel+0.5*0} 0 {24.0n+tdel+30p+0.5*0} {vdd} {24.0n+tdel+tout} {vdd} {24.0n+tdel+tout+30p} 0
+ {28.0n+tdel+0.5*0} 0 {28.0n+tdel+30p+0.5*0} {vdd} {28.0n+tdel+tout} {vdd} {28.0n+tdel+tout+30p} 0
+ {32.0n+tdel+0.5*0} 0 {32.0n+tdel+30p+0.5*0} {vdd} {32.0n+tdel+tout} {vdd} {32.0n+tdel+tout+30p} 0
+ {36.0n+tdel+0.5*0} 0 {36.0n+tdel+30p+0.5*0} {vdd} {36.0n+tdel+tout} {vdd} {36.0n+tdel+tout+30p} 0
+ {40.0n+tdel+0.5*tfs} 0 {40.0n+tdel+30p+0.5*tfs} {vdd} {40.0n+tdel+tout} {vdd} {40.0n+tdel+tout+30p} 0
+ {44.0n+tdel+0.5*(-ths_b)} 0 {44.0n+tdel+30p+0.5*(-ths_b)} {vdd} {44.0n+tdel+tout} {vdd} {44.0n+tdel+tout+30p} 0
+ {48.0n+tdel+0.5*(-ths_b)} 0 {48.0n+tdel+30p+0.5*(-ths_b)} {vdd} {48.0n+tdel+tout} {vdd} {48.0n+tdel+tout+30p} 0
+ {52.0n+tdel+0.5*(-tfs)} 0 {52.0n+tdel+30p+0.5*(-tfs)} {vdd} {52.0n+tdel+tout} {vdd} {52.0n+tdel+tout+30p} 0
+ {56.0n+tdel+0.5*ths_b} 0 {56.0n+tdel+30p+0.5*ths_b} {vdd} {56.0n+tdel+tout} {vdd} {56.0n+tdel+tout+30p} 0
+ {60.0n+tdel+0.5*ths_b} 0 {60.0n+tdel+30p+0.5*ths_b} {vdd} {60.0n+tdel+tout} {vdd} {60.0n+tdel+tout+30p} 0
+ {64.0n+tdel+0.5*ths_b} 0 {64.0n+tdel+30p+0.5*ths_b} {vdd} {64.0n+tdel+tout} {vdd} {64.0n+tdel+tout+30p} 0
+ {68.0n+tdel+0.5*ths_b} 0 {68.0n+tdel+30p+0.5*ths_b} {vdd} {68.0n+tdel+tout} {vdd} {68.0n+tdel+tout+30p} 0
+ {72.0n+tdel+0.5*(-tfs)} 0 {72.0n+tdel+30p+0.5*(-tfs)} {vdd} {72.0n+tdel+tout} {vdd} {72.0n+tdel+tout+30p} 0
+ {76.0n+tdel+0.5*(-ths_b)} 0 {76.0n+tdel+30p+0.5*(-ths_b)} {vdd} {76.0n+tdel+tout} {vdd} {76.0n+tdel+tout+30p} 0
+ {80.0n+tdel+0.5*(-ths_b)} 0 {80.0n+tdel+30p+0.5*(-ths_b)} {vdd} {80.0n+tdel+tout} {vdd} {80.0n+tdel+tout+30p} 0
+ {84.0n+tdel+0.5*tfs} 0 {84.0n+tdel+30p+0.5*tfs} {vdd} {84.0n+tdel+tout} {vdd} {84.0n+tdel+tout+30p} 0
+ {88.0n+tdel+0.5*0} 0 {88.0n+tdel+30p+0.5*0} {vdd} {88.0n+tdel+tout} {vdd} {88.0n+tdel+tout+30p} 0
+ {92.0n+tdel+0.5*0} 0 {92.0n+tdel+30p+0.5*0} {vdd} {92.0n+tdel+tout} {vdd} {92.0n+tdel+tout+30p} 0
+ {96.0n+tdel+0.5*0} 0 {96.0n+tdel+30p+0.5*0} {vdd} {96.0n+tdel+tout} {vdd} {96.0n+tdel+tout+30p} 0
+ {100.0n+tdel+0.5*tfs} 0 {100.0n+tdel+30p+0.5*tfs} {vdd} {100.0n+tdel+tout} {vdd} {100.0n+tdel+tout+30p} 0
+ {104.0n+tdel+0.5*(-ths_c)} 0 {104.0n+tdel+30p+0.5*(-ths_c)} {vdd} {104.0n+tdel+tout} {vdd} {104.0n+tdel+tout+30p} 0
+ {108.0n+tdel+0.5*(-ths_c)} 0 {108.0n+tdel+30p+0.5*(-ths_c)} {vdd} {108.0n+tdel+tout} {vdd} {108.0n+tdel+tout+30p} 0
+ {112.0n+tdel+0.5*(-tfs)} 0 {112.0n+tdel+30p+0.5*(-tfs)} {vdd} {112.0n+tdel+tout} {vdd} {112.0n+tdel+tout+30p} 0
+ {116.0n+tdel+0.5*ths_c} 0 {116.0n+tdel+30p+0.5*ths_c} {vdd} {116.0n+tdel+tout} {vdd} {116.0n+tdel+tout+30p} 0
+ {120.0n+tdel+0.5*ths_c} 0 {120.0n+tdel+30p+0.5*ths_c} {vdd} {120.0n+tdel+tout} {vdd} {120.0n+tdel+tout+30p} 0
+ {124.0n+tdel+0.5*ths_c} 0 {124.0n+tdel+30p+0.5*ths_c} {vdd} {124.0n+tdel+tout} {vdd} {124.0n+tdel+tout+30p} 0
+ {128.0n+tdel+0.5*ths_c} 0 {128.0n+tdel+30p+0.5*ths_c} {vdd} {128.0n+tdel+tout} {vdd} {128.0n+tdel+tout+30p} 0
+ {132.0n+tdel+0.5*(-tfs)} 0 {132.0n+tdel+30p+0.5*(-tfs)} {vdd} {132.0n+tdel+tout} {vdd} {132.0n+tdel+tout+30p} 0
+ {136.0n+tdel+0.5*(-ths_c)} 0 {136.0n+tdel+30p+0.5*(-ths_c)} {vdd} {136.0n+tdel+tout} {vdd} {136.0n+tdel+tout+30p} 0
+ {140.0n+tdel+0.5*(-ths_c)} 0 {140.0n+tdel+30p+0.5*(-ths_c)} {vdd} {140.0n+tdel+tout} {vdd} {140.0n+tdel+tout+30p} 0
+ {144.0n+tdel+0.5*tfs} 0 {144.0n+tdel+30p+0.5*tfs} {vdd} {144.0n+tdel+tout} {vdd} {144.0n+tdel+tout+30p} 0
+ {148.0n+tdel+0.5*0} 0 {148.0n+tdel+30p+0.5*0} {vdd} {148.0n+tdel+tout} {vdd} {148.0n+tdel+tout+30p} 0
+ {152.0n+tdel+0.5*0} 0 {152.0n+tdel+30p+0.5*0} {vdd} {152.0n+tdel+tout} {vdd} {152.0n+tdel+tout+30p} 0
+ {156.0n+tdel+0.5*0} 0 {156.0n+tdel+30p+0.5*0} {vdd} {156.0n+tdel+tout} {vdd} {156.0n+tdel+tout+30p} 0
+ {160.0n+tdel+0.5*tfs} 0 {160.0n+tdel+30p+0.5*tfs} {vdd} {160.0n+tdel+tout} {vdd} {160.0n+tdel+tout+30p} 0
+ {164.0n+tdel+0.5*(-ths_d)} 0 {164.0n+tdel+30p+0.5*(-ths_d)} {vdd} {164.0n+tdel+tout} {vdd} {164.0n+tdel+tout+30p} 0
+ {168.0n+tdel+0.5*(-ths_d)} 0 {168.0n+tdel+30p+0.5*(-ths_d)} {vdd} {168.0n+tdel+tout} {vdd} {168.0n+tdel+tout+30p} 0
+ {172.0n+tdel+0.5*(-tfs)} 0 {172.0n+tdel+30p+0.5*(-tfs)} {vdd} {172.0n+tdel+tout} {vdd} {172.0n+tdel+tout+30p} 0
+ {176.0n+tdel+0.5*ths_d} 0 {176.0n+tdel+30p+0.5*ths_d} {vdd} {176.0n+tdel+tout} {vdd} {176.0n+tdel+tout+30p} 0
+ {180.0n+tdel+0.5*ths_d} 0 {180.0n+tdel+30p+0.5*ths_d} {vdd} {180.0n+tdel+tout} {vdd} {180.0n+tdel+tout+30p} 0
+ {184.0n+tdel+0.5*ths_d} 0 {184.0n+tdel+30p+0.5*ths_d} {vdd} {184.0n+tdel+tout} {vdd} {184.0n+tdel+tout+30p} 0
+ {188.0n+tdel+0.5*ths_d} 0 {188.0n+tdel+30p+0.5*ths_d} {vdd} {188.0n+tdel+tout} {vdd} {188.0n+tdel+tout+30p} 0
+ {192.0n+tdel+0.5*(-tfs)} 0 {192.0n+tdel+30p+0.5*(-tfs)} {vdd} {192.0n+tdel+tout} {vdd} {192.0n+tdel+tout+30p} 0
+ {196.0n+tdel+0.5*(-ths_d)} 0 {196.0n+tdel+30p+0.5*(-ths_d)} {vdd} {196.0n+tdel+tout} {vdd} {196.0n+tdel+tout+30p} 0
+ {200.0n+tdel+0.5*(-ths_d)} 0 {200.0n+tdel+30p+0.5*(-ths_d)} {vdd} {200.0n+tdel+tout} {vdd} {200.0n+tdel+tout+30p} 0
+ {204.0n+tdel+0.5*tfs} 0 {204.0n+tdel+30p+0.5*tfs} {vdd} {204.0n+tdel+tout} {vdd} {204.0n+tdel+tout+30p} 0
+ {208.0n+tdel+0.5*(-tfs)} 0 {208.0n+tdel+30p+0.5*(-tfs)} {vdd} {208.0n+tdel+tout} {vdd} {208.0n+tdel+tout+30p} 0
+ {212.0n+tdel+0.5*ths_d} 0 {212.0n+tdel+30p+0.5*ths_d} {vdd} {212.0n+tdel+tout} {vdd} {212.0n+tdel+tout+30p} 0
+ {216.0n+tdel+0.5*ths_d} 0 {216.0n+tdel+30p+0.5*ths_d} {vdd} {216.0n+tdel+tout} {vdd} {216.0n+tdel+tout+30p} 0
+ {220.0n+tdel+0.5*tfs} 0 {220.0n+tdel+30p+0.5*tfs} {vdd} {220.0n+tdel+tout} {vdd} {220.0n+tdel+tout+30p} 0
+ {224.0n+tdel+0.5*(-ths_d)} 0 {224.0n+tdel+30p+0.5*(-ths_d)} {vdd} {224.0n+tdel+tout} {vdd} {224.0n+tdel+tout+30p} 0
+ {228.0n+tdel+0.5*(-ths_d)} 0 {228.0n+tdel+30p+0.5*(-ths_d)} {vdd} {228.0n+tdel+tout} {vdd} {228.0n+tdel+tout+30p} 0
+ {232.0n+tdel+0.5*(-ths_d)} 0 {232.0n+tdel+30p+0.5*(-ths_d)} {vdd} {232.0n+tdel+tout} {vdd} {232.0n+tdel+tout+30p} 0
+ {236.0n+tdel+0.5*(-ths_d)} 0 {236.0n+tdel+30p+0.5*(-ths_d)} {vdd} {236.0n+tdel+tout} {vdd} {236.0n+tdel+tout+30p} 0
+ {240.0n+tdel+0.5*tfs} 0 {240.0n+tdel+30p+0.5*tfs} {vdd} {240.0n+tdel+tout} {vdd} {240.0n+tdel+tout+30p} 0
+ {244.0n+tdel+0.5*ths_d} 0 {244.0n+tdel+30p+0.5*ths_d} {vdd} {244.0n+tdel+tout} {vdd} {244.0n+tdel+tout+30p} 0
+ {248.0n+tdel+0.5*ths_d} 0 {248.0n+tdel+30p+0.5*ths_d} {vdd} {248.0n+tdel+tout} {vdd} {248.0n+tdel+tout+30p} 0
+ {252.0n+tdel+0.5*(-tfs)} 0 {252.0n+tdel+30p+0.5*(-tfs)} {vdd} {252.0n+tdel+tout} {vdd} {252.0n+tdel+tout+30p} 0
+ {256.0n+tdel+0.5*tfs} 0 {256.0n+tdel+30p+0.5*tfs} {vdd} {256.0n+tdel+tout} {vdd} {256.0n+tdel+tout+30p} 0
+ {260.0n+tdel+0.5*(-ths_d)} 0 {260.0n+tdel+30p+0.5*(-ths_d)} {vdd} {260.0n+tdel+tout} {vdd} {260.0n+tdel+tout+30p} 0
+ {264.0n+tdel+0.5*(-ths_d)} 0 {264.0n+tdel+30p+0.5*(-ths_d)} {vdd} {264.0n+tdel+tout} {vdd} {264.0n+tdel+tout+30p} 0
+ {268.0n+tdel+0.5*(-tfs)} 0 {268.0n+tdel+30p+0.5*(-tfs)} {vdd} {268.0n+tdel+tout} {vdd} {268.0n+tdel+tout+30p} 0
+ {272.0n+tdel+0.5*ths_d} 0 {272.0n+tdel+30p+0.5*ths_d} {vdd} {272.0n+tdel+tout} {vdd} {272.0n+tdel+tout+30p} 0
+ {276.0n+tdel+0.5*ths_d} 0 {276.0n+tdel+30p+0.5*ths_d} {vdd} {276.0n+tdel+tout} {vdd} {276.0n+tdel+tout+30p} 0
+ {280.0n+tdel+0.5*ths_d} 0 {280.0n+tdel+30p+0.5*ths_d} {vdd} {280.0n+tdel+tout} {vdd} {280.0n+tdel+tout+30p} 0
+ {284.0n+tdel+0.5*ths_d} 0 {284.0n+tdel+30p+0.5*ths_d} {vdd} {284.0n+tdel+tout} {vdd} {284.0n+tdel+tout+30p} 0
+ {288.0n+tdel+0.5*(-tfs)} 0 {288.0n+tdel+30p+0.5*(-tfs)} {vdd} {288.0n+tdel+tout} {vdd} {288.0n+tdel+tout+30p} 0
+ {292.0n+tdel+0.5*(-ths_d)} 0 {292.0n+tdel+30p+0.5*(-ths_d)} {vdd} {292.0n+tdel+tout} {vdd} {292.0n+tdel+tout+30p} 0
+ {296.0n+tdel+0.5*(-ths_d)} 0 {296.0n+tdel+30p+0.5*(-ths_d)} {vdd} {296.0n+tdel+tout} {vdd} {296.0n+tdel+tout+30p} 0
+ {300.0n+tdel+0.5*tfs} 0 {300.0n+tdel+30p+0.5*tfs} {vdd} {300.0n+tdel+tout} {vdd} {300.0n+tdel+tout+30p} 0
+ {304.0n+tdel+0.5*(-tfs)} 0 {304.0n+tdel+30p+0.5*(-tfs)} {vdd} {304.0n+tdel+tout} {vdd} {304.0n+tdel+tout+30p} 0
+ {308.0n+tdel+0.5*ths_d} 0 {308.0n+tdel+30p+0.5*ths_d} {vdd} {308.0n+tdel+tout} {vdd} {308.0n+tdel+tout+30p} 0
+ {312.0n+tdel+0.5*ths_d} 0 {312.0n+tdel+30p+0.5*ths_d} {vdd} {312.0n+tdel+tout} {vdd} {312.0n+tdel+tout+30p} 0
+ {316.0n+tdel+0.5*tfs} 0 {316.0n+tdel+30p+0.5*tfs} {vdd} {316.0n+tdel+tout} {vdd} {316.0n+tdel+tout+30p} 0
+ {320.0n+tdel+0.5*(-ths_d)} 0 {320.0n+tdel+30p+0.5*(-ths_d)} {vdd} {320.0n+tdel+tout} {vdd} {320.0n+tdel+tout+30p} 0
+ {324.0n+tdel+0.5*(-ths_d)} 0 {324.0n+tdel+30p+0.5*(-ths_d)} {vdd} {324.0n+tdel+tout} {vdd} {324.0n+tdel+tout+30p} 0
+ {328.0n+tdel+0.5*(-ths_d)} 0 {328.0n+tdel+30p+0.5*(-ths_d)} {vdd} {328.0n+tdel+tout} {vdd} {328.0n+tdel+tout+30p} 0
+ {332.0n+tdel+0.5*(-ths_d)} 0 {332.0n+tdel+30p+0.5*(-ths_d)} {vdd} {332.0n+tdel+tout} {vdd} {332.0n+tdel+tout+30p} 0
+ {336.0n+tdel+0.5*tfs} 0 {336.0n+tdel+30p+0.5*tfs} {vdd} {336.0n+tdel+tout} {vdd} {336.0n+tdel+tout+30p} 0
+ {340.0n+tdel+0.5*ths_d} 0 {340.0n+tdel+30p+0.5*ths_d} {vdd} {340.0n+tdel+tout} {vdd} {340.0n+tdel+tout+30p} 0
+ {344.0n+tdel+0.5*ths_d} 0 {344.0n+tdel+30p+0.5*ths_d} {vdd} {344.0n+tdel+tout} {vdd} {344.0n+tdel+tout+30p} 0
+ {348.0n+tdel+0.5*(-tfs)} 0 {348.0n+tdel+30p+0.5*(-tfs)} {vdd} {348.0n+tdel+tout} {vdd} {348.0n+tdel+tout+30p} 0
+ {352.0n+tdel+0.5*0} 0 {352.0n+tdel+30p+0.5*0} {vdd} {352.0n+tdel+tout} {vdd} {352.0n+tdel+tout+30p} 0
+ {356.0n+tdel+0.5*0} 0 {356.0n+tdel+30p+0.5*0} {vdd} {356.0n+tdel+tout} {vdd} {356.0n+tdel+tout+30p} 0)
voutn outnsrc 0 pwl(0 0
+ {8.0n+tdel-0.5*0} 0 {8.0n+tdel+30p-0.5*0} {vdd} {8.0n+tdel+tout} {vdd} {8.0n+tdel+tout+30p} 0
+ {12.0n+tdel-0.5*0} 0 {12.0n+tdel+30p-0.5*0} {vdd} {12.0n+tdel+tout} {vdd} {12.0n+tdel+tout+30p} 0
+ {16.0n+tdel-0.5*0} 0 {16.0n+tdel+30p-0.5*0} {vdd} {16.0n+tdel+tout} {vdd} {16.0n+tdel+tout+30p} 0
+ {20.0n+tdel-0.5*0} 0 {20.0n+tdel+30p-0.5*0} {vdd} {20.0n+tdel+tout} {vdd} {20.0n+tdel+tout+30p} 0
+ {24.0n+tdel-0.5*0} 0 {24.0n+tdel+30p-0.5*0} {vdd} {24.0n+tdel+tout} {vdd} {24.0n+tdel+tout+30p} 0
+ {28.0n+tdel-0.5*0} 0 {28.0n+tdel+30p-0.5*0} {vdd} {28.0n+tdel+tout} {vdd} {28.0n+tdel+tout+30p} 0
+ {32.0n+tdel-0.5*0} 0 {32.0n+tdel+30p-0.5*0} {vdd} {32.0n+tdel+tout} {vdd} {32.0n+tdel+tout+30p} 0
+ {36.0n+tdel-0.5*0} 0 {36.0n+tdel+30p-0.5*0} {vdd} {36.0n+tdel+tout} {vdd} {36.0n+tdel+tout+30p} 0
+ {40.0n+tdel-0.5*tfs} 0 {40.0n+tdel+30p-0.5*tfs} {vdd} {40.0n+tdel+tout} {vdd} {40.0n+tdel+tout+30p} 0
+ {44.0n+tdel-0.5*(-ths_b)} 0 {44.0n+tdel+30p-0.5*(-ths_b)} {vdd} {44.0n+tdel+tout} {vdd} {44.0n+tdel+tout+30p} 0
+ {48.0n+tdel-0.5*(-ths_b)} 0 {48.0n+tdel+30p-0.5*(-ths_b)} {vdd} {48.0n+tdel+tout} {vdd} {48.0n+tdel+tout+30p} 0
+ {52.0n+tdel-0.5*(-tfs)} 0 {52.0n+tdel+30p-0.5*(-tfs)} {vdd} {52.0n+tdel+tout} {vdd} {52.0n+tdel+tout+30p} 0
+ {56.0n+tdel-0.5*ths_b} 0 {56.0n+tdel+30p-0.5*ths_b} {vdd} {56.0n+tdel+tout} {vdd} {56.0n+tdel+tout+30p} 0
+ {60.0n+tdel-0.5*ths_b} 0 {60.0n+tdel+30p-0.5*ths_b} {vdd} {60.0n+tdel+tout} {vdd} {60.0n+tdel+tout+30p} 0
+ {64.0n+tdel-0.5*ths_b} 0 {64.0n+tdel+30p-0.5*ths_b} {vdd} {64.0n+tdel+tout} {vdd} {64.0n+tdel+tout+30p} 0
+ {68.0n+tdel-0.5*ths_b} 0 {68.0n+tdel+30p-0.5*ths_b} {vdd} {68.0n+tdel+tout} {vdd} {68.0n+tdel+tout+30p} 0
+ {72.0n+tdel-0.5*(-tfs)} 0 {72.0n+tdel+30p-0.5*(-tfs)} {vdd} {72.0n+tdel+tout} {vdd} {72.0n+tdel+tout+30p} 0
+ {76.0n+tdel-0.5*(-ths_b)} 0 {76.0n+tdel+30p-0.5*(-ths_b)} {vdd} {76.0n+tdel+tout} {vdd} {76.0n+tdel+tout+30p} 0
+ {80.0n+tdel-0.5*(-ths_b)} 0 {80.0n+tdel+30p-0.5*(-ths_b)} {vdd} {80.0n+tdel+tout} {vdd} {80.0n+tdel+tout+30p} 0
+ {84.0n+tdel-0.5*tfs} 0 {84.0n+tdel+30p-0.5*tfs} {vdd} {84.0n+tdel+tout} {vdd} {84.0n+tdel+tout+30p} 0
+ {88.0n+tdel-0.5*0} 0 {88.0n+tdel+30p-0.5*0} {vdd} {88.0n+tdel+tout} {vdd} {88.0n+tdel+tout+30p} 0
+ {92.0n+tdel-0.5*0} 0 {92.0n+tdel+30p-0.5*0} {vdd} {92.0n+tdel+tout} {vdd} {92.0n+tdel+tout+30p} 0
+ {96.0n+tdel-0.5*0} 0 {96.0n+tdel+30p-0.5*0} {vdd} {96.0n+tdel+tout} {vdd} {96.0n+tdel+tout+30p} 0
+ {100.0n+tdel-0.5*tfs} 0 {100.0n+tdel+30p-0.5*tfs} {vdd} {100.0n+tdel+tout} {vdd} {100.0n+tdel+tout+30p} 0
+ {104.0n+tdel-0.5*(-ths_c)} 0 {104.0n+tdel+30p-0.5*(-ths_c)} {vdd} {104.0n+tdel+tout} {vdd} {104.0n+tdel+tout+30p} 0
+ {108.0n+tdel-0.5*(-ths_c)} 0 {108.0n+tdel+30p-0.5*(-ths_c)} {vdd} {108.0n+tdel+tout} {vdd} {108.0n+tdel+tout+30p} 0
+ {112.0n+tdel-0.5*(-tfs)} 0 {112.0n+tdel+30p-0.5*(-tfs)} {vdd} {112.0n+tdel+tout} {vdd} {112.0n+tdel+tout+30p} 0
+ {116.0n+tdel-0.5*ths_c} 0 {116.0n+tdel+30p-0.5*ths_c} {vdd} {116.0n+tdel+tout} {vdd} {116.0n+tdel+tout+30p} 0
+ {120.0n+tdel-0.5*ths_c} 0 {120.0n+tdel+30p-0.5*ths_c} {vdd} {120.0n+tdel+tout} {vdd} {120.0n+tdel+tout+30p} 0
+ {124.0n+tdel-0.5*ths_c} 0 {124.0n+tdel+30p-0.5*ths_c} {vdd} {124.0n+tdel+tout} {vdd} {124.0n+tdel+tout+30p} 0
+ {128.0n+tdel-0.5*ths_c} 0 {128.0n+tdel+30p-0.5*ths_c} {vdd} {128.0n+tdel+tout} {vdd} {128.0n+tdel+tout+30p} 0
+ {132.0n+tdel-0.5*(-tfs)} 0 {132.0n+tdel+30p-0.5*(-tfs)} {vdd} {132.0n+tdel+tout} {vdd} {132.0n+tdel+tout+30p} 0
+ {136.0n+tdel-0.5*(-ths_c)} 0 {136.0n+tdel+30p-0.5*(-ths_c)} {vdd} {136.0n+tdel+tout} {vdd} {136.0n+tdel+tout+30p} 0
+ {140.0n+tdel-0.5*(-ths_c)} 0 {140.0n+tdel+30p-0.5*(-ths_c)} {vdd} {140.0n+tdel+tout} {vdd} {140.0n+tdel+tout+30p} 0
+ {144.0n+tdel-0.5*tfs} 0 {144.0n+tdel+30p-0.5*tfs} {vdd} {144.0n+tdel+tout} {vdd} {144.0n+tdel+tout+30p} 0
+ {148.0n+tdel-0.5*0} 0 {148.0n+tdel+30p-0.5*0} {vdd} {148.0n+tdel+tout} {vdd} {148.0n+tdel+tout+30p} 0
+ {152.0n+tdel-0.5*0} 0 {152.0n+tdel+30p-0.5*0} {vdd} {152.0n+tdel+tout} {vdd} {152.0n+tdel+tout+30p} 0
+ {156.0n+tdel-0.5*0} 0 {156.0n+tdel+30p-0.5*0} {vdd} {156.0n+tdel+tout} {vdd} {156.0n+tdel+tout+30p} 0
+ {160.0n+tdel-0.5*tfs} 0 {160.0n+tdel+30p-0.5*tfs} {vdd} {160.0n+tdel+tout} {vdd} {160.0n+tdel+tout+30p} 0
+ {164.0n+tdel-0.5*(-ths_d)} 0 {164.0n+tdel+30p-0.5*(-ths_d)} {vdd} {164.0n+tdel+tout} {vdd} {164.0n+tdel+tout+30p} 0
+ {168.0n+tdel-0.5*(-ths_d)} 0 {168.0n+tdel+30p-0.5*(-ths_d)} {vdd} {168.0n+tdel+tout} {vdd} {168.0n+tdel+tout+30p} 0
+ {172.0n+tdel-0.5*(-tfs)} 0 {172.0n+tdel+30p-0.5*(-tfs)} {vdd} {172.0n+tdel+tout} {vdd} {172.0n+tdel+tout+30p} 0
+ {176.0n+tdel-0.5*ths_d} 0 {176.0n+tdel+30p-0.5*ths_d} {vdd} {176.0n+tdel+tout} {vdd} {176.0n+tdel+tout+30p} 0
+ {180.0n+tdel-0.5*ths_d} 0 {180.0n+tdel+30p-0.5*ths_d} {vdd} {180.0n+tdel+tout} {vdd} {180.0n+tdel+tout+30p} 0
+ {184.0n+tdel-0.5*ths_d} 0 {184.0n+tdel+30p-0.5*ths_d} {vdd} {184.0n+tdel+tout} {vdd} {184.0n+tdel+tout+30p} 0
+ {188.0n+tdel-0.5*ths_d} 0 {188.0n+tdel+30p-0.5*ths_d} {vdd} {188.0n+tdel+tout} {vdd} {188.0n+tdel+tout+30p} 0
+ {192.0n+tdel-0.5*(-tfs)} 0 {192.0n+tdel+30p-0.5*(-tfs)} {vdd} {192.0n+tdel+tout} {vdd} {192.0n+tdel+tout+30p} 0
+ {196.0n+tdel-0.5*(-ths_d)} 0 {196.0n+tdel+30p-0.5*(-ths_d)} {vdd} {196.0n+tdel+tout} {vdd} {196.0n+tdel+tout+30p} 0
+ {200.0n+tdel-0.5*(-ths_d)} 0 {200.0n+tdel+30p-0.5*(-ths_d)} {vdd} {200.0n+tdel+tout} {vdd} {200.0n+tdel+tout+30p} 0
+ {204.0n+tdel-0.5*tfs} 0 {204.0n+tdel+30p-0.5*tfs} {vdd} {204.0n+tdel+tout} {vdd} {204.0n+tdel+tout+30p} 0
+ {208.0n+tdel-0.5*(-tfs)} 0 {208.0n+tdel+30p-0.5*(-tfs)} {vdd} {208.0n+tdel+tout} {vdd} {208.0n+tdel+tout+30p} 0
+ {212.0n+tdel-0.5*ths_d} 0 {212.0n+tdel+30p-0.5*ths_d} {vdd} {212.0n+tdel+tout} {vdd} {212.0n+tdel+tout+30p} 0
+ {216.0n+tdel-0.5*ths_d} 0 {216.0n+tdel+30p-0.5*ths_d} {vdd} {216.0n+tdel+tout} {vdd} {216.0n+tdel+tout+30p} 0
+ {220.0n+tdel-0.5*tfs} 0 {220.0n+tdel+30p-0.5*tfs} {vdd} {220.0n+tdel+tout} {vdd} {220.0n+tdel+tout+30p} 0
+ {224.0n+tdel-0.5*(-ths_d)} 0 {224.0n+tdel+30p-0.5*(-ths_d)} {vdd} {224.0n+tdel+tout} {vdd} {224.0n+tdel+tout+30p} 0
+ {228.0n+tdel-0.5*(-ths_d)} 0 {228.0n+tdel+30p-0.5*(-ths_d)} {vdd} {228.0n+tdel+tout} {vdd} {228.0n+tdel+tout+30p} 0
+ {232.0n+tdel-0.5*(-ths_d)} 0 {232.0n+tdel+30p-0.5*(-ths_d)} {vdd} {232.0n+tdel+tout} {vdd} {232.0n+tdel+tout+30p} 0
+ {236.0n+tdel-0.5*(-ths_d)} 0 {236.0n+tdel+30p-0.5*(-ths_d)} {vdd} {236.0n+tdel+tout} {vdd} {236.0n+tdel+tout+30p} 0
+ {240.0n+tdel-0.5*tfs} 0 {240.0n+tdel+30p-0.5*tfs} {vdd} {240.0n+tdel+tout} {vdd} {240.0n+tdel+tout+30p} 0
+ {244.0n+tdel-0.5*ths_d} 0 {244.0n+tdel+30p-0.5*ths_d} {vdd} {244.0n+tdel+tout} {vdd} {244.0n+tdel+tout+30p} 0
+ {248.0n+tdel-0.5*ths_d} 0 {248.0n+tdel+30p-0.5*ths_d} {vdd} {248.0n+tdel+tout} {vdd} {248.0n+tdel+tout+30p} 0
+ {252.0n+tdel-0.5*(-tfs)} 0 {252.0n+tdel+30p-0.5*(-tfs)} {vdd} {252.0n+tdel+tout} {vdd} {252.0n+tdel+tout+30p} 0
+ {256.0n+tdel-0.5*tfs} 0 {256.0n+tdel+30p-0.5*tfs} {vdd} {256.0n+tdel+tout} {vdd} {256.0n+tdel+tout+30p} 0
+ {260.0n+tdel-0.5*(-ths_d)} 0 {260.0n+tdel+30p-0.5*(-ths_d)} {vdd} {260.0n+tdel+tout} {vdd} {260.0n+tdel+tout+30p} 0
+ {264.0n+tdel-0.5*(-ths_d)} 0 {264.0n+tdel+30p-0.5*(-ths_d)} {vdd} {264.0n+tdel+tout} {vdd} {264.0n+tdel+tout+30p} 0
+ {268.0n+tdel-0.5*(-tfs)} 0 {268.0n+tdel+30p-0.5*(-tfs)} {vdd} {268.0n+tdel+tout} {vdd} {268.0n+tdel+tout+30p} 0
+ {272.0n+tdel-0.5*ths_d} 0 {272.0n+tdel+30p-0.5*ths_d} {vdd} {272.0n+tdel+tout} {vdd} {272.0n+tdel+tout+30p} 0
+ {276.0n+tdel-0.5*ths_d} 0 {276.0n+tdel+30p-0.5*ths_d} {vdd} {276.0n+tdel+tout} {vdd} {276.0n+tdel+tout+30p} 0
+ {280.0n+tdel-0.5*ths_d} 0 {280.0n+tdel+30p-0.5*ths_d} {vdd} {280.0n+tdel+tout} {vdd} {280.0n+tdel+tout+30p} 0
+ {284.0n+tdel-0.5*ths_d} 0 {284.0n+tdel+30p-0.5*ths_d} {vdd} {284.0n+tdel+tout} {vdd} {284.0n+tdel+tout+30p} 0
+ {288.0n+tdel-0.5*(-tfs)} 0 {288.0n+tdel+30p-0.5*(-tfs)} {vdd} {288.0n+tdel+tout} {vdd} {288.0n+tdel+tout+30p} 0
+ {292.0n+tdel-0.5*(-ths_d)} 0 {292.0n+tdel+30p-0.5*(-ths_d)} {vdd} {292.0n+tdel+tout} {vdd} {292.0n+tdel+tout+30p} 0
+ {296.0n+tdel-0.5*(-ths_d)} 0 {296.0n+tdel+30p-0.5*(-ths_d)} {vdd} {296.0n+tdel+tout} {vdd} {296.0n+tdel+tout+30p} 0
+ {300.0n+tdel-0.5*tfs} 0 {300.0n+tdel+30p-0.5*tfs} {vdd} {300.0n+tdel+tout} {vdd} {300.0n+tdel+tout+30p} 0
+ {304.0n+tdel-0.5*(-tfs)} 0 {304.0n+tdel+30p-0.5*(-tfs)} {vdd} {304.0n+tdel+tout} {vdd} {304.0n+tdel+tout+30p} 0
+ {308.0n+tdel-0.5*ths_d} 0 {308.0n+tdel+30p-0.5*ths_d} {vdd} {308.0n+tdel+tout} {vdd} {308.0n+tdel+tout+30p} 0
+ {312.0n+tdel-0.5*ths_d} 0 {312.0n+tdel+30p-0.5*ths_d} {vdd} {312.0n+tdel+tout} {vdd} {312.0n+tdel+tout+30p} 0
+ {316.0n+tdel-0.5*tfs} 0 {316.0n+tdel+30p-0.5*tfs} {vdd} {316.0n+tdel+tout} {vdd} {316.0n+tdel+tout+30p} 0
+ {320.0n+tdel-0.5*(-ths_d)} 0 {320.0n+tdel+30p-0.5*(-ths_d)} {vdd} {320.0n+tdel+tout} {vdd} {320.0n+tdel+tout+30p} 0
+ {324.0n+tdel-0.5*(-ths_d)} 0 {324.0n+tdel+30p-0.5*(-ths_d)} {vdd} {324.0n+tdel+tout} {vdd} {324.0n+tdel+tout+30p} 0
+ {328.0n+tdel-0.5*(-ths_d)} 0 {328.0n+tdel+30p-0.5*(-ths_d)} {vdd} {328.0n+tdel+tout} {vdd} {328.0n+tdel+tout+30p} 0
+ {332.0n+tdel-0.5*(-ths_d)} 0 {332.0n+tdel+30p-0.5*(-ths_d)} {vdd} {332.0n+tdel+tout} {vdd} {332.0n+tdel+tout+30p} 0
+ {336.0n+tdel-0.5*tfs} 0 {336.0n+tdel+30p-0.5*tfs} {vdd} {336.0n+tdel+tout} {vdd} {336.0n+tdel+tout+30p} 0
+ {340.0n+tdel-0.5*ths_d} 0 {340.0n+tdel+30p-0.5*ths_d} {vdd} {340.0n+tdel+tout} {vdd} {340.0n+tdel+tout+30p} 0
+ {344.0n+tdel-0.5*ths_d} 0 {344.0n+tdel+30p-0.5*ths_d} {vdd} {344.0n+tdel+tout} {vdd} {344.0n+tdel+tout+30p} 0
+ {348.0n+tdel-0.5*(-tfs)} 0 {348.0n+tdel+30p-0.5*(-tfs)} {vdd} {348.0n+tdel+tout} {vdd} {348.0n+tdel+tout+30p} 0
+ {352.0n+tdel-0.5*0} 0 {352.0n+tdel+30p-0.5*0} {vdd} {352.0n+tdel+tout} {vdd} {352.0n+tdel+tout+30p} 0
+ {356.0n+tdel-0.5*0} 0 {356.0n+tdel+30p-0.5*0} {vdd} {356.0n+tdel+tout} {vdd} {356.0n+tdel+tout+30p} 0)
xbop outp outpsrc vdd 0 sg13g2_buf_2
xbon outn outnsrc vdd 0 sg13g2_buf_2
cwoutp outp 0 8f
cwoutn outn 0 8f

* SEARCH LOGIC OUTPUTS
* As the search drives them, each through a kit buffer. EN rises with CAL.
ven ensrc 0 pwl(0 0 8.000n 0 8.030n {vdd} 361.000n {vdd} 361.030n 0)
virst irstsrc 0 pwl(0 {vdd} 36.100n {vdd} 36.130n 0 92.100n 0 92.130n {vdd} 96.100n {vdd}
+ 96.130n 0 152.100n 0 152.130n {vdd} 156.100n {vdd} 156.130n 0 356.100n 0
+ 356.130n {vdd} 361.000n {vdd} 361.030n 0)
vaz azsrc 0 pwl(0 {vdd} 40.100n {vdd} 40.130n 0 92.100n 0 92.130n {vdd} 100.100n {vdd}
+ 100.130n 0 152.100n 0 152.130n {vdd} 160.100n {vdd} 160.130n 0)
vcmpclk cmpclksrc 0 pwl(0 0 90.100n 0 90.130n {vdd} 94.100n {vdd} 94.130n 0 150.100n 0
+ 150.130n {vdd} 154.100n {vdd} 154.130n 0 354.100n 0 354.130n {vdd} 358.100n {vdd}
+ 358.130n 0)
vcms cmssrc 0 pwl(0 0 6.100n 0 6.130n {vdd} 8.100n {vdd} 8.130n 0 10.100n 0
+ 10.130n {vdd} 12.100n {vdd} 12.130n 0 14.100n 0 14.130n {vdd} 16.100n {vdd}
+ 16.130n 0 18.100n 0 18.130n {vdd} 20.100n {vdd} 20.130n 0 22.100n 0
+ 22.130n {vdd} 24.100n {vdd} 24.130n 0 26.100n 0 26.130n {vdd} 28.100n {vdd}
+ 28.130n 0 30.100n 0 30.130n {vdd} 32.100n {vdd} 32.130n 0 34.100n 0
+ 34.130n {vdd} 36.100n {vdd} 36.130n 0 38.100n 0 38.130n {vdd} 40.100n {vdd}
+ 40.130n 0 42.100n 0 42.130n {vdd} 44.100n {vdd} 44.130n 0 46.100n 0
+ 46.130n {vdd} 48.100n {vdd} 48.130n 0 50.100n 0 50.130n {vdd} 52.100n {vdd}
+ 52.130n 0 54.100n 0 54.130n {vdd} 56.100n {vdd} 56.130n 0 58.100n 0
+ 58.130n {vdd} 60.100n {vdd} 60.130n 0 62.100n 0 62.130n {vdd} 64.100n {vdd}
+ 64.130n 0 66.100n 0 66.130n {vdd} 68.100n {vdd} 68.130n 0 70.100n 0
+ 70.130n {vdd} 72.100n {vdd} 72.130n 0 74.100n 0 74.130n {vdd} 76.100n {vdd}
+ 76.130n 0 78.100n 0 78.130n {vdd} 80.100n {vdd} 80.130n 0 82.100n 0
+ 82.130n {vdd} 84.100n {vdd} 84.130n 0 94.100n 0 94.130n {vdd} 96.100n {vdd}
+ 96.130n 0 98.100n 0 98.130n {vdd} 100.100n {vdd} 100.130n 0 102.100n 0
+ 102.130n {vdd} 104.100n {vdd} 104.130n 0 106.100n 0 106.130n {vdd} 108.100n {vdd}
+ 108.130n 0 110.100n 0 110.130n {vdd} 112.100n {vdd} 112.130n 0 114.100n 0
+ 114.130n {vdd} 116.100n {vdd} 116.130n 0 118.100n 0 118.130n {vdd} 120.100n {vdd}
+ 120.130n 0 122.100n 0 122.130n {vdd} 124.100n {vdd} 124.130n 0 126.100n 0
+ 126.130n {vdd} 128.100n {vdd} 128.130n 0 130.100n 0 130.130n {vdd} 132.100n {vdd}
+ 132.130n 0 134.100n 0 134.130n {vdd} 136.100n {vdd} 136.130n 0 138.100n 0
+ 138.130n {vdd} 140.100n {vdd} 140.130n 0 142.100n 0 142.130n {vdd} 144.100n {vdd}
+ 144.130n 0 154.100n 0 154.130n {vdd} 156.100n {vdd} 156.130n 0 158.100n 0
+ 158.130n {vdd} 160.100n {vdd} 160.130n 0 162.100n 0 162.130n {vdd} 164.100n {vdd}
+ 164.130n 0 166.100n 0 166.130n {vdd} 168.100n {vdd} 168.130n 0 170.100n 0
+ 170.130n {vdd} 172.100n {vdd} 172.130n 0 174.100n 0 174.130n {vdd} 176.100n {vdd}
+ 176.130n 0 178.100n 0 178.130n {vdd} 180.100n {vdd} 180.130n 0 182.100n 0
+ 182.130n {vdd} 184.100n {vdd} 184.130n 0 186.100n 0 186.130n {vdd} 188.100n {vdd}
+ 188.130n 0 190.100n 0 190.130n {vdd} 192.100n {vdd} 192.130n 0 194.100n 0
+ 194.130n {vdd} 196.100n {vdd} 196.130n 0 198.100n 0 198.130n {vdd} 200.100n {vdd}
+ 200.130n 0 202.100n 0 202.130n {vdd} 204.100n {vdd} 204.130n 0 206.100n 0
+ 206.130n {vdd} 208.100n {vdd} 208.130n 0 210.100n 0 210.130n {vdd} 212.100n {vdd}
+ 212.130n 0 214.100n 0 214.130n {vdd} 216.100n {vdd} 216.130n 0 218.100n 0
+ 218.130n {vdd} 220.100n {vdd} 220.130n 0 222.100n 0 222.130n {vdd} 224.100n {vdd}
+ 224.130n 0 226.100n 0 226.130n {vdd} 228.100n {vdd} 228.130n 0 230.100n 0
+ 230.130n {vdd} 232.100n {vdd} 232.130n 0 234.100n 0 234.130n {vdd} 236.100n {vdd}
+ 236.130n 0 238.100n 0 238.130n {vdd} 240.100n {vdd} 240.130n 0 242.100n 0
+ 242.130n {vdd} 244.100n {vdd} 244.130n 0 246.100n 0 246.130n {vdd} 248.100n {vdd}
+ 248.130n 0 250.100n 0 250.130n {vdd} 252.100n {vdd} 252.130n 0 254.100n 0
+ 254.130n {vdd} 256.100n {vdd} 256.130n 0 258.100n 0 258.130n {vdd} 260.100n {vdd}
+ 260.130n 0 262.100n 0 262.130n {vdd} 264.100n {vdd} 264.130n 0 266.100n 0
+ 266.130n {vdd} 268.100n {vdd} 268.130n 0 270.100n 0 270.130n {vdd} 272.100n {vdd}
+ 272.130n 0 274.100n 0 274.130n {vdd} 276.100n {vdd} 276.130n 0 278.100n 0
+ 278.130n {vdd} 280.100n {vdd} 280.130n 0 282.100n 0 282.130n {vdd} 284.100n {vdd}
+ 284.130n 0 286.100n 0 286.130n {vdd} 288.100n {vdd} 288.130n 0 290.100n 0
+ 290.130n {vdd} 292.100n {vdd} 292.130n 0 294.100n 0 294.130n {vdd} 296.100n {vdd}
+ 296.130n 0 298.100n 0 298.130n {vdd} 300.100n {vdd} 300.130n 0 302.100n 0
+ 302.130n {vdd} 304.100n {vdd} 304.130n 0 306.100n 0 306.130n {vdd} 308.100n {vdd}
+ 308.130n 0 310.100n 0 310.130n {vdd} 312.100n {vdd} 312.130n 0 314.100n 0
+ 314.130n {vdd} 316.100n {vdd} 316.130n 0 318.100n 0 318.130n {vdd} 320.100n {vdd}
+ 320.130n 0 322.100n 0 322.130n {vdd} 324.100n {vdd} 324.130n 0 326.100n 0
+ 326.130n {vdd} 328.100n {vdd} 328.130n 0 330.100n 0 330.130n {vdd} 332.100n {vdd}
+ 332.130n 0 334.100n 0 334.130n {vdd} 336.100n {vdd} 336.130n 0 338.100n 0
+ 338.130n {vdd} 340.100n {vdd} 340.130n 0 342.100n 0 342.130n {vdd} 344.100n {vdd}
+ 344.130n 0 346.100n 0 346.130n {vdd} 348.100n {vdd} 348.130n 0)
vorient orientsrc 0 pwl(0 0
+ 42.100n 0 42.130n {vdd}
+ 54.100n {vdd} 54.130n 0
+ 78.100n 0 78.130n {vdd}
+ 90.100n {vdd} 90.130n 0
+ 102.100n 0 102.130n {vdd}
+ 114.100n {vdd} 114.130n 0
+ 138.100n 0 138.130n {vdd}
+ 150.100n {vdd} 150.130n 0
+ 162.100n 0 162.130n {vdd}
+ 174.100n {vdd} 174.130n 0
+ 198.100n 0 198.130n {vdd}
+ 210.100n {vdd} 210.130n 0
+ 222.100n 0 222.130n {vdd}
+ 246.100n {vdd} 246.130n 0
+ 258.100n 0 258.130n {vdd}
+ 270.100n {vdd} 270.130n 0
+ 294.100n 0 294.130n {vdd}
+ 306.100n {vdd} 306.130n 0
+ 318.100n 0 318.130n {vdd}
+ 342.100n {vdd} 342.130n 0)
vun0 un0src 0 pwl(0 {vdd}
+ 42.100n {vdd} 42.130n 0
+ 90.100n 0 90.130n {vdd}
+ 102.100n {vdd} 102.130n 0
+ 150.100n 0 150.130n {vdd}
+ 162.100n {vdd} 162.130n 0
+ 354.100n 0 354.130n {vdd})
vun1 un1src 0 {vdd}
vun2 un2src 0 {vdd}
xben en ensrc vdd 0 sg13g2_buf_1
xbirst irst irstsrc vdd 0 sg13g2_buf_1
xbaz az azsrc vdd 0 sg13g2_buf_1
xbcmpclk cmpclk cmpclksrc vdd 0 sg13g2_buf_1
xbcms cms cmssrc vdd 0 sg13g2_buf_1
xborient orient orientsrc vdd 0 sg13g2_buf_1
xbun0 un0 un0src vdd 0 sg13g2_buf_1
xbun1 un1 un1src vdd 0 sg13g2_buf_1
xbun2 un2 un2src vdd 0 sg13g2_buf_1

* DEVICES UNDER TEST
* PB goes to INP, so DEC is 1 when PB ends above PA, which a compressive converter gives.
xinteg vdd 0 en vbni vbpi outp outn ref irst orient cms un0 un1 un2 pa pb freta_integ
xcomp vdd 0 en pb pa cmpclk az dec freta_strongarm
cwpa pa 0 4f
cwpb pb 0 4f
cdec dec 0 3f

.control
save v(vdd) v(pstep) v(plate) v(pa) v(pb) v(dec) v(ref) v(outp) v(outn) v(xinteg.spp0) v(xinteg.snp0) v(xinteg.vd)
tran 5p 361.0n uic
meas tran sa_b find v(pa) at=39.950n
meas tran sb_b find v(pb) at=39.950n
meas tran va_b find v(pa) at=90.000n
meas tran vb_b find v(pb) at=90.000n
meas tran dec_b find v(dec) at=91.900n
meas tran sa_c find v(pa) at=99.950n
meas tran sb_c find v(pb) at=99.950n
meas tran va_c find v(pa) at=150.000n
meas tran vb_c find v(pb) at=150.000n
meas tran dec_c find v(dec) at=151.900n
meas tran sa_d find v(pa) at=159.950n
meas tran sb_d find v(pb) at=159.950n
meas tran va_d find v(pa) at=354.000n
meas tran vb_d find v(pb) at=354.000n
meas tran dec_d find v(dec) at=355.900n
meas tran vddv find v(vdd) at=100n
meas tran step_ps find v(pstep) at=100n
meas tran tlate_ns find v(plate) at=100n
meas tran sp_max max v(xinteg.spp0) from=152.0n to=354.0n
meas tran sn_min min v(xinteg.snp0) from=152.0n to=354.0n
meas tran vd_end find v(xinteg.vd) at=354.000n
meas tran ref_rise when v(ref)=0.6 rise=1 td=161.0n
* The comparator's offset cancellation ends with the plates released, so it reads the change of
* V(PB) - V(PA) since then.
let db = (vb_b - va_b) - (sb_b - sa_b)
let dc = (vb_c - va_c) - (sb_c - sa_c)
let dd = (vb_d - va_d) - (sb_d - sa_d)
let step2_mv = 1e3 * (db - dc) / 2
let residue_steps_m2 = 1e3 * (db + dc) / 2 / step2_mv
let residue_steps_m8 = 1e3 * dd / (4 * step2_mv)
let ra = abs(residue_steps_m2)
let rb = abs(residue_steps_m8)
let residue_steps = (ra + rb + abs(ra - rb)) / 2
let residue_ps_m2 = residue_steps_m2 * step_ps
let residue_ps_m8 = residue_steps_m8 * step_ps
let half = vddv / 2
let dec_plus = 0
let dec_minus = 0
if dec_b > half
  let dec_plus = 1
end
if dec_c > half
  let dec_minus = 1
end
let plate_cm_mv = 1e3 * (va_d + vb_d) / 2
let source_headroom_mv = 1e3 * (vddv - sp_max)
let sink_headroom_mv = 1e3 * sn_min
let vd_mv = 1e3 * vd_end
let ref_margin_ps = 1e12 * (ref_rise - 160.0e-9) - 1e3 * tlate_ns
echo "step_ps = $&step_ps"
echo "step2_mv = $&step2_mv"
echo "residue_steps_m2 = $&residue_steps_m2"
echo "residue_steps_m8 = $&residue_steps_m8"
echo "residue_steps = $&residue_steps"
echo "residue_ps_m2 = $&residue_ps_m2"
echo "residue_ps_m8 = $&residue_ps_m8"
echo "dec_plus = $&dec_plus"
echo "dec_minus = $&dec_minus"
echo "plate_cm_mv = $&plate_cm_mv"
echo "source_headroom_mv = $&source_headroom_mv"
echo "sink_headroom_mv = $&sink_headroom_mv"
echo "vd_mv = $&vd_mv"
echo "ref_margin_ps = $&ref_margin_ps"
.endc
.end
