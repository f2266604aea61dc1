Freta starved delay line, offset delay at all 32 codes

* DUT
xline vdd 0 vbn vbp in out c0 c1 c2 c3 c4 freta_delay
xload loadout out out vdd 0 sg13g2_nand2_1

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
iref vdd iref {iref}
xbias vdd 0 iref vbn vbp vbni vbpi freta_bias

* CODE STEPS
* A code holds for 3 ns and the edge comes 1.5 ns into it. The input then stays
* high for 1.2 ns, longer than the slowest T_off at ss_cold, and falls before the
* next code change.
vcode0 code0 0 pwl(0 0 3e-09 0 3.05e-09 {vdd} 6e-09 {vdd} 6.05e-09 0 9e-09 0 9.05e-09 {vdd} 1.2e-08 {vdd} 1.205e-08 0 1.5e-08 0 1.505e-08 {vdd} 1.8e-08 {vdd} 1.805e-08 0 2.1e-08 0 2.105e-08 {vdd} 2.4e-08 {vdd} 2.405e-08 0 2.7e-08 0 2.705e-08 {vdd} 3e-08 {vdd} 3.005e-08 0 3.3e-08 0 3.305e-08 {vdd} 3.6e-08 {vdd} 3.605e-08 0 3.9e-08 0 3.905e-08 {vdd} 4.2e-08 {vdd} 4.205e-08 0 4.5e-08 0 4.505e-08 {vdd} 4.8e-08 {vdd} 4.805e-08 0 5.1e-08 0 5.105e-08 {vdd} 5.4e-08 {vdd} 5.405e-08 0 5.7e-08 0 5.705e-08 {vdd} 6e-08 {vdd} 6.005e-08 0 6.3e-08 0 6.305e-08 {vdd} 6.6e-08 {vdd} 6.605e-08 0 6.9e-08 0 6.905e-08 {vdd} 7.2e-08 {vdd} 7.205e-08 0 7.5e-08 0 7.505e-08 {vdd} 7.8e-08 {vdd} 7.805e-08 0 8.1e-08 0 8.105e-08 {vdd} 8.4e-08 {vdd} 8.405e-08 0 8.7e-08 0 8.705e-08 {vdd} 9e-08 {vdd} 9.005e-08 0 9.3e-08 0 9.305e-08 {vdd})
xcode0 c0 code0 vdd 0 sg13g2_buf_1
vcode1 code1 0 pwl(0 0 6e-09 0 6.05e-09 {vdd} 1.2e-08 {vdd} 1.205e-08 0 1.8e-08 0 1.805e-08 {vdd} 2.4e-08 {vdd} 2.405e-08 0 3e-08 0 3.005e-08 {vdd} 3.6e-08 {vdd} 3.605e-08 0 4.2e-08 0 4.205e-08 {vdd} 4.8e-08 {vdd} 4.805e-08 0 5.4e-08 0 5.405e-08 {vdd} 6e-08 {vdd} 6.005e-08 0 6.6e-08 0 6.605e-08 {vdd} 7.2e-08 {vdd} 7.205e-08 0 7.8e-08 0 7.805e-08 {vdd} 8.4e-08 {vdd} 8.405e-08 0 9e-08 0 9.005e-08 {vdd})
xcode1 c1 code1 vdd 0 sg13g2_buf_1
vcode2 code2 0 pwl(0 0 1.2e-08 0 1.205e-08 {vdd} 2.4e-08 {vdd} 2.405e-08 0 3.6e-08 0 3.605e-08 {vdd} 4.8e-08 {vdd} 4.805e-08 0 6e-08 0 6.005e-08 {vdd} 7.2e-08 {vdd} 7.205e-08 0 8.4e-08 0 8.405e-08 {vdd})
xcode2 c2 code2 vdd 0 sg13g2_buf_1
vcode3 code3 0 pwl(0 0 2.4e-08 0 2.405e-08 {vdd} 4.8e-08 {vdd} 4.805e-08 0 7.2e-08 0 7.205e-08 {vdd})
xcode3 c3 code3 vdd 0 sg13g2_buf_1
vcode4 code4 0 pwl(0 0 4.8e-08 0 4.805e-08 {vdd})
xcode4 c4 code4 vdd 0 sg13g2_buf_1

* INPUT EDGE
vin inraw 0 pulse(0 {vdd} 1.5n 50p 50p 1.2n 3n)
xin in inraw vdd 0 sg13g2_buf_1

.control
save v(in) v(out)
tran 2p 96n
let toff = vector(32)
meas tran d0 trig v(in) val=0.6 rise=1 targ v(out) val=0.6 rise=1
let toff[0] = d0*1e12
meas tran d1 trig v(in) val=0.6 rise=2 targ v(out) val=0.6 rise=2
let toff[1] = d1*1e12
meas tran d2 trig v(in) val=0.6 rise=3 targ v(out) val=0.6 rise=3
let toff[2] = d2*1e12
meas tran d3 trig v(in) val=0.6 rise=4 targ v(out) val=0.6 rise=4
let toff[3] = d3*1e12
meas tran d4 trig v(in) val=0.6 rise=5 targ v(out) val=0.6 rise=5
let toff[4] = d4*1e12
meas tran d5 trig v(in) val=0.6 rise=6 targ v(out) val=0.6 rise=6
let toff[5] = d5*1e12
meas tran d6 trig v(in) val=0.6 rise=7 targ v(out) val=0.6 rise=7
let toff[6] = d6*1e12
meas tran d7 trig v(in) val=0.6 rise=8 targ v(out) val=0.6 rise=8
let toff[7] = d7*1e12
meas tran d8 trig v(in) val=0.6 rise=9 targ v(out) val=0.6 rise=9
let toff[8] = d8*1e12
meas tran d9 trig v(in) val=0.6 rise=10 targ v(out) val=0.6 rise=10
let toff[9] = d9*1e12
meas tran d10 trig v(in) val=0.6 rise=11 targ v(out) val=0.6 rise=11
let toff[10] = d10*1e12
meas tran d11 trig v(in) val=0.6 rise=12 targ v(out) val=0.6 rise=12
let toff[11] = d11*1e12
meas tran d12 trig v(in) val=0.6 rise=13 targ v(out) val=0.6 rise=13
let toff[12] = d12*1e12
meas tran d13 trig v(in) val=0.6 rise=14 targ v(out) val=0.6 rise=14
let toff[13] = d13*1e12
meas tran d14 trig v(in) val=0.6 rise=15 targ v(out) val=0.6 rise=15
let toff[14] = d14*1e12
meas tran d15 trig v(in) val=0.6 rise=16 targ v(out) val=0.6 rise=16
let toff[15] = d15*1e12
meas tran d16 trig v(in) val=0.6 rise=17 targ v(out) val=0.6 rise=17
let toff[16] = d16*1e12
meas tran d17 trig v(in) val=0.6 rise=18 targ v(out) val=0.6 rise=18
let toff[17] = d17*1e12
meas tran d18 trig v(in) val=0.6 rise=19 targ v(out) val=0.6 rise=19
let toff[18] = d18*1e12
meas tran d19 trig v(in) val=0.6 rise=20 targ v(out) val=0.6 rise=20
let toff[19] = d19*1e12
meas tran d20 trig v(in) val=0.6 rise=21 targ v(out) val=0.6 rise=21
let toff[20] = d20*1e12
meas tran d21 trig v(in) val=0.6 rise=22 targ v(out) val=0.6 rise=22
let toff[21] = d21*1e12
meas tran d22 trig v(in) val=0.6 rise=23 targ v(out) val=0.6 rise=23
let toff[22] = d22*1e12
meas tran d23 trig v(in) val=0.6 rise=24 targ v(out) val=0.6 rise=24
let toff[23] = d23*1e12
meas tran d24 trig v(in) val=0.6 rise=25 targ v(out) val=0.6 rise=25
let toff[24] = d24*1e12
meas tran d25 trig v(in) val=0.6 rise=26 targ v(out) val=0.6 rise=26
let toff[25] = d25*1e12
meas tran d26 trig v(in) val=0.6 rise=27 targ v(out) val=0.6 rise=27
let toff[26] = d26*1e12
meas tran d27 trig v(in) val=0.6 rise=28 targ v(out) val=0.6 rise=28
let toff[27] = d27*1e12
meas tran d28 trig v(in) val=0.6 rise=29 targ v(out) val=0.6 rise=29
let toff[28] = d28*1e12
meas tran d29 trig v(in) val=0.6 rise=30 targ v(out) val=0.6 rise=30
let toff[29] = d29*1e12
meas tran d30 trig v(in) val=0.6 rise=31 targ v(out) val=0.6 rise=31
let toff[30] = d30*1e12
meas tran d31 trig v(in) val=0.6 rise=32 targ v(out) val=0.6 rise=32
let toff[31] = d31*1e12

* FIGURES
let toff_c0_ps = toff[0]
let toff_c16_ps = toff[16]
let toff_c31_ps = toff[31]
let upper = toff[0,30]
let lower = toff[1,31]
let step = upper - lower
let min_step_ps = vecmin(step)
* upper code of the smallest step, and the number of steps that reverse
let min_step_code = vecmax((step le min_step_ps)*(vector(31) + 1))
let negative_steps = mean(step lt 0)*31
print toff
print step
print toff_c0_ps toff_c16_ps toff_c31_ps min_step_ps min_step_code negative_steps
.endc
.end
