Freta start-up: boosted sampler gate after a supply ramp
* VDD ramps over 20 ns with the clock running, and the boost (switch gate
* minus VIN at the end of each track) is compared with its value in the last
* of ten tracks after the ramp.
vdd vdd 0 pwl(0 0 20n {vdd})

* CLOCK
* The bench clock swings to the ramping supply.
vclock clockunit 0 pulse(0 1 1n 50p 50p 1.95n 4n)
bclock clksrc 0 v = v(vdd)*v(clockunit)
rclock clksrc clk 100

xclkgen vdd 0 clk trk dis disb ref freta_clkgen

* SAMPLER AND C_S
vin insrc 0 {vcm}
rin insrc vin 100
xboot vdd 0 trk vin cs freta_boot
xcs cs 0 cap_cmim w=5.77e-6 l=5.77e-6 m=1
xnor trip cs disb vdd 0 sg13g2_nor2_1
xmdis cs dis 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

.save v(vdd) v(trk) v(vin) v(xboot.gate)

.control
tran 5p 62n

* BOOST AT THE END OF EACH TRACK
let boost = vector(10)
let cycle = 0
repeat 10
  let edge = cycle + 1
  meas tran track_end when v(trk)={vdd/2} fall=$&edge td=20n > /dev/null
  let probe = track_end - 20p
  meas tran gate_end find v(xboot.gate) at=$&probe > /dev/null
  meas tran vin_end find v(vin) at=$&probe > /dev/null
  let boost[cycle] = gate_end - vin_end
  let cycle = cycle + 1
end

* FIRST TRACK WITHIN 5% OF THE FINAL BOOST
let final = boost[9]
let boost_cycles = 0
let cycle = 0
repeat 10
  if boost_cycles = 0
    if abs(boost[cycle] - final) <= 0.05*final
      let boost_cycles = cycle + 1
    end
  end
  let cycle = cycle + 1
end
if boost_cycles = 0
  let boost_cycles = 99
end
let boost_final_v = final
let boost_first_v = boost[0]
print boost_cycles boost_first_v boost_final_v
.endc
.end
