* Freta sampling: tap and input conversions of the same levels at codes 8 and 16
.include ../spice/freta_core.spice

* SUPPLIES, BIAS AND LADDER
vdd vdd 0 {vdd}
vddref vddref 0 {vdd}
iref vddref iref {iref}
xbias vdd 0 iref vbn vbp vbni vbpi freta_bias
vref vref 0 {vref}
xladder vdd 0 vref vdd fsp hsp cm hsn fsn freta_ladder
cwfsp fsp 0 15f
cwhsp hsp 0 15f
cwhsn hsn 0 15f
cwfsn fsn 0 15f
cwcm cm 0 10f

* CLOCK
vclk clks 0 pulse(0 {vdd} 0 50p 50p 1.95n 4n)
rclk clks clk 50
xclk vdd 0 clk trk dis disb ref freta_clkgen

* CODE, static logic levels
.param b0=0 b1=0 b2=0 b3=1 b4=0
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

* SCHEDULE
* Cycles 0 to 2 settle on the input at CM. Cycles 3 to 6 convert +FS, -FS, +HS and -HS through
* the taps, cycles 7 to 10 the same levels through the input. A select changes 2.15 ns into the
* cycle before its conversion, while TRK is low, as the search logic's selects do.
vselin selins 0 pwl(0 {vdd} 10.15n {vdd} 10.2n 0 26.15n 0 26.2n {vdd})
vsel0 sel0s 0 pwl(0 0 10.15n 0 10.2n {vdd} 14.15n {vdd} 14.2n 0)
vsel2 sel2s 0 pwl(0 0 14.15n 0 14.2n {vdd} 18.15n {vdd} 18.2n 0)
vsel1 sel1s 0 pwl(0 0 18.15n 0 18.2n {vdd} 22.15n {vdd} 22.2n 0)
vsel3 sel3s 0 pwl(0 0 22.15n 0 22.2n {vdd} 26.15n {vdd} 26.2n 0)
xbselin selin selins vdd 0 sg13g2_buf_1
xbsel0 sel0 sel0s vdd 0 sg13g2_buf_1
xbsel1 sel1 sel1s vdd 0 sg13g2_buf_1
xbsel2 sel2 sel2s vdd 0 sg13g2_buf_1
xbsel3 sel3 sel3s vdd 0 sg13g2_buf_1

* INPUT
* The input levels are copied from the ladder's own taps, so both paths see the same voltages.
* Level 0 is CM, then +FS, -FS, +HS and -HS, changed 3 ns into the cycle before their conversion.
vlevel level 0 pwl(0 0 27n 0 27.05n 1 31n 1 31.05n 2 35n 2 35.05n 3 39n 3 39.05n 4)
binp vinps 0 v = v(level) < 0.5 ? v(cm) : v(level) < 1.5 ? v(fsp) : v(level) < 2.5 ? v(fsn) : v(level) < 3.5 ? v(hsp) : v(hsn)
binn vinns 0 v = v(level) < 0.5 ? v(cm) : v(level) < 1.5 ? v(fsn) : v(level) < 2.5 ? v(fsp) : v(level) < 3.5 ? v(hsn) : v(hsp)
rinp vinps vinp 100
rinn vinns vinn 100

* CORE WITH ITS LOADS
xcore vdd 0 trk selin sel0 sel1 sel2 sel3 dis disb ref vinp vinn fsp hsp hsn fsn vsp vsn vbn vbp
+ c0 c1 c2 c3 c4 outp outn freta_core
xloadp tdcp outp vdd 0 sg13g2_buf_1
xloadn tdcn outn vdd 0 sg13g2_buf_1

.control
save v(outp) v(outn) v(vsp) v(vsn) v(trk) v(dis)
tran 5p 46n
wrdata sampling_8.dat v(outp) v(outn) v(vsp) v(vsn) v(trk) v(dis)
alterparam b3=0
alterparam b4=1
reset
tran 5p 46n
wrdata sampling_16.dat v(outp) v(outn) v(vsp) v(vsn) v(trk) v(dis)
.endc
.end
