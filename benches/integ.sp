Freta integrator: charge against output interval, its nonlinearity and gain asymmetry

* One bridge pair integrates one conversion every other 4 ns cycle, with OUTN at a fixed time and OUTP
* moved by the interval from -60 to +60 ps, each interval in one orientation and then the other.
* The plates are reset for 4 ns between conversions, and each figure is the change of V(PB) - V(PA)
* over one conversion. REF follows 0.8 ns after OUTN.

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
iref vdd iref {iref}
xbias vdd 0 iref vbn vbp vbni vbpi freta_bias

* EDGES AND CONTROLS, EACH THROUGH A KIT BUFFER
voutn srcn 0 pwl(0 0 11.400n 0 11.430n {vdd} 13.000n {vdd}
+ 13.030n 0 15.400n 0 15.430n {vdd} 17.000n {vdd}
+ 17.030n 0 19.400n 0 19.430n {vdd} 21.000n {vdd}
+ 21.030n 0 23.400n 0 23.430n {vdd} 25.000n {vdd}
+ 25.030n 0 27.400n 0 27.430n {vdd} 29.000n {vdd}
+ 29.030n 0 31.400n 0 31.430n {vdd} 33.000n {vdd}
+ 33.030n 0 35.400n 0 35.430n {vdd} 37.000n {vdd}
+ 37.030n 0 39.400n 0 39.430n {vdd} 41.000n {vdd}
+ 41.030n 0 43.400n 0 43.430n {vdd} 45.000n {vdd}
+ 45.030n 0 47.400n 0 47.430n {vdd} 49.000n {vdd}
+ 49.030n 0 51.400n 0 51.430n {vdd} 53.000n {vdd}
+ 53.030n 0 55.400n 0 55.430n {vdd} 57.000n {vdd}
+ 57.030n 0 59.400n 0 59.430n {vdd} 61.000n {vdd}
+ 61.030n 0 63.400n 0 63.430n {vdd} 65.000n {vdd}
+ 65.030n 0 67.400n 0 67.430n {vdd} 69.000n {vdd}
+ 69.030n 0 71.400n 0 71.430n {vdd} 73.000n {vdd}
+ 73.030n 0 75.400n 0 75.430n {vdd} 77.000n {vdd}
+ 77.030n 0 79.400n 0 79.430n {vdd} 81.000n {vdd}
+ 81.030n 0 83.400n 0 83.430n {vdd} 85.000n {vdd}
+ 85.030n 0 87.400n 0 87.430n {vdd} 89.000n {vdd}
+ 89.030n 0 91.400n 0 91.430n {vdd} 93.000n {vdd}
+ 93.030n 0 95.400n 0 95.430n {vdd} 97.000n {vdd}
+ 97.030n 0 99.400n 0 99.430n {vdd} 101.000n {vdd}
+ 101.030n 0 103.400n 0 103.430n {vdd} 105.000n {vdd}
+ 105.030n 0 107.400n 0 107.430n {vdd} 109.000n {vdd}
+ 109.030n 0 111.400n 0 111.430n {vdd} 113.000n {vdd}
+ 113.030n 0 115.400n 0 115.430n {vdd} 117.000n {vdd}
+ 117.030n 0 119.400n 0 119.430n {vdd} 121.000n {vdd}
+ 121.030n 0 123.400n 0 123.430n {vdd} 125.000n {vdd}
+ 125.030n 0 127.400n 0 127.430n {vdd} 129.000n {vdd}
+ 129.030n 0 131.400n 0 131.430n {vdd} 133.000n {vdd}
+ 133.030n 0 135.400n 0 135.430n {vdd} 137.000n {vdd}
+ 137.030n 0 139.400n 0 139.430n {vdd} 141.000n {vdd}
+ 141.030n 0 143.400n 0 143.430n {vdd} 145.000n {vdd}
+ 145.030n 0 147.400n 0 147.430n {vdd} 149.000n {vdd}
+ 149.030n 0 151.400n 0 151.430n {vdd} 153.000n {vdd}
+ 153.030n 0 155.400n 0 155.430n {vdd} 157.000n {vdd}
+ 157.030n 0 159.400n 0 159.430n {vdd} 161.000n {vdd}
+ 161.030n 0 163.400n 0 163.430n {vdd} 165.000n {vdd}
+ 165.030n 0 167.400n 0 167.430n {vdd} 169.000n {vdd}
+ 169.030n 0 171.400n 0 171.430n {vdd} 173.000n {vdd}
+ 173.030n 0 175.400n 0 175.430n {vdd} 177.000n {vdd}
+ 177.030n 0 179.400n 0 179.430n {vdd} 181.000n {vdd}
+ 181.030n 0 183.400n 0 183.430n {vdd} 185.000n {vdd}
+ 185.030n 0 187.400n 0 187.430n {vdd} 189.000n {vdd}
+ 189.030n 0 191.400n 0 191.430n {vdd} 193.000n {vdd}
+ 193.030n 0)
voutp srcp 0 pwl(0 0 11.40000n 0 11.43000n {vdd} 13.000n {vdd}
+ 13.030n 0 15.40000n 0 15.43000n {vdd} 17.000n {vdd}
+ 17.030n 0 19.40000n 0 19.43000n {vdd} 21.000n {vdd}
+ 21.030n 0 23.40000n 0 23.43000n {vdd} 25.000n {vdd}
+ 25.030n 0 27.40000n 0 27.43000n {vdd} 29.000n {vdd}
+ 29.030n 0 31.40000n 0 31.43000n {vdd} 33.000n {vdd}
+ 33.030n 0 35.40000n 0 35.43000n {vdd} 37.000n {vdd}
+ 37.030n 0 39.40000n 0 39.43000n {vdd} 41.000n {vdd}
+ 41.030n 0 43.34000n 0 43.37000n {vdd} 45.000n {vdd}
+ 45.030n 0 47.40000n 0 47.43000n {vdd} 49.000n {vdd}
+ 49.030n 0 51.34000n 0 51.37000n {vdd} 53.000n {vdd}
+ 53.030n 0 55.40000n 0 55.43000n {vdd} 57.000n {vdd}
+ 57.030n 0 59.35500n 0 59.38500n {vdd} 61.000n {vdd}
+ 61.030n 0 63.40000n 0 63.43000n {vdd} 65.000n {vdd}
+ 65.030n 0 67.35500n 0 67.38500n {vdd} 69.000n {vdd}
+ 69.030n 0 71.40000n 0 71.43000n {vdd} 73.000n {vdd}
+ 73.030n 0 75.37000n 0 75.40000n {vdd} 77.000n {vdd}
+ 77.030n 0 79.40000n 0 79.43000n {vdd} 81.000n {vdd}
+ 81.030n 0 83.37000n 0 83.40000n {vdd} 85.000n {vdd}
+ 85.030n 0 87.40000n 0 87.43000n {vdd} 89.000n {vdd}
+ 89.030n 0 91.38500n 0 91.41500n {vdd} 93.000n {vdd}
+ 93.030n 0 95.40000n 0 95.43000n {vdd} 97.000n {vdd}
+ 97.030n 0 99.38500n 0 99.41500n {vdd} 101.000n {vdd}
+ 101.030n 0 103.40000n 0 103.43000n {vdd} 105.000n {vdd}
+ 105.030n 0 107.40000n 0 107.43000n {vdd} 109.000n {vdd}
+ 109.030n 0 111.40000n 0 111.43000n {vdd} 113.000n {vdd}
+ 113.030n 0 115.40000n 0 115.43000n {vdd} 117.000n {vdd}
+ 117.030n 0 119.40000n 0 119.43000n {vdd} 121.000n {vdd}
+ 121.030n 0 123.41500n 0 123.44500n {vdd} 125.000n {vdd}
+ 125.030n 0 127.40000n 0 127.43000n {vdd} 129.000n {vdd}
+ 129.030n 0 131.41500n 0 131.44500n {vdd} 133.000n {vdd}
+ 133.030n 0 135.40000n 0 135.43000n {vdd} 137.000n {vdd}
+ 137.030n 0 139.43000n 0 139.46000n {vdd} 141.000n {vdd}
+ 141.030n 0 143.40000n 0 143.43000n {vdd} 145.000n {vdd}
+ 145.030n 0 147.43000n 0 147.46000n {vdd} 149.000n {vdd}
+ 149.030n 0 151.40000n 0 151.43000n {vdd} 153.000n {vdd}
+ 153.030n 0 155.44500n 0 155.47500n {vdd} 157.000n {vdd}
+ 157.030n 0 159.40000n 0 159.43000n {vdd} 161.000n {vdd}
+ 161.030n 0 163.44500n 0 163.47500n {vdd} 165.000n {vdd}
+ 165.030n 0 167.40000n 0 167.43000n {vdd} 169.000n {vdd}
+ 169.030n 0 171.46000n 0 171.49000n {vdd} 173.000n {vdd}
+ 173.030n 0 175.40000n 0 175.43000n {vdd} 177.000n {vdd}
+ 177.030n 0 179.46000n 0 179.49000n {vdd} 181.000n {vdd}
+ 181.030n 0 183.40000n 0 183.43000n {vdd} 185.000n {vdd}
+ 185.030n 0 187.40000n 0 187.43000n {vdd} 189.000n {vdd}
+ 189.030n 0 191.40000n 0 191.43000n {vdd} 193.000n {vdd}
+ 193.030n 0)
vref srcr 0 pwl(0 {vdd} 10.100n {vdd} 10.130n 0 12.200n 0
+ 12.230n {vdd} 14.100n {vdd} 14.130n 0 16.200n 0
+ 16.230n {vdd} 18.100n {vdd} 18.130n 0 20.200n 0
+ 20.230n {vdd} 22.100n {vdd} 22.130n 0 24.200n 0
+ 24.230n {vdd} 26.100n {vdd} 26.130n 0 28.200n 0
+ 28.230n {vdd} 30.100n {vdd} 30.130n 0 32.200n 0
+ 32.230n {vdd} 34.100n {vdd} 34.130n 0 36.200n 0
+ 36.230n {vdd} 38.100n {vdd} 38.130n 0 40.200n 0
+ 40.230n {vdd} 42.100n {vdd} 42.130n 0 44.200n 0
+ 44.230n {vdd} 46.100n {vdd} 46.130n 0 48.200n 0
+ 48.230n {vdd} 50.100n {vdd} 50.130n 0 52.200n 0
+ 52.230n {vdd} 54.100n {vdd} 54.130n 0 56.200n 0
+ 56.230n {vdd} 58.100n {vdd} 58.130n 0 60.200n 0
+ 60.230n {vdd} 62.100n {vdd} 62.130n 0 64.200n 0
+ 64.230n {vdd} 66.100n {vdd} 66.130n 0 68.200n 0
+ 68.230n {vdd} 70.100n {vdd} 70.130n 0 72.200n 0
+ 72.230n {vdd} 74.100n {vdd} 74.130n 0 76.200n 0
+ 76.230n {vdd} 78.100n {vdd} 78.130n 0 80.200n 0
+ 80.230n {vdd} 82.100n {vdd} 82.130n 0 84.200n 0
+ 84.230n {vdd} 86.100n {vdd} 86.130n 0 88.200n 0
+ 88.230n {vdd} 90.100n {vdd} 90.130n 0 92.200n 0
+ 92.230n {vdd} 94.100n {vdd} 94.130n 0 96.200n 0
+ 96.230n {vdd} 98.100n {vdd} 98.130n 0 100.200n 0
+ 100.230n {vdd} 102.100n {vdd} 102.130n 0 104.200n 0
+ 104.230n {vdd} 106.100n {vdd} 106.130n 0 108.200n 0
+ 108.230n {vdd} 110.100n {vdd} 110.130n 0 112.200n 0
+ 112.230n {vdd} 114.100n {vdd} 114.130n 0 116.200n 0
+ 116.230n {vdd} 118.100n {vdd} 118.130n 0 120.200n 0
+ 120.230n {vdd} 122.100n {vdd} 122.130n 0 124.200n 0
+ 124.230n {vdd} 126.100n {vdd} 126.130n 0 128.200n 0
+ 128.230n {vdd} 130.100n {vdd} 130.130n 0 132.200n 0
+ 132.230n {vdd} 134.100n {vdd} 134.130n 0 136.200n 0
+ 136.230n {vdd} 138.100n {vdd} 138.130n 0 140.200n 0
+ 140.230n {vdd} 142.100n {vdd} 142.130n 0 144.200n 0
+ 144.230n {vdd} 146.100n {vdd} 146.130n 0 148.200n 0
+ 148.230n {vdd} 150.100n {vdd} 150.130n 0 152.200n 0
+ 152.230n {vdd} 154.100n {vdd} 154.130n 0 156.200n 0
+ 156.230n {vdd} 158.100n {vdd} 158.130n 0 160.200n 0
+ 160.230n {vdd} 162.100n {vdd} 162.130n 0 164.200n 0
+ 164.230n {vdd} 166.100n {vdd} 166.130n 0 168.200n 0
+ 168.230n {vdd} 170.100n {vdd} 170.130n 0 172.200n 0
+ 172.230n {vdd} 174.100n {vdd} 174.130n 0 176.200n 0
+ 176.230n {vdd} 178.100n {vdd} 178.130n 0 180.200n 0
+ 180.230n {vdd} 182.100n {vdd} 182.130n 0 184.200n 0
+ 184.230n {vdd} 186.100n {vdd} 186.130n 0 188.200n 0
+ 188.230n {vdd} 190.100n {vdd} 190.130n 0 192.200n 0
+ 192.230n {vdd})
vorient srco 0 pwl(0 0 46.100n 0 46.130n {vdd} 54.100n {vdd}
+ 54.130n 0 62.100n 0 62.130n {vdd} 70.100n {vdd}
+ 70.130n 0 78.100n 0 78.130n {vdd} 86.100n {vdd}
+ 86.130n 0 94.100n 0 94.130n {vdd} 102.100n {vdd}
+ 102.130n 0 110.100n 0 110.130n {vdd} 118.100n {vdd}
+ 118.130n 0 126.100n 0 126.130n {vdd} 134.100n {vdd}
+ 134.130n 0 142.100n 0 142.130n {vdd} 150.100n {vdd}
+ 150.130n 0 158.100n 0 158.130n {vdd} 166.100n {vdd}
+ 166.130n 0 174.100n 0 174.130n {vdd})
vun0 srcu 0 pwl(0 {vdd} 42.100n {vdd} 42.130n 0)
virst srci 0 pwl(0 {vdd} 41.000n {vdd} 41.030n 0 44.900n 0
+ 44.930n {vdd} 49.000n {vdd} 49.030n 0 52.900n 0
+ 52.930n {vdd} 57.000n {vdd} 57.030n 0 60.900n 0
+ 60.930n {vdd} 65.000n {vdd} 65.030n 0 68.900n 0
+ 68.930n {vdd} 73.000n {vdd} 73.030n 0 76.900n 0
+ 76.930n {vdd} 81.000n {vdd} 81.030n 0 84.900n 0
+ 84.930n {vdd} 89.000n {vdd} 89.030n 0 92.900n 0
+ 92.930n {vdd} 97.000n {vdd} 97.030n 0 100.900n 0
+ 100.930n {vdd} 105.000n {vdd} 105.030n 0 108.900n 0
+ 108.930n {vdd} 113.000n {vdd} 113.030n 0 116.900n 0
+ 116.930n {vdd} 121.000n {vdd} 121.030n 0 124.900n 0
+ 124.930n {vdd} 129.000n {vdd} 129.030n 0 132.900n 0
+ 132.930n {vdd} 137.000n {vdd} 137.030n 0 140.900n 0
+ 140.930n {vdd} 145.000n {vdd} 145.030n 0 148.900n 0
+ 148.930n {vdd} 153.000n {vdd} 153.030n 0 156.900n 0
+ 156.930n {vdd} 161.000n {vdd} 161.030n 0 164.900n 0
+ 164.930n {vdd} 169.000n {vdd} 169.030n 0 172.900n 0
+ 172.930n {vdd} 177.000n {vdd} 177.030n 0 180.900n 0
+ 180.930n {vdd})
xb1 outn srcn vdd 0 sg13g2_buf_2
xb2 outp srcp vdd 0 sg13g2_buf_2
xb3 ref srcr vdd 0 sg13g2_buf_1
xb4 orient srco vdd 0 sg13g2_buf_1
xb5 un0 srcu vdd 0 sg13g2_buf_1
xb6 irst srci vdd 0 sg13g2_buf_1

* DEVICE UNDER TEST AND THE COMPARATOR'S INPUTS
* CMS stays low, so K is left alone and only the bridges move the plates.
xi vdd 0 vdd vbni vbpi outp outn ref irst orient 0 un0 vdd vdd pa pb freta_integ
xcomp vdd 0 vdd pb pa 0 0 dec freta_strongarm

.control
save v(pa) v(pb)
tran 5p 189.0n
let vd = v(pb) - v(pa)
meas tran s0 find vd at=43.000n
meas tran e0 find vd at=44.700n
meas tran s1 find vd at=51.000n
meas tran e1 find vd at=52.700n
meas tran s2 find vd at=59.000n
meas tran e2 find vd at=60.700n
meas tran s3 find vd at=67.000n
meas tran e3 find vd at=68.700n
meas tran s4 find vd at=75.000n
meas tran e4 find vd at=76.700n
meas tran s5 find vd at=83.000n
meas tran e5 find vd at=84.700n
meas tran s6 find vd at=91.000n
meas tran e6 find vd at=92.700n
meas tran s7 find vd at=99.000n
meas tran e7 find vd at=100.700n
meas tran s8 find vd at=107.000n
meas tran e8 find vd at=108.700n
meas tran s9 find vd at=115.000n
meas tran e9 find vd at=116.700n
meas tran s10 find vd at=123.000n
meas tran e10 find vd at=124.700n
meas tran s11 find vd at=131.000n
meas tran e11 find vd at=132.700n
meas tran s12 find vd at=139.000n
meas tran e12 find vd at=140.700n
meas tran s13 find vd at=147.000n
meas tran e13 find vd at=148.700n
meas tran s14 find vd at=155.000n
meas tran e14 find vd at=156.700n
meas tran s15 find vd at=163.000n
meas tran e15 find vd at=164.700n
meas tran s16 find vd at=171.000n
meas tran e16 find vd at=172.700n
meas tran s17 find vd at=179.000n
meas tran e17 find vd at=180.700n
let dt = vector(9) * 15 - 60
let q0 = vector(9)
let q1 = vector(9)
let q0[0] = 1e3 * (e0 - s0)
let q1[0] = 1e3 * (e1 - s1)
let q0[1] = 1e3 * (e2 - s2)
let q1[1] = 1e3 * (e3 - s3)
let q0[2] = 1e3 * (e4 - s4)
let q1[2] = 1e3 * (e5 - s5)
let q0[3] = 1e3 * (e6 - s6)
let q1[3] = 1e3 * (e7 - s7)
let q0[4] = 1e3 * (e8 - s8)
let q1[4] = 1e3 * (e9 - s9)
let q0[5] = 1e3 * (e10 - s10)
let q1[5] = 1e3 * (e11 - s11)
let q0[6] = 1e3 * (e12 - s12)
let q1[6] = 1e3 * (e13 - s13)
let q0[7] = 1e3 * (e14 - s14)
let q1[7] = 1e3 * (e15 - s15)
let q0[8] = 1e3 * (e16 - s16)
let q1[8] = 1e3 * (e17 - s17)

* LINE FITS, MV AGAINST PS
* The two orientations give opposite signs, so orientation 1 is negated before fitting.
let q1n = -q1
let sxx = 13500
let g0 = mean(dt * q0) * 9 / sxx
let g1 = mean(dt * q1n) * 9 / sxx
let o0 = mean(q0)
let o1 = mean(q1n)
let r0 = q0 - (o0 + g0 * dt)
let r1 = q1n - (o1 + g1 * dt)
let span0 = abs(g0) * 120
let ra = vecmax(abs(r0))
let rb = vecmax(abs(r1))
let nonlinearity_pct = 100 * (ra + rb + abs(ra - rb)) / 2 / span0
let gain_mv_per_ps = (g0 + g1) / 2
let orient_asymmetry_pct = 100 * (g1 - g0) / gain_mv_per_ps
* slopes of the two halves of the sweep, both orientations together
let up = ((q0[8] + q1n[8]) - (q0[4] + q1n[4])) / 120
let down = ((q0[4] + q1n[4]) - (q0[0] + q1n[0])) / 120
let updown_asymmetry_pct = 100 * (up - down) / gain_mv_per_ps
let offset_ps = (o0 + o1) / 2 / gain_mv_per_ps
echo "gain_mv_per_ps = $&gain_mv_per_ps"
echo "nonlinearity_pct = $&nonlinearity_pct"
echo "updown_asymmetry_pct = $&updown_asymmetry_pct"
echo "orient_asymmetry_pct = $&orient_asymmetry_pct"
echo "offset_ps = $&offset_ps"
.endc
.end
