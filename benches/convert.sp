* Freta convert: 17-level static sweep at code 16 with FORCE, and over-range levels
.include ../spice/freta_top.spice
.include ../spice/freta_core.spice
.include ../spice/freta_checker.spice

* SUPPLIES AND BENCH REFERENCES
* The supply ramps and the run starts with uic, because the clock generator's loop and the
* floating boot nodes have no operating point at ss_cold.
vdd vdd 0 pwl(0 0 2n {vdd})
vddref vddref 0 {vdd}
vref vrefs 0 {vref}
rref vrefs vref 10
iref vddref iref {iref}

* CLOCK, 250 MHz through the generator's 50 ohm
vclkunit clkunit 0 pulse(0 1 0 50p 50p 1.95n 4n)
bclk clks 0 v = v(vdd)*v(clkunit)
rclk clks clk 50
vrst rst_n 0 pwl(0 0 3n 0 3.05n {vdd})
vforce force 0 {vdd}
vcf0 cf0 0 0
vcf1 cf1 0 0
vcf2 cf2 0 0
vcf3 cf3 0 0
vcf4 cf4 0 {vdd}

* INPUT
* Ten cycles at -FS while the bias settles after the supply ramp, the 17 levels from -FS to +FS,
* then -1.5 FS and +1.5 FS. Each level is applied 3 ns into the cycle before it, once the gated
* input switches are fully off.
.param vcm_in={vcm}
.param lsb=0.05
.func lev(k) {k*lsb - 0.4}
vinp vinps 0 pwl(0 {vcm_in+lev(0)/2}
+ 43n {vcm_in+lev(0)/2}  43.05n {vcm_in+lev(1)/2}  47n {vcm_in+lev(1)/2}  47.05n {vcm_in+lev(2)/2}
+ 51n {vcm_in+lev(2)/2}  51.05n {vcm_in+lev(3)/2}  55n {vcm_in+lev(3)/2}  55.05n {vcm_in+lev(4)/2}
+ 59n {vcm_in+lev(4)/2}  59.05n {vcm_in+lev(5)/2}  63n {vcm_in+lev(5)/2}  63.05n {vcm_in+lev(6)/2}
+ 67n {vcm_in+lev(6)/2}  67.05n {vcm_in+lev(7)/2}  71n {vcm_in+lev(7)/2}  71.05n {vcm_in+lev(8)/2}
+ 75n {vcm_in+lev(8)/2}  75.05n {vcm_in+lev(9)/2}  79n {vcm_in+lev(9)/2}  79.05n {vcm_in+lev(10)/2}
+ 83n {vcm_in+lev(10)/2}  83.05n {vcm_in+lev(11)/2}  87n {vcm_in+lev(11)/2}  87.05n {vcm_in+lev(12)/2}
+ 91n {vcm_in+lev(12)/2}  91.05n {vcm_in+lev(13)/2}  95n {vcm_in+lev(13)/2}  95.05n {vcm_in+lev(14)/2}
+ 99n {vcm_in+lev(14)/2}  99.05n {vcm_in+lev(15)/2}  103n {vcm_in+lev(15)/2}  103.05n {vcm_in+lev(16)/2}
+ 107n {vcm_in+lev(16)/2} 107.05n {vcm_in-0.3} 111n {vcm_in-0.3} 111.05n {vcm_in+0.3})
vinn vinns 0 pwl(0 {vcm_in-lev(0)/2}
+ 43n {vcm_in-lev(0)/2}  43.05n {vcm_in-lev(1)/2}  47n {vcm_in-lev(1)/2}  47.05n {vcm_in-lev(2)/2}
+ 51n {vcm_in-lev(2)/2}  51.05n {vcm_in-lev(3)/2}  55n {vcm_in-lev(3)/2}  55.05n {vcm_in-lev(4)/2}
+ 59n {vcm_in-lev(4)/2}  59.05n {vcm_in-lev(5)/2}  63n {vcm_in-lev(5)/2}  63.05n {vcm_in-lev(6)/2}
+ 67n {vcm_in-lev(6)/2}  67.05n {vcm_in-lev(7)/2}  71n {vcm_in-lev(7)/2}  71.05n {vcm_in-lev(8)/2}
+ 75n {vcm_in-lev(8)/2}  75.05n {vcm_in-lev(9)/2}  79n {vcm_in-lev(9)/2}  79.05n {vcm_in-lev(10)/2}
+ 83n {vcm_in-lev(10)/2}  83.05n {vcm_in-lev(11)/2}  87n {vcm_in-lev(11)/2}  87.05n {vcm_in-lev(12)/2}
+ 91n {vcm_in-lev(12)/2}  91.05n {vcm_in-lev(13)/2}  95n {vcm_in-lev(13)/2}  95.05n {vcm_in-lev(14)/2}
+ 99n {vcm_in-lev(14)/2}  99.05n {vcm_in-lev(15)/2}  103n {vcm_in-lev(15)/2}  103.05n {vcm_in-lev(16)/2}
+ 107n {vcm_in-lev(16)/2} 107.05n {vcm_in+0.3} 111n {vcm_in+0.3} 111.05n {vcm_in-0.3})
rinp vinps vinp 100
rinn vinns vinn 100

* DEVICE UNDER TEST AND ITS TDC LOAD
xdut vdd 0 clk rst_n force cf0 cf1 cf2 cf3 cf4 vinp vinn vref iref outp outn done c0 c1 c2 c3 c4 freta_top
xloadp tdcp outp vdd 0 sg13g2_buf_1
xloadn tdcn outn vdd 0 sg13g2_buf_1

.control
save v(outp) v(outn)
tran 5p 118n uic
wrdata convert.dat v(outp) v(outn)
.endc
.end
