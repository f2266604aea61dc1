Freta checker: one M = 3 decision with bench edges, DEC for three compression levels
.param d=0 en=1

* SUPPLIES, LADDER AND BIAS DIODES
* The integrator and comparator run on their own supply so that their EN-low current can be read.
vdd vdd 0 {vdd}
vddc vddc 0 {vdd}
vref vref 0 {vref}
ven ensrc 0 pwl(0 0 1n 0 1.03n {en*vdd})
xladder vdd 0 vref en fsp hsp cm hsn fsn freta_ladder
ibn vdd vbni {iref}
xbn vbni vbni 0 0 sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
ibp vbpi 0 {iref}
xbp vbpi vbpi vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* SEQUENCE
* EN rises at 1 ns, R1 starts at 40 ns, conversions run from 48 ns
* and the strobe is at 96.08 ns. T(+FS) = 50 ps, T(+HS) = 25 ps + d.
vdrive_outp outpsrc 0 pwl(0 0 {2.0000e-09+0.65e-9+0.5*(0)} 0 {2.0300e-09+0.65e-9+0.5*(0)} {vdd}
+ 4.3000e-09 {vdd} 4.3300e-09 0 {6.0000e-09+0.65e-9+0.5*(0)} 0 {6.0300e-09+0.65e-9+0.5*(0)} {vdd}
+ 8.3000e-09 {vdd} 8.3300e-09 0 {1.0000e-08+0.65e-9+0.5*(0)} 0 {1.0030e-08+0.65e-9+0.5*(0)} {vdd}
+ 1.2300e-08 {vdd} 1.2330e-08 0 {1.4000e-08+0.65e-9+0.5*(0)} 0 {1.4030e-08+0.65e-9+0.5*(0)} {vdd}
+ 1.6300e-08 {vdd} 1.6330e-08 0 {1.8000e-08+0.65e-9+0.5*(0)} 0 {1.8030e-08+0.65e-9+0.5*(0)} {vdd}
+ 2.0300e-08 {vdd} 2.0330e-08 0 {2.2000e-08+0.65e-9+0.5*(0)} 0 {2.2030e-08+0.65e-9+0.5*(0)} {vdd}
+ 2.4300e-08 {vdd} 2.4330e-08 0 {2.6000e-08+0.65e-9+0.5*(0)} 0 {2.6030e-08+0.65e-9+0.5*(0)} {vdd}
+ 2.8300e-08 {vdd} 2.8330e-08 0 {3.0000e-08+0.65e-9+0.5*(0)} 0 {3.0030e-08+0.65e-9+0.5*(0)} {vdd}
+ 3.2300e-08 {vdd} 3.2330e-08 0 {3.4000e-08+0.65e-9+0.5*(0)} 0 {3.4030e-08+0.65e-9+0.5*(0)} {vdd}
+ 3.6300e-08 {vdd} 3.6330e-08 0 {3.8000e-08+0.65e-9+0.5*(0)} 0 {3.8030e-08+0.65e-9+0.5*(0)} {vdd}
+ 4.0300e-08 {vdd} 4.0330e-08 0 {4.2000e-08+0.65e-9+0.5*(0)} 0 {4.2030e-08+0.65e-9+0.5*(0)} {vdd}
+ 4.4300e-08 {vdd} 4.4330e-08 0 {4.6000e-08+0.65e-9+0.5*(0)} 0 {4.6030e-08+0.65e-9+0.5*(0)} {vdd}
+ 4.8300e-08 {vdd} 4.8330e-08 0 {5.0000e-08+0.65e-9+0.5*(50e-12)} 0
+ {5.0030e-08+0.65e-9+0.5*(50e-12)} {vdd} 5.2300e-08 {vdd} 5.2330e-08 0
+ {5.4000e-08+0.65e-9+0.5*(-(25e-12+d))} 0 {5.4030e-08+0.65e-9+0.5*(-(25e-12+d))} {vdd} 5.6300e-08
+ {vdd} 5.6330e-08 0 {5.8000e-08+0.65e-9+0.5*(-50e-12)} 0 {5.8030e-08+0.65e-9+0.5*(-50e-12)} {vdd}
+ 6.0300e-08 {vdd} 6.0330e-08 0 {6.2000e-08+0.65e-9+0.5*((25e-12+d))} 0
+ {6.2030e-08+0.65e-9+0.5*((25e-12+d))} {vdd} 6.4300e-08 {vdd} 6.4330e-08 0
+ {6.6000e-08+0.65e-9+0.5*(50e-12)} 0 {6.6030e-08+0.65e-9+0.5*(50e-12)} {vdd} 6.8300e-08 {vdd}
+ 6.8330e-08 0 {7.0000e-08+0.65e-9+0.5*(-(25e-12+d))} 0 {7.0030e-08+0.65e-9+0.5*(-(25e-12+d))} {vdd}
+ 7.2300e-08 {vdd} 7.2330e-08 0 {7.4000e-08+0.65e-9+0.5*(-50e-12)} 0
+ {7.4030e-08+0.65e-9+0.5*(-50e-12)} {vdd} 7.6300e-08 {vdd} 7.6330e-08 0
+ {7.8000e-08+0.65e-9+0.5*((25e-12+d))} 0 {7.8030e-08+0.65e-9+0.5*((25e-12+d))} {vdd} 8.0300e-08
+ {vdd} 8.0330e-08 0 {8.2000e-08+0.65e-9+0.5*(50e-12)} 0 {8.2030e-08+0.65e-9+0.5*(50e-12)} {vdd}
+ 8.4300e-08 {vdd} 8.4330e-08 0 {8.6000e-08+0.65e-9+0.5*(-(25e-12+d))} 0
+ {8.6030e-08+0.65e-9+0.5*(-(25e-12+d))} {vdd} 8.8300e-08 {vdd} 8.8330e-08 0
+ {9.0000e-08+0.65e-9+0.5*(-50e-12)} 0 {9.0030e-08+0.65e-9+0.5*(-50e-12)} {vdd} 9.2300e-08 {vdd}
+ 9.2330e-08 0 {9.4000e-08+0.65e-9+0.5*((25e-12+d))} 0 {9.4030e-08+0.65e-9+0.5*((25e-12+d))} {vdd}
+ 9.6300e-08 {vdd} 9.6330e-08 0 {9.8000e-08+0.65e-9+0.5*(0)} 0 {9.8030e-08+0.65e-9+0.5*(0)} {vdd}
+ 1.0030e-07 {vdd} 1.0033e-07 0)
vdrive_outn outnsrc 0 pwl(0 0 {2.0000e-09+0.65e-9-0.5*(0)} 0 {2.0300e-09+0.65e-9-0.5*(0)} {vdd}
+ 4.3000e-09 {vdd} 4.3300e-09 0 {6.0000e-09+0.65e-9-0.5*(0)} 0 {6.0300e-09+0.65e-9-0.5*(0)} {vdd}
+ 8.3000e-09 {vdd} 8.3300e-09 0 {1.0000e-08+0.65e-9-0.5*(0)} 0 {1.0030e-08+0.65e-9-0.5*(0)} {vdd}
+ 1.2300e-08 {vdd} 1.2330e-08 0 {1.4000e-08+0.65e-9-0.5*(0)} 0 {1.4030e-08+0.65e-9-0.5*(0)} {vdd}
+ 1.6300e-08 {vdd} 1.6330e-08 0 {1.8000e-08+0.65e-9-0.5*(0)} 0 {1.8030e-08+0.65e-9-0.5*(0)} {vdd}
+ 2.0300e-08 {vdd} 2.0330e-08 0 {2.2000e-08+0.65e-9-0.5*(0)} 0 {2.2030e-08+0.65e-9-0.5*(0)} {vdd}
+ 2.4300e-08 {vdd} 2.4330e-08 0 {2.6000e-08+0.65e-9-0.5*(0)} 0 {2.6030e-08+0.65e-9-0.5*(0)} {vdd}
+ 2.8300e-08 {vdd} 2.8330e-08 0 {3.0000e-08+0.65e-9-0.5*(0)} 0 {3.0030e-08+0.65e-9-0.5*(0)} {vdd}
+ 3.2300e-08 {vdd} 3.2330e-08 0 {3.4000e-08+0.65e-9-0.5*(0)} 0 {3.4030e-08+0.65e-9-0.5*(0)} {vdd}
+ 3.6300e-08 {vdd} 3.6330e-08 0 {3.8000e-08+0.65e-9-0.5*(0)} 0 {3.8030e-08+0.65e-9-0.5*(0)} {vdd}
+ 4.0300e-08 {vdd} 4.0330e-08 0 {4.2000e-08+0.65e-9-0.5*(0)} 0 {4.2030e-08+0.65e-9-0.5*(0)} {vdd}
+ 4.4300e-08 {vdd} 4.4330e-08 0 {4.6000e-08+0.65e-9-0.5*(0)} 0 {4.6030e-08+0.65e-9-0.5*(0)} {vdd}
+ 4.8300e-08 {vdd} 4.8330e-08 0 {5.0000e-08+0.65e-9-0.5*(50e-12)} 0
+ {5.0030e-08+0.65e-9-0.5*(50e-12)} {vdd} 5.2300e-08 {vdd} 5.2330e-08 0
+ {5.4000e-08+0.65e-9-0.5*(-(25e-12+d))} 0 {5.4030e-08+0.65e-9-0.5*(-(25e-12+d))} {vdd} 5.6300e-08
+ {vdd} 5.6330e-08 0 {5.8000e-08+0.65e-9-0.5*(-50e-12)} 0 {5.8030e-08+0.65e-9-0.5*(-50e-12)} {vdd}
+ 6.0300e-08 {vdd} 6.0330e-08 0 {6.2000e-08+0.65e-9-0.5*((25e-12+d))} 0
+ {6.2030e-08+0.65e-9-0.5*((25e-12+d))} {vdd} 6.4300e-08 {vdd} 6.4330e-08 0
+ {6.6000e-08+0.65e-9-0.5*(50e-12)} 0 {6.6030e-08+0.65e-9-0.5*(50e-12)} {vdd} 6.8300e-08 {vdd}
+ 6.8330e-08 0 {7.0000e-08+0.65e-9-0.5*(-(25e-12+d))} 0 {7.0030e-08+0.65e-9-0.5*(-(25e-12+d))} {vdd}
+ 7.2300e-08 {vdd} 7.2330e-08 0 {7.4000e-08+0.65e-9-0.5*(-50e-12)} 0
+ {7.4030e-08+0.65e-9-0.5*(-50e-12)} {vdd} 7.6300e-08 {vdd} 7.6330e-08 0
+ {7.8000e-08+0.65e-9-0.5*((25e-12+d))} 0 {7.8030e-08+0.65e-9-0.5*((25e-12+d))} {vdd} 8.0300e-08
+ {vdd} 8.0330e-08 0 {8.2000e-08+0.65e-9-0.5*(50e-12)} 0 {8.2030e-08+0.65e-9-0.5*(50e-12)} {vdd}
+ 8.4300e-08 {vdd} 8.4330e-08 0 {8.6000e-08+0.65e-9-0.5*(-(25e-12+d))} 0
+ {8.6030e-08+0.65e-9-0.5*(-(25e-12+d))} {vdd} 8.8300e-08 {vdd} 8.8330e-08 0
+ {9.0000e-08+0.65e-9-0.5*(-50e-12)} 0 {9.0030e-08+0.65e-9-0.5*(-50e-12)} {vdd} 9.2300e-08 {vdd}
+ 9.2330e-08 0 {9.4000e-08+0.65e-9-0.5*((25e-12+d))} 0 {9.4030e-08+0.65e-9-0.5*((25e-12+d))} {vdd}
+ 9.6300e-08 {vdd} 9.6330e-08 0 {9.8000e-08+0.65e-9-0.5*(0)} 0 {9.8030e-08+0.65e-9-0.5*(0)} {vdd}
+ 1.0030e-07 {vdd} 1.0033e-07 0)
vdrive_ref refsrc 0 pwl(0 0 {2.0000e-09+1.3e-9} 0 {2.0300e-09+1.3e-9} {vdd} 4.3000e-09 {vdd}
+ 4.3300e-09 0 {6.0000e-09+1.3e-9} 0 {6.0300e-09+1.3e-9} {vdd} 8.3000e-09 {vdd} 8.3300e-09 0
+ {1.0000e-08+1.3e-9} 0 {1.0030e-08+1.3e-9} {vdd} 1.2300e-08 {vdd} 1.2330e-08 0 {1.4000e-08+1.3e-9}
+ 0 {1.4030e-08+1.3e-9} {vdd} 1.6300e-08 {vdd} 1.6330e-08 0 {1.8000e-08+1.3e-9} 0
+ {1.8030e-08+1.3e-9} {vdd} 2.0300e-08 {vdd} 2.0330e-08 0 {2.2000e-08+1.3e-9} 0 {2.2030e-08+1.3e-9}
+ {vdd} 2.4300e-08 {vdd} 2.4330e-08 0 {2.6000e-08+1.3e-9} 0 {2.6030e-08+1.3e-9} {vdd} 2.8300e-08
+ {vdd} 2.8330e-08 0 {3.0000e-08+1.3e-9} 0 {3.0030e-08+1.3e-9} {vdd} 3.2300e-08 {vdd} 3.2330e-08 0
+ {3.4000e-08+1.3e-9} 0 {3.4030e-08+1.3e-9} {vdd} 3.6300e-08 {vdd} 3.6330e-08 0 {3.8000e-08+1.3e-9}
+ 0 {3.8030e-08+1.3e-9} {vdd} 4.0300e-08 {vdd} 4.0330e-08 0 {4.2000e-08+1.3e-9} 0
+ {4.2030e-08+1.3e-9} {vdd} 4.4300e-08 {vdd} 4.4330e-08 0 {4.6000e-08+1.3e-9} 0 {4.6030e-08+1.3e-9}
+ {vdd} 4.8300e-08 {vdd} 4.8330e-08 0 {5.0000e-08+1.3e-9} 0 {5.0030e-08+1.3e-9} {vdd} 5.2300e-08
+ {vdd} 5.2330e-08 0 {5.4000e-08+1.3e-9} 0 {5.4030e-08+1.3e-9} {vdd} 5.6300e-08 {vdd} 5.6330e-08 0
+ {5.8000e-08+1.3e-9} 0 {5.8030e-08+1.3e-9} {vdd} 6.0300e-08 {vdd} 6.0330e-08 0 {6.2000e-08+1.3e-9}
+ 0 {6.2030e-08+1.3e-9} {vdd} 6.4300e-08 {vdd} 6.4330e-08 0 {6.6000e-08+1.3e-9} 0
+ {6.6030e-08+1.3e-9} {vdd} 6.8300e-08 {vdd} 6.8330e-08 0 {7.0000e-08+1.3e-9} 0 {7.0030e-08+1.3e-9}
+ {vdd} 7.2300e-08 {vdd} 7.2330e-08 0 {7.4000e-08+1.3e-9} 0 {7.4030e-08+1.3e-9} {vdd} 7.6300e-08
+ {vdd} 7.6330e-08 0 {7.8000e-08+1.3e-9} 0 {7.8030e-08+1.3e-9} {vdd} 8.0300e-08 {vdd} 8.0330e-08 0
+ {8.2000e-08+1.3e-9} 0 {8.2030e-08+1.3e-9} {vdd} 8.4300e-08 {vdd} 8.4330e-08 0 {8.6000e-08+1.3e-9}
+ 0 {8.6030e-08+1.3e-9} {vdd} 8.8300e-08 {vdd} 8.8330e-08 0 {9.0000e-08+1.3e-9} 0
+ {9.0030e-08+1.3e-9} {vdd} 9.2300e-08 {vdd} 9.2330e-08 0 {9.4000e-08+1.3e-9} 0 {9.4030e-08+1.3e-9}
+ {vdd} 9.6300e-08 {vdd} 9.6330e-08 0 {9.8000e-08+1.3e-9} 0 {9.8030e-08+1.3e-9} {vdd} 1.0030e-07
+ {vdd} 1.0033e-07 0)
vdrive_irst irstsrc 0 pwl(0 0 4.0050e-08 0 4.0080e-08 {vdd} 4.8050e-08 {vdd} 4.8080e-08 0)
vdrive_flip flipsrc 0 pwl(0 0 5.6050e-08 0 5.6080e-08 {vdd} 6.4050e-08 {vdd} 6.4080e-08 0 7.2050e-08
+ 0 7.2080e-08 {vdd} 8.8050e-08 {vdd} 8.8080e-08 0)
vdrive_sgn sgnsrc 0 pwl(0 0 8.0050e-08 0 8.0080e-08 {vdd} 9.6050e-08 {vdd} 9.6080e-08 0)
vdrive_u0 u0src 0 pwl(0 0 4.8050e-08 0 4.8080e-08 {vdd} 5.6050e-08 {vdd} 5.6080e-08 0 6.8050e-08 0
+ 6.8080e-08 {vdd} 8.0050e-08 {vdd} 8.0080e-08 0 9.2050e-08 0 9.2080e-08 {vdd} 9.6050e-08 {vdd}
+ 9.6080e-08 0)
vdrive_u1 u1src 0 pwl(0 0 5.2050e-08 0 5.2080e-08 {vdd} 6.4050e-08 {vdd} 6.4080e-08 0 7.6050e-08 0
+ 7.6080e-08 {vdd} 8.8050e-08 {vdd} 8.8080e-08 0)
vdrive_u2 u2src 0 pwl(0 0 6.0050e-08 0 6.0080e-08 {vdd} 7.2050e-08 {vdd} 7.2080e-08 0 8.4050e-08 0
+ 8.4080e-08 {vdd} 9.6050e-08 {vdd} 9.6080e-08 0)
vdrive_cmpclk cmpclksrc 0 pwl(0 0 9.6050e-08 0 9.6080e-08 {vdd} 1.0005e-07 {vdd} 1.0008e-07 0)
vaz azsrc 0 pwl(0 0 4.0050e-08 0 4.0080e-08 {vdd} 4.6000e-08 {vdd} 4.6030e-08 0)
xben en ensrc vdd 0 sg13g2_buf_1
xboutp outp outpsrc vdd 0 sg13g2_buf_1
xboutn outn outnsrc vdd 0 sg13g2_buf_1
xbref ref refsrc vdd 0 sg13g2_buf_1
xbirst irst irstsrc vdd 0 sg13g2_buf_1
xbflip flip flipsrc vdd 0 sg13g2_buf_1
xbsgn sgn sgnsrc vdd 0 sg13g2_buf_1
xbu0 u0 u0src vdd 0 sg13g2_buf_1
xbu1 u1 u1src vdd 0 sg13g2_buf_1
xbu2 u2 u2src vdd 0 sg13g2_buf_1
xbcmpclk cmpclk cmpclksrc vdd 0 sg13g2_buf_1
xbaz az azsrc vdd 0 sg13g2_buf_1

* DEVICES UNDER TEST
* The comparator reads CM against X, so DEC is 1 when X ends below CM, as it does for a compressive
* converter after a decision whose last pair has FLIP = 0.
xinteg vddc 0 en vbni vbpi cm outp outn ref irst flip sgn u0 u1 u2 x freta_integ
xcomp vddc 0 en cm x cmpclk az dec freta_strongarm
cwire_x x 0 4f

.control
save v(x) v(cm) v(dec) i(vddc)
let dvals = vector(3) * 0.3e-12 - 0.3e-12
let decs = vector(3) * 0
let vxs = vector(3) * 0
let j = 0
while j < 3
  let dj = dvals[j]
  alterparam d = $&dj
  reset
  tran 10p 100.10n
  let vxc = v(x) - v(cm)
  meas tran vstrobe find vxc at=96.080n
  meas tran decv find v(dec) at=99.900n
  let vxs[j] = 1e3 * vstrobe
  if decv > 0.6
    let decs[j] = 1
  end
  let j = j + 1
end
let dec_minus = decs[0]
let dec_zero = decs[1]
let dec_plus = decs[2]
let vx_minus_mv = vxs[0]
let vx_zero_mv = vxs[1]
let vx_plus_mv = vxs[2]
echo "dec_minus = $&dec_minus"
echo "dec_zero = $&dec_zero"
echo "dec_plus = $&dec_plus"
echo "vx_minus_mv = $&vx_minus_mv"
echo "vx_zero_mv = $&vx_zero_mv"
echo "vx_plus_mv = $&vx_plus_mv"

* ZERO-SIGNAL ERROR IN CODE STEPS, ONE STEP IS 0.1 PS OF D
let step_mv = (vx_minus_mv - vx_plus_mv) / 6
let zero_error_steps = vx_zero_mv / step_mv
echo "step_mv = $&step_mv"
echo "zero_error_steps = $&zero_error_steps"

* CURRENT WITH EN LOW, BETWEEN EDGES AND AFTER AZ HAS CLEARED DEC
alterparam en = 0
alterparam d = 0
reset
tran 10p 62n
meas tran ioff find i(vddc) at=61.5n
let off_current_ua = -1e6 * ioff
echo "off_current_ua = $&off_current_ua"
.endc
.end
