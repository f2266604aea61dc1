Freta clock generator: track width, non-overlap and REF timing
* TRK carries both boots and both tap switches, DIS and DISB the two discharge
* cells (30 fF each), REF a few gates.
vdd vdd 0 {vdd}

* CLOCK
vclk clksrc 0 pulse(0 {vdd} 1n 50p 50p 1.95n 4n)
rclk clksrc clk 100

xclkgen vdd 0 clk trk dis disb ref freta_clkgen

* The operating point failed at ss_cold without a hint for the TRK and DIS loop
* and the floating sampling nodes.
.nodeset v(trk)=0 v(dis)={vdd} v(disb)=0 v(ref)=0 v(csp)={vcm} v(csn)={vcm}

* TRK LOAD
vinp vinp 0 {vcm}
vinn vinn 0 {vcm}
xbootp vdd 0 trk vinp csp freta_boot
xbootn vdd 0 trk vinn csn freta_boot
xcsp csp 0 cap_cmim w=5.77e-6 l=5.77e-6 m=1
xcsn csn 0 cap_cmim w=5.77e-6 l=5.77e-6 m=1
xtapp vdd 0 trk 0 0 0 0 vinp vinp vinp vinp csp freta_tapswitch
xtapn vdd 0 trk 0 0 0 0 vinn vinn vinn vinn csn freta_tapswitch

* DIS, DISB AND REF LOADS
xcdis dis 0 cap_cmim w=6.3e-6 l=6.3e-6 m=1
xcdisb disb 0 cap_cmim w=6.3e-6 l=6.3e-6 m=1
xref1 ref1 ref vdd 0 sg13g2_inv_1
xref2 ref2 ref vdd 0 sg13g2_inv_1
xref3 ref3 ref vdd 0 sg13g2_inv_1

.save v(vdd) v(clk) v(trk) v(dis) v(disb) v(ref)

.control
tran 2p 16.5n

* EDGES OF THE THIRD CYCLE
* CLK rises at 9 ns and falls at 11 ns. DIS rises after 11 ns and falls after the next CLK rise
* at 13 ns; REF rises after that and falls with CLK at 15 ns, before DIS rises again.
meas tran trk_rise when v(trk)={vdd/2} rise=1 td=8.9n > /dev/null
meas tran trk_fall when v(trk)={vdd/2} fall=1 td=8.9n > /dev/null
meas tran dis_rise when v(dis)={vdd/2} rise=1 td=10.5n > /dev/null
meas tran dis_fall when v(dis)={vdd/2} fall=1 td=12.9n > /dev/null
meas tran dis_fall_before when v(dis)={vdd/2} fall=1 td=8.9n > /dev/null
meas tran dis_rise_next when v(dis)={vdd/2} rise=1 td=14.5n > /dev/null
meas tran disb_fall when v(disb)={vdd/2} fall=1 td=10.5n > /dev/null
meas tran disb_rise when v(disb)={vdd/2} rise=1 td=12.9n > /dev/null
meas tran ref_rise when v(ref)={vdd/2} rise=1 td=10.5n > /dev/null
meas tran ref_fall when v(ref)={vdd/2} fall=1 td=13.3n > /dev/null

let trk_width_ns = 1e9*(trk_fall - trk_rise)
let nonoverlap_fall_ps = 1e12*(dis_rise - trk_fall)
let nonoverlap_rise_ps = 1e12*(trk_rise - dis_fall_before)
let ref_delay_ns = 1e9*(ref_rise - dis_rise)
let ref_after_dis_ps = 1e12*(ref_rise - dis_fall)
let ref_clear_ps = 1e12*(dis_rise_next - ref_fall)
let disb_skew_rise_ps = 1e12*(disb_fall - dis_rise)
let disb_skew_fall_ps = 1e12*(disb_rise - dis_fall)
print trk_width_ns nonoverlap_fall_ps nonoverlap_rise_ps ref_delay_ns ref_after_dis_ps ref_clear_ps disb_skew_rise_ps disb_skew_fall_ps
.endc
.end
