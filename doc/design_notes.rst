Design notes
============

Each entry is a design failure met while building the first transistor-level cut, with its cause
and the fix that went in. Figures are from schematic simulations with junction areas, without
mismatch, unless an entry says otherwise.

Sampler and clocks
------------------

Slow settling tail in the bootstrapped switch
   The first protection device had its gate on the boosted node, so its source charged like a
   subthreshold follower and drew about 1 uA out of VIN through the boost capacitor, leaving a
   2e-4 settling error. Its gate is now at VDD, with a PMOS clamp holding its source at VDD during
   track.

Comparator load kicking C_S
   With the NOR's second input tied low in the sampler bench, its output slewed slowly near its
   threshold and coupled back onto C_S (5e-4 error). The bench now drives that input from DISB, as
   the discharge cell does.

REF never rose at ss_cold
   A kit inverter driving the REF delay resistor sagged by 0.3 V. A PMOS switch from VDD and a
   shorter rppd replaced it.

Clock generator operating point at ss_cold
   The TRK/DIS cross-coupled loop and the floating sampling nodes gave no operating point. The
   benches set nodes for the loop and start in the discharge phase, where every boot node has a DC
   path.

Converter
---------

Converter expansive with the NOR armed by DISB
   With the NOR armed at the same instant as the discharge gate, the VS-gated PMOS of the NOR made
   the trip time depend on VS below V_M, so there was no floor and the converter came out 3.7 %
   expansive. The NOR is now armed by DISB delayed through two inverters, and V_M was lowered
   (2 um pull-down), which gives a knee and 3.5 to 4.2 % compression at the three corners. This
   departs from the plan's arming by DISB itself, and a skew between DIS and DISB now moves the knee.

First conversion after power-up
   The boost capacitors start empty, so the first conversion after the supply comes up is wrong
   (0.36 % residual in the first discharge run). Every sweep bench has settling cycles before its
   first level.

PMOS-starved delay line saturated
   The first line starved its PMOS side. Its diode left 0.09 V of headroom at code 31, so the leg
   array went into triode and T_off stopped at 157 ps. The line now starves NMOS tails from a PMOS
   current DAC through a 1:6 mirror.

Non-monotonic T_off steps
   With 2 ns per code the starving bias had not settled (1 ns needed), and the 4 to 5, 8 to 9 and
   16 to 17 steps reversed. The delay bench gives 3 ns per code, and the search leaves two reset
   cycles after every code change.

TA gain near one
   With 24 fF latch loads the first edge flipped the latch before the delayed edge arrived (the
   review's second finding), so the TA was a fixed delay. 150 fF was too slow to resolve in the
   cycle, and 96 fF per latch node was kept.

Checker
-------

Wide single-finger devices
   40 um and 100 um devices drawn as one finger gave wrong currents. Devices are now split into
   fingers of 5 um or less.

Plain current sources
   Without cascodes the sources' output conductance made the integrated voltage decay by 28 % per
   conversion. Switched cascodes replaced them.

Switches at the cascode drain
   Each packet dumped the cascode node's charge onto X, a leak of more than 10 %. The switches moved
   into the cascode gates, and the off current now goes to the rails.

Slow steering gates
   Kit gates with 150 to 200 ps edges cut the packets short and the gain to 58 %. Stronger gates
   and a faster pull-down fixed most of it.

Up and down current mismatch
   The up source was 17 % stronger than the down source. The local PMOS diode was resized to
   bring it within 4 % at every corner. The plate reversal removes what is left.

Ladder decoupling
   With 1 pF per tap the taps recovered more slowly than the track window (1.4 % error). 37 fF per
   tap gives 3 ppm.

Comparator offset storage
   The storage nodes were referred to one input, so the release kicks became a differential input.
   They now use a local divider. A NAND output latch loaded the two sides unequally (about 1 mV of
   offset); inverter buffers and a NOR latch removed it.

Whole circuit
-------------

Search logic clocked twice per cycle in ngspice
   The first adc_bridge had a band between its low and high thresholds, so every clock edge went
   0 to X to 1 and Icarus saw two rising edges. The bridge now has a single threshold at VDD/2.
