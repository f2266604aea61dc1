Freta reference ladder: tap voltages, current with EN high and low, tap recovery after samples
.param en=1

vdd vdd 0 {vdd}
vref vref 0 {vref}
ven en 0 {en*vdd}
xladder vdd 0 vref en fsp hsp cm hsn fsn freta_ladder

* Each half samples a tap onto 60 fF from 0 V for 1.6 ns in every 4 ns cycle,
* through 1 kohm bench switches standing in for the tap switches.
vtrk trk 0 pulse(0 1 0.2n 30p 30p 1.57n 4n)
vdump dump 0 pulse(0 1 2.0n 30p 30p 1.9n 4n)
.model trackswitch sw vt=0.5 vh=0 ron=1k roff=1e12
.model dumpswitch sw vt=0.5 vh=0 ron=100 roff=1e12
s1 fsp sfsp trk 0 trackswitch
s2 fsn sfsn trk 0 trackswitch
s3 hsp shsp trk 0 trackswitch
s4 hsn shsn trk 0 trackswitch
c1 sfsp 0 60f
c2 sfsn 0 60f
c3 shsp 0 60f
c4 shsn 0 60f
s5 sfsp 0 dump 0 dumpswitch
s6 sfsn 0 dump 0 dumpswitch
s7 shsp 0 dump 0 dumpswitch
s8 shsn 0 dump 0 dumpswitch

.control
save v(fsp) v(hsp) v(cm) v(hsn) v(fsn) v(sfsp) v(sfsn) v(shsp) v(shsn) i(vref)
tran 5p 12.2n
meas tran fsp_v find v(fsp) at=0.15n
meas tran hsp_v find v(hsp) at=0.15n
meas tran cm_v find v(cm) at=0.15n
meas tran hsn_v find v(hsn) at=0.15n
meas tran fsn_v find v(fsn) at=0.15n
meas tran iref_on avg i(vref) from=0 to=0.15n
meas tran fsp_end find v(sfsp) at=9.79n
meas tran fsn_end find v(sfsn) at=9.79n
meas tran hsp_end find v(shsp) at=9.79n
meas tran hsn_end find v(shsn) at=9.79n
let ladder_ma_on = -1e3 * iref_on
let fs_span_mv = 1e3 * (fsp_v - fsn_v)
let hs_span_mv = 1e3 * (hsp_v - hsn_v)
let span_ratio_err_pct = 100 * (fs_span_mv / (2 * hs_span_mv) - 1)
let e1 = abs(fsp_end / fsp_v - 1)
let e2 = abs(fsn_end / fsn_v - 1)
let e3 = abs(hsp_end / hsp_v - 1)
let e4 = abs(hsn_end / hsn_v - 1)
let tap_settle_err_ppm = 1e6 * e1
if e2 > tap_settle_err_ppm / 1e6
  let tap_settle_err_ppm = 1e6 * e2
end
if e3 > tap_settle_err_ppm / 1e6
  let tap_settle_err_ppm = 1e6 * e3
end
if e4 > tap_settle_err_ppm / 1e6
  let tap_settle_err_ppm = 1e6 * e4
end
echo "ladder_ma_on = $&ladder_ma_on"
echo "fs_span_mv = $&fs_span_mv"
echo "hs_span_mv = $&hs_span_mv"
echo "span_ratio_err_pct = $&span_ratio_err_pct"
echo "tap_settle_err_ppm = $&tap_settle_err_ppm"

* EN LOW
alterparam en = 0
reset
op
let ladder_ua_off = -1e6 * i(vref)
echo "ladder_ua_off = $&ladder_ua_off"
.endc
.end
