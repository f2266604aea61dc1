Freta integrator: charge against output interval, sign match, up/down mismatch and plate flip
.param dt=0 dtb=0 sgna=0 sgnb=0 flipb=0 imm=0

* SUPPLIES, LADDER AND BIAS DIODES
vdd vdd 0 {vdd}
vref vref 0 {vref}
xladder vdd 0 vref vdd fsp hsp cm hsn fsn freta_ladder
ibn vdd vbni {iref}
xbn vbni vbni 0 0 sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
ibp vbpi 0 {iref}
xbp vbpi vbpi vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* Extra up current in unit 0 for the mismatch runs (5 uA is 5% of a unit)
imm vdd xi.us0 {imm}

* EDGES, 4 NS CYCLE, CONVERSIONS START AT 46 AND 50 NS
* The first 40 ns let the integrator's bias start up.
voutn srcn 0 pwl(0 0 46.6n 0 46.63n {vdd} 48.5n {vdd} 48.53n 0 50.6n 0 50.63n {vdd} 52.5n {vdd} 52.53n 0)
voutp srcp 0 pwl(0 0 {46.6n+dt} 0 {46.63n+dt} {vdd} 48.5n {vdd} 48.53n 0 {50.6n+dtb} 0 {50.63n+dtb} {vdd} 52.5n {vdd} 52.53n 0)
vrefedge srcr 0 pwl(0 0 47.3n 0 47.33n {vdd} 48.5n {vdd} 48.53n 0 51.3n 0 51.33n {vdd} 52.5n {vdd} 52.53n 0)
virst srci 0 pwl(0 {vdd} 44.1n {vdd} 44.13n 0)
vu0 srcu 0 pwl(0 0 44.1n 0 44.13n {vdd})
vsgn srcs 0 pwl(0 {sgna*vdd} 48.1n {sgna*vdd} 48.13n {sgnb*vdd})
vflip srcf 0 pwl(0 0 48.1n 0 48.13n {flipb*vdd})
xb1 outn srcn vdd 0 sg13g2_buf_1
xb2 outp srcp vdd 0 sg13g2_buf_1
xb3 ref srcr vdd 0 sg13g2_buf_1
xb4 irst srci vdd 0 sg13g2_buf_1
xb5 u0 srcu vdd 0 sg13g2_buf_1
xb6 sgn srcs vdd 0 sg13g2_buf_1
xb7 flip srcf vdd 0 sg13g2_buf_1

xi vdd 0 vdd vbni vbpi cm outp outn ref irst flip sgn u0 0 0 x freta_integ

.control
save v(x) v(cm)
let dts = vector(9) * 15e-12 - 60e-12
let dv0 = vector(9)
let dv1 = vector(9)
let pair = vector(4)
let lk = vector(2)
let lkfirst = vector(2)
let s = 0
let k = 0
let j = 0
let q = 0

* INTERVAL SWEEP, ONE CONVERSION AFTER RESET, BOTH SIGNS
while s < 2
  alterparam sgna = $&s
  let k = 0
  while k < 9
    let t = dts[k]
    alterparam dt = $&t
    reset
    tran 5p 48.2n
    let vxc = v(x) - v(cm)
    meas tran va find vxc at=45.9n
    meas tran vb find vxc at=48.1n
    if s = 0
      let dv0[k] = vb - va
    else
      let dv1[k] = vb - va
    end
    let k = k + 1
  end
  let s = s + 1
end

* LINE FIT AND NONLINEARITY
let tm = mean(dts)
let v0m = mean(dv0)
let v1m = mean(dv1)
let g0 = mean((dts - tm) * (dv0 - v0m)) / mean((dts - tm) * (dts - tm))
let g1 = mean((dts - tm) * (dv1 - v1m)) / mean((dts - tm) * (dts - tm))
let r0 = abs(dv0 - v0m - g0 * (dts - tm))
let r1 = abs(dv1 - v1m - g1 * (dts - tm))
let inl0 = 100 * vecmax(r0) / (vecmax(dv0) - vecmin(dv0))
let inl1 = 100 * vecmax(r1) / (vecmax(dv1) - vecmin(dv1))
let integ_inl_pct = inl0
if inl1 > inl0
  let integ_inl_pct = inl1
end
let integ_gain_mv_ps = g0 * 1e-9
let integ_gain_asym_pct = 200 * (abs(g0) - abs(g1)) / (abs(g0) + abs(g1))
let integ_offset_mv = 1e3 * dv0[4]
print dv0 dv1
echo "integ_inl_pct = $&integ_inl_pct"
echo "integ_gain_mv_ps = $&integ_gain_mv_ps"
echo "integ_gain_asym_pct = $&integ_gain_asym_pct"
echo "integ_offset_mv = $&integ_offset_mv"

* UP/DOWN MISMATCH, TWO CONVERSIONS OF +30 PS
* Without the flip the second conversion runs at SGN = 1 with the interval negated, so both
* add. With the flip the plates reverse and SGN = 1 sees the same interval, which inverts the sign.
alterparam sgna = 0
alterparam sgnb = 1
alterparam dt = 30e-12
while j < 4
  if j < 2
    alterparam flipb = 0
    alterparam dtb = -30e-12
  else
    alterparam flipb = 1
    alterparam dtb = 30e-12
  end
  if j = 1 or j = 3
    alterparam imm = 5e-6
  else
    alterparam imm = 0
  end
  reset
  tran 5p 52.2n
  let vxc = v(x) - v(cm)
  meas tran vend find vxc at=52.1n
  let pair[j] = vend
  let j = j + 1
end
let updown_signal_noflip_mv = 1e3 * pair[0]
let updown_signal_flip_mv = 1e3 * pair[2]
let updown_residual_noflip_mv = 1e3 * (pair[1] - pair[0])
let updown_residual_flip_mv = 1e3 * (pair[3] - pair[2])
echo "updown_signal_noflip_mv = $&updown_signal_noflip_mv"
echo "updown_signal_flip_mv = $&updown_signal_flip_mv"
echo "updown_residual_noflip_mv = $&updown_residual_noflip_mv"
echo "updown_residual_flip_mv = $&updown_residual_flip_mv"

* LEAK, A ZERO INTERVAL CONVERSION AFTER +60 PS AND AFTER -60 PS
alterparam imm = 0
alterparam flipb = 0
alterparam sgnb = 0
alterparam dtb = 0
while q < 2
  let t = 60e-12 - 120e-12 * q
  alterparam dt = $&t
  reset
  tran 5p 52.2n
  let vxc = v(x) - v(cm)
  meas tran vfirst find vxc at=48.1n
  meas tran vsecond find vxc at=52.1n
  let lkfirst[q] = vfirst
  let lk[q] = vsecond - vfirst
  let q = q + 1
end
let integ_leak_pct = -100 * (lk[0] - lk[1]) / (lkfirst[0] - lkfirst[1])
echo "integ_leak_pct = $&integ_leak_pct"
.endc
.end
