Freta clock generator: track width, non-overlap and REF timing
* TRK carries the core's path-select inverter, DIS and DISB the two discharge
* cells (30 fF each), REF the integrator's inverter and both trip latches.
vdd vdd 0 {vdd}

* CLOCK
vclk clksrc 0 pulse(0 {vdd} 1n 50p 50p 1.95n 4n)
rclk clksrc clk 100

xclkgen vdd 0 clk trk dis disb ref freta_clkgen

* The operating point failed at ss_cold without a hint for the TRK and DIS loop
* and the floating sampling nodes.
.nodeset v(trk)=0 v(dis)={vdd} v(disb)=0 v(ref)=0

* TRK LOAD
xtrkb trkb trk vdd 0 sg13g2_inv_2
ctrk trk 0 4f

* DIS, DISB AND REF LOADS
xcdis dis 0 cap_cmim w=6.3e-6 l=6.3e-6 m=1
xcdisb disb 0 cap_cmim w=6.3e-6 l=6.3e-6 m=1
xref1 ref1 ref vdd 0 sg13g2_inv_1
xref2 ref2 ref 0 vdd 0 sg13g2_nor2_1
xref3 ref3 ref 0 vdd 0 sg13g2_nor2_1
cref ref 0 12f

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
