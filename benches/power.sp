* Freta power: 20 cycles of a -1 dBFS sine near Nyquist at code 16 with FORCE
.include ../spice/freta_top.spice
.include ../spice/freta_core.spice
.include ../spice/freta_checker.spice

* SUPPLIES AND BENCH REFERENCES
* The supply ramps and the run starts with uic, because the clock generator's loop and the
* floating boot nodes have no operating point at ss_cold.
vdd vdd 0 pwl(0 0 2n {vdd})
vddref vddref 0 {vdd}
iref vddref iref {iref}
vref vrefs 0 {vref}
rref vrefs vref 10

* CLOCK AND CONTROL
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

* INPUT: -1 dBFS at 123.046875 MHz (63 cycles in 512 samples), 0.2 V peak per pin at full scale
.param amplitude={0.2*0.891}
vinp vinps 0 sin({vcm} {amplitude} 123.046875meg)
vinn vinns 0 sin({vcm} {-amplitude} 123.046875meg)
rinp vinps vinp 100
rinn vinns vinn 100

xdut vdd 0 clk rst_n force cf0 cf1 cf2 cf3 cf4 vinp vinn vref iref outp outn done c0 c1 c2 c3 c4 freta_top
xloadp tdcp outp vdd 0 sg13g2_buf_1
xloadn tdcn outn vdd 0 sg13g2_buf_1

.control
save v(vdd) i(vdd) i(vddref)
tran 5p 108n uic
let idd = -i(vdd)
let ireference = -i(vddref)
wrdata power.dat v(vdd) idd ireference
.endc
.end
