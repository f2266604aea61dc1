* Freta offset: core alone at codes 0 and 31, inputs -FS, zero and +FS
.include ../spice/freta_core.spice

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
vddref vddref 0 {vdd}
iref vddref iref {iref}
xbias vdd 0 iref vbn vbp vbni vbpi freta_bias
cbni vbni 0 100f
cbpi vbpi vdd 100f

* CLOCK
vclk clks 0 pulse(0 {vdd} 0 50p 50p 1.95n 4n)
rclk clks clk 50
xclk vdd 0 clk trk dis disb ref freta_clkgen

* CODE, static logic levels
.param b0=0 b1=0 b2=0 b3=0 b4=0
vc0 c0s 0 {vdd*b0}
vc1 c1s 0 {vdd*b1}
vc2 c2s 0 {vdd*b2}
vc3 c3s 0 {vdd*b3}
vc4 c4s 0 {vdd*b4}
xb0 c0 c0s vdd 0 sg13g2_buf_2
xb1 c1 c1s vdd 0 sg13g2_buf_2
xb2 c2 c2s vdd 0 sg13g2_buf_2
xb3 c3 c3s vdd 0 sg13g2_buf_2
xb4 c4 c4s vdd 0 sg13g2_buf_2

* INPUT: -FS in cycles 0 and 1, zero in cycle 2, +FS in cycle 3
vinp vinps 0 pwl(0 {vcm-0.2} 7n {vcm-0.2} 7.05n {vcm} 11n {vcm} 11.05n {vcm+0.2})
vinn vinns 0 pwl(0 {vcm+0.2} 7n {vcm+0.2} 7.05n {vcm} 11n {vcm} 11.05n {vcm-0.2})
rinp vinps vinp 100
rinn vinns vinn 100

* CORE WITH ITS LOADS
* Taps tied to the inputs, as the idle ladder paths sit on C_S
xcore vdd 0 trk vdd 0 0 0 0 dis disb ref vinp vinn vinp vinp vinn vinn vsp vsn vbn vbp c0 c1 c2 c3 c4 outp outn
+ freta_core
xloadp tdcp outp vdd 0 sg13g2_buf_1
xloadn tdcn outn vdd 0 sg13g2_buf_1

.control
save v(outp) v(outn)
tran 10p 17n
wrdata offset_0.dat v(outp) v(outn)
alterparam b0=1
alterparam b1=1
alterparam b2=1
alterparam b3=1
alterparam b4=1
reset
tran 10p 17n
wrdata offset_31.dat v(outp) v(outn)
.endc
.end
