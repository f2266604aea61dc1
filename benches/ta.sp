Freta time amplifier with both delay lines, input interval sweep at three codes

* DUT
xdelp vdd 0 vbn vbp startp delp c0 c1 c2 c3 c4 freta_delay
xdeln vdd 0 vbn vbp startn deln c0 c1 c2 c3 c4 freta_delay
xta vdd 0 startp startn delp deln outp outn freta_ta
coutp outp 0 10f
coutn outn 0 10f

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
ibn vdd vbn {iref}
xmbn vbn vbn 0 0 sg13_lv_nmos w=1u l=0.5u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
ibp vbp 0 {iref}
xmbp vbp vbp vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* CODE
.param bit0=0 bit1=0 bit2=0 bit3=0 bit4=0
vcode0 code0 0 {bit0*vdd}
xcode0 c0 code0 vdd 0 sg13g2_buf_1
vcode1 code1 0 {bit1*vdd}
xcode1 c1 code1 vdd 0 sg13g2_buf_1
vcode2 code2 0 {bit2*vdd}
xcode2 c2 code2 vdd 0 sg13g2_buf_1
vcode3 code3 0 {bit3*vdd}
xcode3 c3 code3 vdd 0 sg13g2_buf_1
vcode4 code4 0 {bit4*vdd}
xcode4 c4 code4 vdd 0 sg13g2_buf_1

* INPUT EDGES
* Nine intervals from -40 to +40 ps, one per 4 ns cycle, split evenly between
* the two edges. Edges stay high for 1.6 ns and low for 2.4 ns as in the core,
* because the loaded latches need that long to reset at ss_cold. Every edge is measured inside its own cycle, so a runt at
* reset can't shift the count.
vstp rawp 0 pwl(0 0 5.1e-10 0 5.4e-10 {vdd} 2.13e-09 {vdd} 2.16e-09 0 4.515e-09 0 4.545e-09 {vdd} 6.13e-09 {vdd} 6.16e-09 0 8.52e-09 0 8.55e-09 {vdd} 1.013e-08 {vdd} 1.016e-08 0 1.2525e-08 0 1.2555e-08 {vdd} 1.413e-08 {vdd} 1.416e-08 0 1.653e-08 0 1.656e-08 {vdd} 1.813e-08 {vdd} 1.816e-08 0 2.0535e-08 0 2.0565e-08 {vdd} 2.213e-08 {vdd} 2.216e-08 0 2.454e-08 0 2.457e-08 {vdd} 2.613e-08 {vdd} 2.616e-08 0 2.8545e-08 0 2.8575e-08 {vdd} 3.013e-08 {vdd} 3.016e-08 0 3.255e-08 0 3.258e-08 {vdd} 3.413e-08 {vdd} 3.416e-08 0)
vstn rawn 0 pwl(0 0 5.5e-10 0 5.8e-10 {vdd} 2.13e-09 {vdd} 2.16e-09 0 4.545e-09 0 4.575e-09 {vdd} 6.13e-09 {vdd} 6.16e-09 0 8.54e-09 0 8.57e-09 {vdd} 1.013e-08 {vdd} 1.016e-08 0 1.2535e-08 0 1.2565e-08 {vdd} 1.413e-08 {vdd} 1.416e-08 0 1.653e-08 0 1.656e-08 {vdd} 1.813e-08 {vdd} 1.816e-08 0 2.0525e-08 0 2.0555e-08 {vdd} 2.213e-08 {vdd} 2.216e-08 0 2.452e-08 0 2.455e-08 {vdd} 2.613e-08 {vdd} 2.616e-08 0 2.8515e-08 0 2.8545e-08 {vdd} 3.013e-08 {vdd} 3.016e-08 0 3.251e-08 0 3.254e-08 {vdd} 3.413e-08 {vdd} 3.416e-08 0)
xstp startp rawp vdd 0 sg13g2_buf_2
xstn startn rawn vdd 0 sg13g2_buf_2

* CONVERTER HALF SPAN
* Delta T_VTC(FS) of the corner in ps, read back as a node voltage: 39.5 ps is the
* whole circuit at tt, 57.5 and 27.7 ps the discharge bench at ss_cold and ff_hot.
.param half_span_ps = {vdd < 1.17 ? 57.5 : (vdd > 1.23 ? 27.7 : 39.5)}
vhalf halfspan 0 {half_span_ps}

.control
save v(startp) v(startn) v(delp) v(outp) v(outn) v(halfspan)

* FIT
* Each code's intervals go to ta_cN.txt, and freta.post fits tau and T_off
* together: once with the input interval passed straight through the latches,
* as each output is timed from its own start edge, and once to the bare law
* (law_ figures). The window and span are checked on both pairs.

* CODE 0
alterparam bit0=0
alterparam bit1=0
alterparam bit2=0
alterparam bit3=0
alterparam bit4=0
reset
tran 2p 36n
meas tran line9 trig v(startp) val=0.6 rise=5 targ v(delp) val=0.6 rise=5
let line_c0_ps = line9*1e12
meas tran half find v(halfspan) at=1n
echo "$&half" > ta_c0.txt
meas tran op0 when v(outp)=0.6 rise=1 td=0n
meas tran on0 when v(outn)=0.6 rise=1 td=0n
meas tran sp0 when v(startp)=0.6 rise=1 td=0n
meas tran sn0 when v(startn)=0.6 rise=1 td=0n
let dtin = (sp0 - sn0)*1e12
let dtout = (op0 - on0)*1e12
echo "$&dtin $&dtout" >> ta_c0.txt
meas tran op1 when v(outp)=0.6 rise=1 td=4n
meas tran on1 when v(outn)=0.6 rise=1 td=4n
meas tran sp1 when v(startp)=0.6 rise=1 td=4n
meas tran sn1 when v(startn)=0.6 rise=1 td=4n
let dtin = (sp1 - sn1)*1e12
let dtout = (op1 - on1)*1e12
echo "$&dtin $&dtout" >> ta_c0.txt
meas tran op2 when v(outp)=0.6 rise=1 td=8n
meas tran on2 when v(outn)=0.6 rise=1 td=8n
meas tran sp2 when v(startp)=0.6 rise=1 td=8n
meas tran sn2 when v(startn)=0.6 rise=1 td=8n
let dtin = (sp2 - sn2)*1e12
let dtout = (op2 - on2)*1e12
echo "$&dtin $&dtout" >> ta_c0.txt
meas tran op3 when v(outp)=0.6 rise=1 td=12n
meas tran on3 when v(outn)=0.6 rise=1 td=12n
meas tran sp3 when v(startp)=0.6 rise=1 td=12n
meas tran sn3 when v(startn)=0.6 rise=1 td=12n
let dtin = (sp3 - sn3)*1e12
let dtout = (op3 - on3)*1e12
echo "$&dtin $&dtout" >> ta_c0.txt
meas tran op4 when v(outp)=0.6 rise=1 td=16n
meas tran on4 when v(outn)=0.6 rise=1 td=16n
meas tran sp4 when v(startp)=0.6 rise=1 td=16n
meas tran sn4 when v(startn)=0.6 rise=1 td=16n
let dtin = (sp4 - sn4)*1e12
let dtout = (op4 - on4)*1e12
echo "$&dtin $&dtout" >> ta_c0.txt
meas tran op5 when v(outp)=0.6 rise=1 td=20n
meas tran on5 when v(outn)=0.6 rise=1 td=20n
meas tran sp5 when v(startp)=0.6 rise=1 td=20n
meas tran sn5 when v(startn)=0.6 rise=1 td=20n
let dtin = (sp5 - sn5)*1e12
let dtout = (op5 - on5)*1e12
echo "$&dtin $&dtout" >> ta_c0.txt
meas tran op6 when v(outp)=0.6 rise=1 td=24n
meas tran on6 when v(outn)=0.6 rise=1 td=24n
meas tran sp6 when v(startp)=0.6 rise=1 td=24n
meas tran sn6 when v(startn)=0.6 rise=1 td=24n
let dtin = (sp6 - sn6)*1e12
let dtout = (op6 - on6)*1e12
echo "$&dtin $&dtout" >> ta_c0.txt
meas tran op7 when v(outp)=0.6 rise=1 td=28n
meas tran on7 when v(outn)=0.6 rise=1 td=28n
meas tran sp7 when v(startp)=0.6 rise=1 td=28n
meas tran sn7 when v(startn)=0.6 rise=1 td=28n
let dtin = (sp7 - sn7)*1e12
let dtout = (op7 - on7)*1e12
echo "$&dtin $&dtout" >> ta_c0.txt
meas tran op8 when v(outp)=0.6 rise=1 td=32n
meas tran on8 when v(outn)=0.6 rise=1 td=32n
meas tran sp8 when v(startp)=0.6 rise=1 td=32n
meas tran sn8 when v(startn)=0.6 rise=1 td=32n
let dtin = (sp8 - sn8)*1e12
let dtout = (op8 - on8)*1e12
echo "$&dtin $&dtout" >> ta_c0.txt
print line_c0_ps

* CODE 16
alterparam bit0=0
alterparam bit1=0
alterparam bit2=0
alterparam bit3=0
alterparam bit4=1
reset
tran 2p 36n
meas tran line9 trig v(startp) val=0.6 rise=5 targ v(delp) val=0.6 rise=5
let line_c16_ps = line9*1e12
meas tran half find v(halfspan) at=1n
echo "$&half" > ta_c16.txt
meas tran op0 when v(outp)=0.6 rise=1 td=0n
meas tran on0 when v(outn)=0.6 rise=1 td=0n
meas tran sp0 when v(startp)=0.6 rise=1 td=0n
meas tran sn0 when v(startn)=0.6 rise=1 td=0n
let dtin = (sp0 - sn0)*1e12
let dtout = (op0 - on0)*1e12
echo "$&dtin $&dtout" >> ta_c16.txt
meas tran op1 when v(outp)=0.6 rise=1 td=4n
meas tran on1 when v(outn)=0.6 rise=1 td=4n
meas tran sp1 when v(startp)=0.6 rise=1 td=4n
meas tran sn1 when v(startn)=0.6 rise=1 td=4n
let dtin = (sp1 - sn1)*1e12
let dtout = (op1 - on1)*1e12
echo "$&dtin $&dtout" >> ta_c16.txt
meas tran op2 when v(outp)=0.6 rise=1 td=8n
meas tran on2 when v(outn)=0.6 rise=1 td=8n
meas tran sp2 when v(startp)=0.6 rise=1 td=8n
meas tran sn2 when v(startn)=0.6 rise=1 td=8n
let dtin = (sp2 - sn2)*1e12
let dtout = (op2 - on2)*1e12
echo "$&dtin $&dtout" >> ta_c16.txt
meas tran op3 when v(outp)=0.6 rise=1 td=12n
meas tran on3 when v(outn)=0.6 rise=1 td=12n
meas tran sp3 when v(startp)=0.6 rise=1 td=12n
meas tran sn3 when v(startn)=0.6 rise=1 td=12n
let dtin = (sp3 - sn3)*1e12
let dtout = (op3 - on3)*1e12
echo "$&dtin $&dtout" >> ta_c16.txt
meas tran op4 when v(outp)=0.6 rise=1 td=16n
meas tran on4 when v(outn)=0.6 rise=1 td=16n
meas tran sp4 when v(startp)=0.6 rise=1 td=16n
meas tran sn4 when v(startn)=0.6 rise=1 td=16n
let dtin = (sp4 - sn4)*1e12
let dtout = (op4 - on4)*1e12
echo "$&dtin $&dtout" >> ta_c16.txt
meas tran op5 when v(outp)=0.6 rise=1 td=20n
meas tran on5 when v(outn)=0.6 rise=1 td=20n
meas tran sp5 when v(startp)=0.6 rise=1 td=20n
meas tran sn5 when v(startn)=0.6 rise=1 td=20n
let dtin = (sp5 - sn5)*1e12
let dtout = (op5 - on5)*1e12
echo "$&dtin $&dtout" >> ta_c16.txt
meas tran op6 when v(outp)=0.6 rise=1 td=24n
meas tran on6 when v(outn)=0.6 rise=1 td=24n
meas tran sp6 when v(startp)=0.6 rise=1 td=24n
meas tran sn6 when v(startn)=0.6 rise=1 td=24n
let dtin = (sp6 - sn6)*1e12
let dtout = (op6 - on6)*1e12
echo "$&dtin $&dtout" >> ta_c16.txt
meas tran op7 when v(outp)=0.6 rise=1 td=28n
meas tran on7 when v(outn)=0.6 rise=1 td=28n
meas tran sp7 when v(startp)=0.6 rise=1 td=28n
meas tran sn7 when v(startn)=0.6 rise=1 td=28n
let dtin = (sp7 - sn7)*1e12
let dtout = (op7 - on7)*1e12
echo "$&dtin $&dtout" >> ta_c16.txt
meas tran op8 when v(outp)=0.6 rise=1 td=32n
meas tran on8 when v(outn)=0.6 rise=1 td=32n
meas tran sp8 when v(startp)=0.6 rise=1 td=32n
meas tran sn8 when v(startn)=0.6 rise=1 td=32n
let dtin = (sp8 - sn8)*1e12
let dtout = (op8 - on8)*1e12
echo "$&dtin $&dtout" >> ta_c16.txt
print line_c16_ps

* CODE 31
alterparam bit0=1
alterparam bit1=1
alterparam bit2=1
alterparam bit3=1
alterparam bit4=1
reset
tran 2p 36n
meas tran line9 trig v(startp) val=0.6 rise=5 targ v(delp) val=0.6 rise=5
let line_c31_ps = line9*1e12
meas tran half find v(halfspan) at=1n
echo "$&half" > ta_c31.txt
meas tran op0 when v(outp)=0.6 rise=1 td=0n
meas tran on0 when v(outn)=0.6 rise=1 td=0n
meas tran sp0 when v(startp)=0.6 rise=1 td=0n
meas tran sn0 when v(startn)=0.6 rise=1 td=0n
let dtin = (sp0 - sn0)*1e12
let dtout = (op0 - on0)*1e12
echo "$&dtin $&dtout" >> ta_c31.txt
meas tran op1 when v(outp)=0.6 rise=1 td=4n
meas tran on1 when v(outn)=0.6 rise=1 td=4n
meas tran sp1 when v(startp)=0.6 rise=1 td=4n
meas tran sn1 when v(startn)=0.6 rise=1 td=4n
let dtin = (sp1 - sn1)*1e12
let dtout = (op1 - on1)*1e12
echo "$&dtin $&dtout" >> ta_c31.txt
meas tran op2 when v(outp)=0.6 rise=1 td=8n
meas tran on2 when v(outn)=0.6 rise=1 td=8n
meas tran sp2 when v(startp)=0.6 rise=1 td=8n
meas tran sn2 when v(startn)=0.6 rise=1 td=8n
let dtin = (sp2 - sn2)*1e12
let dtout = (op2 - on2)*1e12
echo "$&dtin $&dtout" >> ta_c31.txt
meas tran op3 when v(outp)=0.6 rise=1 td=12n
meas tran on3 when v(outn)=0.6 rise=1 td=12n
meas tran sp3 when v(startp)=0.6 rise=1 td=12n
meas tran sn3 when v(startn)=0.6 rise=1 td=12n
let dtin = (sp3 - sn3)*1e12
let dtout = (op3 - on3)*1e12
echo "$&dtin $&dtout" >> ta_c31.txt
meas tran op4 when v(outp)=0.6 rise=1 td=16n
meas tran on4 when v(outn)=0.6 rise=1 td=16n
meas tran sp4 when v(startp)=0.6 rise=1 td=16n
meas tran sn4 when v(startn)=0.6 rise=1 td=16n
let dtin = (sp4 - sn4)*1e12
let dtout = (op4 - on4)*1e12
echo "$&dtin $&dtout" >> ta_c31.txt
meas tran op5 when v(outp)=0.6 rise=1 td=20n
meas tran on5 when v(outn)=0.6 rise=1 td=20n
meas tran sp5 when v(startp)=0.6 rise=1 td=20n
meas tran sn5 when v(startn)=0.6 rise=1 td=20n
let dtin = (sp5 - sn5)*1e12
let dtout = (op5 - on5)*1e12
echo "$&dtin $&dtout" >> ta_c31.txt
meas tran op6 when v(outp)=0.6 rise=1 td=24n
meas tran on6 when v(outn)=0.6 rise=1 td=24n
meas tran sp6 when v(startp)=0.6 rise=1 td=24n
meas tran sn6 when v(startn)=0.6 rise=1 td=24n
let dtin = (sp6 - sn6)*1e12
let dtout = (op6 - on6)*1e12
echo "$&dtin $&dtout" >> ta_c31.txt
meas tran op7 when v(outp)=0.6 rise=1 td=28n
meas tran on7 when v(outn)=0.6 rise=1 td=28n
meas tran sp7 when v(startp)=0.6 rise=1 td=28n
meas tran sn7 when v(startn)=0.6 rise=1 td=28n
let dtin = (sp7 - sn7)*1e12
let dtout = (op7 - on7)*1e12
echo "$&dtin $&dtout" >> ta_c31.txt
meas tran op8 when v(outp)=0.6 rise=1 td=32n
meas tran on8 when v(outn)=0.6 rise=1 td=32n
meas tran sp8 when v(startp)=0.6 rise=1 td=32n
meas tran sn8 when v(startn)=0.6 rise=1 td=32n
let dtin = (sp8 - sn8)*1e12
let dtout = (op8 - on8)*1e12
echo "$&dtin $&dtout" >> ta_c31.txt
print line_c31_ps

.endc
.end
