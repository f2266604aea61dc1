Freta sampler: settling from the input and from a tap, device voltages
* mode 0 tracks the bench input through freta_boot with every SEL low, mode 1
* tracks TAP0 with freta_boot held off. The idle path sits at the opposite level
* so that its leakage shows in the error.
.param vsig=0.6 mode=0
.param vidle={1.6-vsig}

vdd vdd 0 {vdd}

* INPUT AND LADDER TAPS
vsig src 0 {mode==0 ? vsig : vidle}
rsrc src vin 100
vtap0 tsrc0 0 {mode==1 ? vsig : vidle}
xrtap0 tsrc0 tap0 0 rppd w=2e-6 l=4.4e-6 m=1 b=0
vtap1 tsrc1 0 0.9
xrtap1 tsrc1 tap1 0 rppd w=2e-6 l=4.4e-6 m=1 b=0
vtap2 tsrc2 0 0.8
xrtap2 tsrc2 tap2 0 rppd w=2e-6 l=4.4e-6 m=1 b=0
vtap3 tsrc3 0 0.7
xrtap3 tsrc3 tap3 0 rppd w=2e-6 l=4.4e-6 m=1 b=0

* CLOCKS
* TRK is 1.6 ns wide at half swing, DIS discharges C_S in hold
vtrk trk 0 pulse(0 {vdd} 0.5n 50p 50p 1.55n 4n)
vtrkm trkm 0 pulse(0 {mode==0 ? vdd : 0} 0.5n 50p 50p 1.55n 4n)
vsel0 sel0 0 {mode==1 ? vdd : 0}
vsel1 sel1 0 0
vsel2 sel2 0 0
vsel3 sel3 0 0
vdis dis 0 pulse(0 {vdd} 2.4n 50p 50p 1.6n 4n)
vdisb disb 0 pulse({vdd} 0 2.4n 50p 50p 1.6n 4n)

* SAMPLERS ON ONE C_S
xboot vdd 0 trkm vin cs freta_boot
xtap vdd 0 trk sel0 sel1 sel2 sel3 tap0 tap1 tap2 tap3 cs freta_tapswitch

* C_S LOAD
xcs cs 0 cap_cmim w=5.77e-6 l=5.77e-6 m=1
xnor trip cs disb vdd 0 sg13g2_nor2_1
xmdis cs dis 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

.save v(src) v(tsrc0) v(trk) v(cs) v(tap0) v(tap1) v(sel0) v(sel1) v(trkm) v(vdd) v(vin) v(xboot.boot) v(xboot.bot) v(xboot.dis1) v(xboot.gate) v(xboot.goff) v(xboot.trkb) v(xtap.boot0) v(xtap.boot1) v(xtap.bot0) v(xtap.bot1) v(xtap.enb0) v(xtap.enb1) v(xtap.stack0) v(xtap.stack1) v(xtap.gate0) v(xtap.gate1)

.control
define max2(a, b) (a + b + abs(a - b))/2
define vm(d, g, s) max2(max2(abs(d - g), abs(g - s)), abs(d - s))
define vb(d, g, s, b) max2(vm(d, g, s), max2(max2(abs(d - b), abs(g - b)), abs(s - b)))
    let vmax_boot = 0
    let vmax_tap = 0
    let vpeak_boot = 0
    let vpeak_tap = 0
    let vbulk_boot = 0
    let vbulk_tap = 0

foreach mode 0 1
  if $mode = 0
    set path = in
  else
    set path = tap
  end
  foreach level 06 10
    if $level = 06
      alterparam vsig=0.6
    else
      alterparam vsig=1.0
    end
    alterparam mode=$mode
    reset
    tran 2p 8.5n

    * SETTLING AND PEDESTAL
    * The error is read where TRK starts to fall, the pedestal just before DIS,
    * and the settling time runs from TRK at half swing to an error of 1e-5.
    if $mode = 0
      let target = v(src)
    else
      let target = v(tsrc0)
    end
    meas tran vtarget find target at=6.1n > /dev/null
    meas tran vend find v(cs) at=6.1n > /dev/null
    meas tran vheld find v(cs) at=6.38n > /dev/null
    let vlevel = vtarget*0.99999
    meas tran tcross when v(cs)=$&vlevel rise=1 td=4.5n > /dev/null
    let settle = abs(vtarget - vend)/vtarget
    let settle_time = 1e9*(tcross - 4.525e-9)
    let pedestal = 1000*(vtarget - vheld)
    echo "settle_{$path}_{$level} = $&settle"
    echo "settle_time_{$path}_{$level}_ns = $&settle_time"
    echo "pedestal_{$path}_{$level}_mv = $&pedestal"

    * DEVICE VOLTAGES
    * Steady state is the settled track and the discharged hold, away from the edges.
    let boot = 0*time
    let tap = 0*time
    let bootb = 0*time
    let tapb = 0*time
    let boot = max2(boot, vm(v(vin), v(xboot.gate), v(cs)))
    let bootb = max2(bootb, vb(v(vin), v(xboot.gate), v(cs), 0))
    let boot = max2(boot, vm(v(vdd), v(xboot.gate), v(xboot.boot)))
    let bootb = max2(bootb, vb(v(vdd), v(xboot.gate), v(xboot.boot), v(xboot.boot)))
    let boot = max2(boot, vm(v(xboot.bot), v(xboot.trkb), 0))
    let bootb = max2(bootb, vb(v(xboot.bot), v(xboot.trkb), 0, 0))
    let boot = max2(boot, vm(v(xboot.gate), v(xboot.goff), v(xboot.boot)))
    let bootb = max2(bootb, vb(v(xboot.gate), v(xboot.goff), v(xboot.boot), v(xboot.boot)))
    let boot = max2(boot, vm(v(xboot.goff), v(trkm), v(vdd)))
    let bootb = max2(bootb, vb(v(xboot.goff), v(trkm), v(vdd), v(vdd)))
    let boot = max2(boot, vm(v(xboot.goff), v(trkm), v(xboot.bot)))
    let bootb = max2(bootb, vb(v(xboot.goff), v(trkm), v(xboot.bot), 0))
    let boot = max2(boot, vm(v(xboot.goff), v(xboot.gate), v(xboot.bot)))
    let bootb = max2(bootb, vb(v(xboot.goff), v(xboot.gate), v(xboot.bot), 0))
    let boot = max2(boot, vm(v(vin), v(xboot.gate), v(xboot.bot)))
    let bootb = max2(bootb, vb(v(vin), v(xboot.gate), v(xboot.bot), 0))
    let boot = max2(boot, vm(v(xboot.gate), v(vdd), v(xboot.dis1)))
    let bootb = max2(bootb, vb(v(xboot.gate), v(vdd), v(xboot.dis1), 0))
    let boot = max2(boot, vm(v(xboot.dis1), v(xboot.trkb), v(vdd)))
    let bootb = max2(bootb, vb(v(xboot.dis1), v(xboot.trkb), v(vdd), v(vdd)))
    let boot = max2(boot, vm(v(xboot.dis1), v(xboot.trkb), 0))
    let bootb = max2(bootb, vb(v(xboot.dis1), v(xboot.trkb), 0, 0))
    let boot = max2(boot, vm(v(xboot.trkb), v(trkm), 0))
    let bootb = max2(bootb, vb(v(xboot.trkb), v(trkm), 0, 0))
    let boot = max2(boot, vm(v(xboot.trkb), v(trkm), v(vdd)))
    let bootb = max2(bootb, vb(v(xboot.trkb), v(trkm), v(vdd), v(vdd)))

    let tap = max2(tap, vm(v(xtap.enb0), v(trk), v(vdd)))
    let tapb = max2(tapb, vb(v(xtap.enb0), v(trk), v(vdd), v(vdd)))
    let tap = max2(tap, vm(v(xtap.enb0), v(sel0), v(vdd)))
    let tapb = max2(tapb, vb(v(xtap.enb0), v(sel0), v(vdd), v(vdd)))
    let tap = max2(tap, vm(v(xtap.enb0), v(trk), v(xtap.stack0)))
    let tapb = max2(tapb, vb(v(xtap.enb0), v(trk), v(xtap.stack0), 0))
    let tap = max2(tap, vm(v(xtap.stack0), v(sel0), 0))
    let tapb = max2(tapb, vb(v(xtap.stack0), v(sel0), 0, 0))
    let tap = max2(tap, vm(v(xtap.bot0), v(xtap.enb0), v(vdd)))
    let tapb = max2(tapb, vb(v(xtap.bot0), v(xtap.enb0), v(vdd), v(vdd)))
    let tap = max2(tap, vm(v(xtap.bot0), v(xtap.enb0), 0))
    let tapb = max2(tapb, vb(v(xtap.bot0), v(xtap.enb0), 0, 0))
    let tap = max2(tap, vm(v(tap0), v(xtap.gate0), v(xtap.boot0)))
    let tapb = max2(tapb, vb(v(tap0), v(xtap.gate0), v(xtap.boot0), v(xtap.boot0)))
    let tap = max2(tap, vm(v(xtap.gate0), v(tap0), v(xtap.boot0)))
    let tapb = max2(tapb, vb(v(xtap.gate0), v(tap0), v(xtap.boot0), v(xtap.boot0)))
    let tap = max2(tap, vm(v(xtap.gate0), v(tap0), v(xtap.bot0)))
    let tapb = max2(tapb, vb(v(xtap.gate0), v(tap0), v(xtap.bot0), 0))
    let tap = max2(tap, vm(v(tap0), v(xtap.gate0), v(cs)))
    let tapb = max2(tapb, vb(v(tap0), v(xtap.gate0), v(cs), 0))
    let tap = max2(tap, vm(v(xtap.enb1), v(trk), v(vdd)))
    let tapb = max2(tapb, vb(v(xtap.enb1), v(trk), v(vdd), v(vdd)))
    let tap = max2(tap, vm(v(xtap.enb1), v(sel1), v(vdd)))
    let tapb = max2(tapb, vb(v(xtap.enb1), v(sel1), v(vdd), v(vdd)))
    let tap = max2(tap, vm(v(xtap.enb1), v(trk), v(xtap.stack1)))
    let tapb = max2(tapb, vb(v(xtap.enb1), v(trk), v(xtap.stack1), 0))
    let tap = max2(tap, vm(v(xtap.stack1), v(sel1), 0))
    let tapb = max2(tapb, vb(v(xtap.stack1), v(sel1), 0, 0))
    let tap = max2(tap, vm(v(xtap.bot1), v(xtap.enb1), v(vdd)))
    let tapb = max2(tapb, vb(v(xtap.bot1), v(xtap.enb1), v(vdd), v(vdd)))
    let tap = max2(tap, vm(v(xtap.bot1), v(xtap.enb1), 0))
    let tapb = max2(tapb, vb(v(xtap.bot1), v(xtap.enb1), 0, 0))
    let tap = max2(tap, vm(v(tap1), v(xtap.gate1), v(xtap.boot1)))
    let tapb = max2(tapb, vb(v(tap1), v(xtap.gate1), v(xtap.boot1), v(xtap.boot1)))
    let tap = max2(tap, vm(v(xtap.gate1), v(tap1), v(xtap.boot1)))
    let tapb = max2(tapb, vb(v(xtap.gate1), v(tap1), v(xtap.boot1), v(xtap.boot1)))
    let tap = max2(tap, vm(v(xtap.gate1), v(tap1), v(xtap.bot1)))
    let tapb = max2(tapb, vb(v(xtap.gate1), v(tap1), v(xtap.bot1), 0))
    let tap = max2(tap, vm(v(tap1), v(xtap.gate1), v(cs)))
    let tapb = max2(tapb, vb(v(tap1), v(xtap.gate1), v(cs), 0))

    meas tran boot_track max boot from=5.5n to=6.08n > /dev/null
    meas tran boot_hold max boot from=6.8n to=8.4n > /dev/null
    meas tran boot_peak max boot from=4.4n to=8.5n > /dev/null
    meas tran bootb_steady max bootb from=5.5n to=6.08n > /dev/null
    meas tran tap_track max tap from=5.5n to=6.08n > /dev/null
    meas tran tap_hold max tap from=6.8n to=8.4n > /dev/null
    meas tran tap_peak max tap from=4.4n to=8.5n > /dev/null
    meas tran tapb_steady max tapb from=5.5n to=6.08n > /dev/null
    let vmax_boot = max2(vmax_boot, max2(boot_track, boot_hold))
    let vmax_tap = max2(vmax_tap, max2(tap_track, tap_hold))
    let vpeak_boot = max2(vpeak_boot, boot_peak)
    let vpeak_tap = max2(vpeak_tap, tap_peak)
    let vbulk_boot = max2(vbulk_boot, bootb_steady)
    let vbulk_tap = max2(vbulk_tap, tapb_steady)
  end
end

* Largest difference between D, G and S of any device in steady state, its
* transient peak, and the same with the bulk included (the p-substrate sees
* the boosted gate).
echo "vmax_boot = $&vmax_boot"
echo "vmax_tap = $&vmax_tap"
echo "vpeak_boot = $&vpeak_boot"
echo "vpeak_tap = $&vpeak_tap"
echo "vbulk_boot = $&vbulk_boot"
echo "vbulk_tap = $&vbulk_tap"
.endc
.end
