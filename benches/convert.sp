* Freta convert: 17-level static sweep at code 16 with FORCE, and over-range levels
.include ../spice/freta_top.spice
.include ../spice/freta_core.spice
.include ../spice/freta_checker.spice

* SUPPLIES AND BENCH REFERENCES
vdd vdd 0 {vdd}
vref vrefs 0 {vref}
rref vrefs vref 10
iref vdd iref {iref}

* CLOCK, 250 MHz through the generator's 50 ohm
vclk clks 0 pulse(0 {vdd} 0 50p 50p 1.95n 4n)
rclk clks clk 50
vrst rst_n 0 pwl(0 0 1n 0 1.05n {vdd})
vforce force 0 {vdd}
vcf0 cf0 0 0
vcf1 cf1 0 0
vcf2 cf2 0 0
vcf3 cf3 0 0
vcf4 cf4 0 {vdd}

* INPUT
* Four settling cycles at -FS, the 17 levels from -FS to +FS, then -1.5 FS and +1.5 FS.
* Each level is applied 2.3 ns into the cycle before it, while the sampler holds.
.param vcm_in={vcm}
.param lsb=0.05
.func lev(k) {k*lsb - 0.4}
vinp vinps 0 pwl(0 {vcm_in+lev(0)/2}
+ 14.3n {vcm_in+lev(0)/2}  14.35n {vcm_in+lev(1)/2}  18.3n {vcm_in+lev(1)/2}  18.35n {vcm_in+lev(2)/2}
+ 22.3n {vcm_in+lev(2)/2}  22.35n {vcm_in+lev(3)/2}  26.3n {vcm_in+lev(3)/2}  26.35n {vcm_in+lev(4)/2}
+ 30.3n {vcm_in+lev(4)/2}  30.35n {vcm_in+lev(5)/2}  34.3n {vcm_in+lev(5)/2}  34.35n {vcm_in+lev(6)/2}
+ 38.3n {vcm_in+lev(6)/2}  38.35n {vcm_in+lev(7)/2}  42.3n {vcm_in+lev(7)/2}  42.35n {vcm_in+lev(8)/2}
+ 46.3n {vcm_in+lev(8)/2}  46.35n {vcm_in+lev(9)/2}  50.3n {vcm_in+lev(9)/2}  50.35n {vcm_in+lev(10)/2}
+ 54.3n {vcm_in+lev(10)/2} 54.35n {vcm_in+lev(11)/2} 58.3n {vcm_in+lev(11)/2} 58.35n {vcm_in+lev(12)/2}
+ 62.3n {vcm_in+lev(12)/2} 62.35n {vcm_in+lev(13)/2} 66.3n {vcm_in+lev(13)/2} 66.35n {vcm_in+lev(14)/2}
+ 70.3n {vcm_in+lev(14)/2} 70.35n {vcm_in+lev(15)/2} 74.3n {vcm_in+lev(15)/2} 74.35n {vcm_in+lev(16)/2}
+ 78.3n {vcm_in+lev(16)/2} 78.35n {vcm_in-0.3} 82.3n {vcm_in-0.3} 82.35n {vcm_in+0.3})
vinn vinns 0 pwl(0 {vcm_in-lev(0)/2}
+ 14.3n {vcm_in-lev(0)/2}  14.35n {vcm_in-lev(1)/2}  18.3n {vcm_in-lev(1)/2}  18.35n {vcm_in-lev(2)/2}
+ 22.3n {vcm_in-lev(2)/2}  22.35n {vcm_in-lev(3)/2}  26.3n {vcm_in-lev(3)/2}  26.35n {vcm_in-lev(4)/2}
+ 30.3n {vcm_in-lev(4)/2}  30.35n {vcm_in-lev(5)/2}  34.3n {vcm_in-lev(5)/2}  34.35n {vcm_in-lev(6)/2}
+ 38.3n {vcm_in-lev(6)/2}  38.35n {vcm_in-lev(7)/2}  42.3n {vcm_in-lev(7)/2}  42.35n {vcm_in-lev(8)/2}
+ 46.3n {vcm_in-lev(8)/2}  46.35n {vcm_in-lev(9)/2}  50.3n {vcm_in-lev(9)/2}  50.35n {vcm_in-lev(10)/2}
+ 54.3n {vcm_in-lev(10)/2} 54.35n {vcm_in-lev(11)/2} 58.3n {vcm_in-lev(11)/2} 58.35n {vcm_in-lev(12)/2}
+ 62.3n {vcm_in-lev(12)/2} 62.35n {vcm_in-lev(13)/2} 66.3n {vcm_in-lev(13)/2} 66.35n {vcm_in-lev(14)/2}
+ 70.3n {vcm_in-lev(14)/2} 70.35n {vcm_in-lev(15)/2} 74.3n {vcm_in-lev(15)/2} 74.35n {vcm_in-lev(16)/2}
+ 78.3n {vcm_in-lev(16)/2} 78.35n {vcm_in+0.3} 82.3n {vcm_in+0.3} 82.35n {vcm_in-0.3})
rinp vinps vinp 100
rinn vinns vinn 100

* DEVICE UNDER TEST AND ITS TDC LOAD
xdut vdd 0 clk rst_n force cf0 cf1 cf2 cf3 cf4 vinp vinn vref iref outp outn done c0 c1 c2 c3 c4 freta_top
xloadp tdcp outp vdd 0 sg13g2_buf_1
xloadn tdcn outn vdd 0 sg13g2_buf_1

.control
save v(outp) v(outn)
tran 5p 88n
wrdata convert.dat v(outp) v(outn)
.endc
.end
