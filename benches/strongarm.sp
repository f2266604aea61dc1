Freta comparator: residual offset after offset cancellation, and clock to decision
.param vin=0 vin2=0

* SUPPLY AND INPUTS
* Both inputs are integrator plates (0.5 pF each) near the dummy node, 0.44 VDD. They sit at
* the same voltage during AZ, as the plate reset holds them.
.param vpl={0.44*vdd}
vdd vdd 0 {vdd}
vinn nsrc 0 {vpl}
rinn nsrc inn 1k
cinn inn 0 500f
vinp psrc 0 pwl(0 {vpl} 6.5n {vpl} 6.6n {vpl+vin} 12n {vpl+vin} 12.1n {vpl+vin2})
rinp psrc inp 1k
cinp inp 0 500f

* AZ FOR THE FIRST CYCLE, STROBES IN THE THIRD AND FIFTH
vaz azsrc 0 pwl(0 {vdd} 4.1n {vdd} 4.13n 0)
vclk clksrc 0 pwl(0 0 8.1n 0 8.13n {vdd} 12.1n {vdd} 12.13n 0 16.1n 0 16.13n {vdd} 20.1n {vdd} 20.13n 0)
xb1 az azsrc vdd 0 sg13g2_buf_1
xb2 clk clksrc vdd 0 sg13g2_buf_1

xdut vdd 0 vdd inp inn clk az dec freta_strongarm

.control
save v(dec) v(clk)
let lo = -10e-3
let hi = 10e-3
let mid = 0
let n = 0

* BISECTION ON THE INPUT, DEC = 1 MEANS INP ABOVE INN PLUS OFFSET
while n < 14
  let mid = (lo + hi) / 2
  alterparam vin = $&mid
  reset
  tran 10p 10n
  meas tran decv find v(dec) at=9.9n
  if decv > 0.6
    let hi = mid
  else
    let lo = mid
  end
  let n = n + 1
end
let residual_offset_mv = 1e3 * (lo + hi) / 2
let residual_offset_abs_mv = abs(residual_offset_mv)
echo "residual_offset_mv = $&residual_offset_mv"
echo "residual_offset_abs_mv = $&residual_offset_abs_mv"

* CLOCK TO DECISION, 0.1 MV PAST THE OFFSET AFTER A LOW DECISION
let vlow = (lo + hi) / 2 - 1e-3
let vtest = (lo + hi) / 2 + 1e-4
alterparam vin = $&vlow
alterparam vin2 = $&vtest
reset
tran 2p 18n
meas tran decision trig v(clk) val=0.6 rise=2 targ v(dec) val=0.6 rise=1
let decision_ps = 1e12 * decision
echo "decision_ps = $&decision_ps"
.endc
.end
