Freta converter, both halves without the time amplifier

* DUT
xbootp vdd 0 trk inp vsp freta_boot
xbootn vdd 0 trk inn vsn freta_boot
xdisp vdd 0 dis disb vsp tripp clr freta_discharge
xdisn vdd 0 dis disb vsn tripn clr freta_discharge
ctripp tripp 0 10f
ctripn tripn 0 10f

* SUPPLY AND CLOCKS
vdd vdd 0 {vdd}
* The run starts in discharge, where every node has a DC path, so the operating
* point converges at ss_cold.
vtrk trk 0 pulse(0 {vdd} 0.2n 50p 50p 1.75n 4n)
vdis dis 0 pulse({vdd} 0 0.1n 50p 50p 2.1n 4n)
vdisb disb 0 pulse(0 {vdd} 0.1n 50p 50p 2.1n 4n)
* The trips are held until this stand-in for REF, 0.2 ns after DIS falls.
vclr clr 0 pulse(0 {vdd} 0.3n 50p 50p 1.6n 4n)

* INPUT STAIRCASE
* The first cycle is a warm-up that charges the boost capacitors. Each level
* changes during the previous discharge, so it has settled before track.
vinp srcp 0 pwl(0 0.6000 6.5e-09 0.6000 6.6e-09 0.6250 1.05e-08 0.6250 1.06e-08 0.6500 1.45e-08 0.6500 1.46e-08 0.6750 1.85e-08 0.6750 1.86e-08 0.7000 2.25e-08 0.7000 2.26e-08 0.7250 2.65e-08 0.7250 2.66e-08 0.7500 3.05e-08 0.7500 3.06e-08 0.7750 3.45e-08 0.7750 3.46e-08 0.8000 3.85e-08 0.8000 3.86e-08 0.8250 4.25e-08 0.8250 4.26e-08 0.8500 4.65e-08 0.8500 4.66e-08 0.8750 5.05e-08 0.8750 5.06e-08 0.9000 5.45e-08 0.9000 5.46e-08 0.9250 5.85e-08 0.9250 5.86e-08 0.9500 6.25e-08 0.9500 6.26e-08 0.9750 6.65e-08 0.9750 6.66e-08 1.0000)
vinn srcn 0 pwl(0 1.0000 6.5e-09 1.0000 6.6e-09 0.9750 1.05e-08 0.9750 1.06e-08 0.9500 1.45e-08 0.9500 1.46e-08 0.9250 1.85e-08 0.9250 1.86e-08 0.9000 2.25e-08 0.9000 2.26e-08 0.8750 2.65e-08 0.8750 2.66e-08 0.8500 3.05e-08 0.8500 3.06e-08 0.8250 3.45e-08 0.8250 3.46e-08 0.8000 3.85e-08 0.8000 3.86e-08 0.7750 4.25e-08 0.7750 4.26e-08 0.7500 4.65e-08 0.7500 4.66e-08 0.7250 5.05e-08 0.7250 5.06e-08 0.7000 5.45e-08 0.7000 5.46e-08 0.6750 5.85e-08 0.6750 5.86e-08 0.6500 6.25e-08 0.6500 6.26e-08 0.6250 6.65e-08 0.6250 6.66e-08 0.6000)
rinp srcp inp 100
rinn srcn inn 100

.control
save v(dis) v(tripp) v(tripn)
tran 2p 72n
let delta = vector(17)
meas tran tp0 trig v(dis) val=0.6 rise=2 targ v(tripp) val=0.6 rise=2
meas tran tn0 trig v(dis) val=0.6 rise=2 targ v(tripn) val=0.6 rise=2
let delta[0] = (tp0 - tn0)*1e12
meas tran tp1 trig v(dis) val=0.6 rise=3 targ v(tripp) val=0.6 rise=3
meas tran tn1 trig v(dis) val=0.6 rise=3 targ v(tripn) val=0.6 rise=3
let delta[1] = (tp1 - tn1)*1e12
meas tran tp2 trig v(dis) val=0.6 rise=4 targ v(tripp) val=0.6 rise=4
meas tran tn2 trig v(dis) val=0.6 rise=4 targ v(tripn) val=0.6 rise=4
let delta[2] = (tp2 - tn2)*1e12
meas tran tp3 trig v(dis) val=0.6 rise=5 targ v(tripp) val=0.6 rise=5
meas tran tn3 trig v(dis) val=0.6 rise=5 targ v(tripn) val=0.6 rise=5
let delta[3] = (tp3 - tn3)*1e12
meas tran tp4 trig v(dis) val=0.6 rise=6 targ v(tripp) val=0.6 rise=6
meas tran tn4 trig v(dis) val=0.6 rise=6 targ v(tripn) val=0.6 rise=6
let delta[4] = (tp4 - tn4)*1e12
meas tran tp5 trig v(dis) val=0.6 rise=7 targ v(tripp) val=0.6 rise=7
meas tran tn5 trig v(dis) val=0.6 rise=7 targ v(tripn) val=0.6 rise=7
let delta[5] = (tp5 - tn5)*1e12
meas tran tp6 trig v(dis) val=0.6 rise=8 targ v(tripp) val=0.6 rise=8
meas tran tn6 trig v(dis) val=0.6 rise=8 targ v(tripn) val=0.6 rise=8
let delta[6] = (tp6 - tn6)*1e12
meas tran tp7 trig v(dis) val=0.6 rise=9 targ v(tripp) val=0.6 rise=9
meas tran tn7 trig v(dis) val=0.6 rise=9 targ v(tripn) val=0.6 rise=9
let delta[7] = (tp7 - tn7)*1e12
meas tran tp8 trig v(dis) val=0.6 rise=10 targ v(tripp) val=0.6 rise=10
meas tran tn8 trig v(dis) val=0.6 rise=10 targ v(tripn) val=0.6 rise=10
let delta[8] = (tp8 - tn8)*1e12
meas tran tp9 trig v(dis) val=0.6 rise=11 targ v(tripp) val=0.6 rise=11
meas tran tn9 trig v(dis) val=0.6 rise=11 targ v(tripn) val=0.6 rise=11
let delta[9] = (tp9 - tn9)*1e12
meas tran tp10 trig v(dis) val=0.6 rise=12 targ v(tripp) val=0.6 rise=12
meas tran tn10 trig v(dis) val=0.6 rise=12 targ v(tripn) val=0.6 rise=12
let delta[10] = (tp10 - tn10)*1e12
meas tran tp11 trig v(dis) val=0.6 rise=13 targ v(tripp) val=0.6 rise=13
meas tran tn11 trig v(dis) val=0.6 rise=13 targ v(tripn) val=0.6 rise=13
let delta[11] = (tp11 - tn11)*1e12
meas tran tp12 trig v(dis) val=0.6 rise=14 targ v(tripp) val=0.6 rise=14
meas tran tn12 trig v(dis) val=0.6 rise=14 targ v(tripn) val=0.6 rise=14
let delta[12] = (tp12 - tn12)*1e12
meas tran tp13 trig v(dis) val=0.6 rise=15 targ v(tripp) val=0.6 rise=15
meas tran tn13 trig v(dis) val=0.6 rise=15 targ v(tripn) val=0.6 rise=15
let delta[13] = (tp13 - tn13)*1e12
meas tran tp14 trig v(dis) val=0.6 rise=16 targ v(tripp) val=0.6 rise=16
meas tran tn14 trig v(dis) val=0.6 rise=16 targ v(tripn) val=0.6 rise=16
let delta[14] = (tp14 - tn14)*1e12
meas tran tp15 trig v(dis) val=0.6 rise=17 targ v(tripp) val=0.6 rise=17
meas tran tn15 trig v(dis) val=0.6 rise=17 targ v(tripn) val=0.6 rise=17
let delta[15] = (tp15 - tn15)*1e12
meas tran tp16 trig v(dis) val=0.6 rise=18 targ v(tripp) val=0.6 rise=18
meas tran tn16 trig v(dis) val=0.6 rise=18 targ v(tripn) val=0.6 rise=18
let delta[16] = (tp16 - tn16)*1e12

* LEVELS AND CUBIC FIT
let x = 0.05*vector(17) - 0.4
let n = length(x)
let s2 = mean(x^2)*n
let s4 = mean(x^4)*n
let s6 = mean(x^6)*n
let sy = mean(delta)*n
let sxy = mean(x*delta)*n
let sx2y = mean(x^2*delta)*n
let sx3y = mean(x^3*delta)*n
let detodd = s2*s6 - s4*s4
let a1 = (sxy*s6 - sx3y*s4)/detodd
let a3 = (sx3y*s2 - sxy*s4)/detodd
let deteven = n*s4 - s2*s2
let a0 = (sy*s4 - sx2y*s2)/deteven
let a2 = (sx2y*n - sy*s2)/deteven
let residual = delta - (a0 + a1*x + a2*x^2 + a3*x^3)

* FIGURES
let span = delta[16] - delta[0]
let half_span_ps = span/2
let compression_pct = 100*(1 - span/(2*(delta[12] - delta[4])))
let cubic_residual_pct = 100*vecmax(abs(residual))/span
print half_span_ps compression_pct cubic_residual_pct
.endc
.end
