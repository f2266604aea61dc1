Design review
=============

The plan was reviewed before design work by reviewers who had only the specification and the plan.
Each finding below was worked as a concrete case against the plan's own numbers. The plan was then
fixed, and the last column names the bench or run that covers the case today. Findings 14 to 17 come
from a second reading of the plan and were taken up with the first transistor-level cut.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - With V_M far below the input range the discharge is almost linear and slightly expansive, so
       the expanding TA can't cancel anything and the search sits at code 0. With the NOR armed by
       TRK, a sample below V_M fires at the end of track.
     - serious
     - The NOR is armed by DISB. V_M is placed near 0.55 V so that the lower half at full scale sits
       on a soft knee. Converter compression 3 to 6 % at every corner.
     - ``discharge`` bench at tt, ss_cold and ff_hot: 2.90, 3.54 and 2.02 % compression, so tt and
       ff_hot are still under the 3 % floor.
   * - 2
     - With T_off of 107 to 149 ps and tau of 50 ps the late edge reaches the latch after 3 to 4 tau,
       so the TA becomes a fixed delay.
     - serious
     - Loaded latch nodes for tau near 100 ps, and T_off (1 + x_FS) at most 1.5 tau.
     - ``ta`` bench, tau and T_off fitted at codes 0, 16 and 31.
   * - 3
     - The span 4 tau artanh(x_FS) falls to 71.5 ps at ff with tau of 50 ps.
     - serious
     - tau at least 75 ps at ff and -40 C, compression floor of 3 %.
     - Row ``span`` at every corner (``calibrate``). The ff at -40 C crossing is not run yet.
   * - 4
     - Zero conversions add 2M times the offset to one side of the comparison, which moves the code
       by 4 to 11 steps on a 1-sigma die.
     - serious
     - No zero conversions. Both sides hold 2M conversions, the half-scale side with two of three
       rotated unit cells.
     - ``freta_search`` sequence (equal counts, exact 2:1 rotation). The 5-seed calibrate run is not
       run yet.
   * - 5
     - Output intervals near zero make runt pulses, whose charge is a nonlinear function of width.
     - serious
     - Two long packets per conversion, from each output edge to the common REF edge.
     - ``integ`` bench at ss_cold: 0.0595 mV/ps, 0.125 % nonlinearity over -60 to +60 ps, 0.056 %
       up-down asymmetry (with 2.4 um sinks, not rerun with the final 2.52 um).
   * - 6
     - Mid-supply transmission gates (3.5 kOhm at 0.6 V, ss_cold) don't settle the FSN and HSN taps.
     - serious
     - Every path onto C_S is a bootstrapped switch.
     - ``sampler`` bench at ss_cold.
   * - 7
     - The integrator swing exceeds a cascode's compliance, and the StrongARM offset is three code
       steps.
     - serious
     - Net-charge packets, a StrongARM with offset cancellation, uneven decisions.
     - ``strongarm`` bench with 30 samples: residual offset sigma 1.11 mV against about 0.02 to
       0.1 mV, so not met. The model with noise is not built yet.
   * - 8
     - Code step, checker ratio error and knee residual all peak at the sweep's ends and add
       linearly, leaving no margin on the 0.3 % row.
     - serious
     - Linear budget of 0.05 + 0.1 + 0.1 %.
     - ``make sweep32`` at tt, recorded in ``results/``. The search cannot round to the nearest
       code yet, since its last decision keeps or lowers.
   * - 9
     - The CPU estimate left out the extracted core's own offset run and the fault reruns.
     - serious
     - Faults aim at short benches, whole CI under 120 CPU minutes.
     - CI log prints the wall and CPU time of ``make test`` (see finding 24). No fault is built yet.
   * - 10
     - Binary legs from one device each can give a negative T_off step at the 15 to 16 carry.
     - minor
     - Legs built from matched unit cells, each its own instance.
     - ``delay`` bench with 30 samples at tt: smallest step 0.70 ps, none reversed. Not run with
       mismatch at ff_hot, where the same step is 0.30 ps without mismatch.
   * - 11
     - Minimum starving devices and NOR inputs bring the offset close to the 8 % row.
     - minor
     - Offset budget per block, larger starving and NOR input devices.
     - Row ``offset`` (30 mismatch samples): missed, sigma 25.6 % of span. The drawn core's row is
       not built yet.
   * - 12
     - The noise list left out the discharge NMOS's channel noise.
     - minor
     - Included in the noise budget.
     - Not covered yet: the model's noise terms are not built.
   * - 13
     - At the start of track the switch sees VIN + VDD across gate and drain for tens of ps.
     - minor
     - Steady state within 1.32 V, transients recorded.
     - ``sampler`` bench prints each device's largest Vgs, Vgd, Vds and gate to channel, steady and
       transient: steady state within the supply at every corner.
   * - 14
     - Conversion noise flips an early decision in about 9 % of resets, and a plain binary search
       can't recover, landing three codes from the best.
     - serious
     - The search has a redundant step (8, 4, 2, 2, 1, then keep or lower), so a wrong decision of up
       to two codes is corrected later, in 134 cycles.
     - Not covered yet: transients are noiseless, and the model with injected noise is not built.
   * - 15
     - Unequal delay lines give an even-order bend that the search can't remove and no bench measures.
     - serious
     - Not fixed yet.
     - Not covered yet: the mismatch run measures offset only. Listed in ``signoff/pending``.
   * - 16
     - Nonlinearity and span are never judged on the extracted core.
     - serious
     - Not fixed yet: the core is not drawn.
     - Listed in ``signoff/pending`` with the drawn core.
   * - 17
     - Swapping up and down sources doesn't cancel their mismatch on a single-ended capacitor.
     - serious
     - The integration capacitor's plates are reversed halfway through each decision, with the
       conversion signs inverted and equal unit weight in each half.
     - ``integ`` bench with a deliberate 5 % up/down mismatch: 4.6 mV without the reversal and
       0.6 mV with it at tt. The whole decision is not accurate yet (design notes).

Second review
-------------

The first transistor-level circuit was read as a designer would (netlists, the CI run of its
landing and the block benches), and the revised plan was then reviewed once more against the
measured facts. Its findings continue the table.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 18
     - With no signal a whole M = 3 decision of the first checker ends 110 code steps off at tt and
       3000 at ss_cold on its bench, while the whole circuit's decisions at tt imply 2 to 3 steps.
     - serious
     - Integrator rules: sign from plate orientation or bridge polarity, plates read against each
       other, source-and-sink bridges, currents steered and never stopped, balanced signs in an
       ABBA order.
     - ``checker`` bench, now written from the search logic's own sequence, at tt, ss_cold and
       ff_hot with the triples in ABBA order: residue +1.14, +0.49 and +0.42 steps at M = 2
       (+0.64, +0.35 and +0.16 at M = 8) at a 5 ps step against 0.5, the -1 step case wrong at tt;
       at 2.5 ps +2.04, +1.04 and -0.36, so tt and ss_cold have not converged (design notes, Leak
       and triple order). In the whole circuit the search first
       read DEC before the strobe resolved (XSPICE's default bridge delays); with that mended,
       calibration at tt ends at code 9 where the sweep's best is 4, because the
       calibration's own conversions are four to five steps less expansive than the sweep's
       (tap-switch turn-off overlapping the discharge). Not met (design notes, Two bridge pairs at
       once, Search logic half a cycle late, Calibration above the best code).
   * - 19
     - Offset sigma 25.6 % of span at tt. T_off is a long starved delay less an unstarved copy, each
       line has its own small mirror, and every matched device has L = 0.13 um.
     - serious
     - T_off as one starved ramp from large common-centroid mirrors, L of 0.3 um or more on matched
       devices.
     - Row ``offset``, and ``make offset_breakdown``, which puts most of it in the TA's latches
       (sigma 20.2 % alone), not in the delay lines (1.8 %). Not fixed yet.
   * - 20
     - The trim range was centred on the converter path, and nothing ties T_off to the converter's
       time scale over the corners.
     - serious
     - Starving current from a scaled replica of the discharge device.
     - One replica of the discharge device in freta_bias starves both delay lines. ``delay`` bench:
       T_off over the converter's half span within 5 % over the corners. ``make sweep32`` on the
       whole circuit (even codes 10 to 24 only): best code 16 at tt (0.077 %), 18 at ss_cold
       (0.060 %) and 16 at ff_hot (0.064 %), with compression crossing zero near codes 14, 17 and
       14 (``results/sweep32_*.csv``). The odd codes and codes 0 to 9 and 25 to 31 are not run.
   * - 21
     - The whole circuit has no operating point at ss_cold, so calibration never ran there.
     - serious
     - Whole-circuit benches start from a supply ramp with uic.
     - ``calibrate`` and ``convert`` at ss_cold (design notes, Operating point of the whole circuit
       at ss_cold).
   * - 22
     - Plates reset to 0.8 V leave 0.14 V of headroom at ss_cold, and a 5 % source-sink ratio
       drifts the common mode by 0.1 to 0.26 V over an M = 12 decision.
     - serious
     - Reset to a low tap, common-mode correction between conversions.
     - ``checker`` bench at ss_cold and ``make checker_mismatch``: the common mode holds, but the 5 %
       patch moves the result by about one step, against 0.25.
   * - 23
     - P and N packets overlap, so three bridges can't carry four opposite-sign unit currents in a
       half-scale conversion.
     - serious
     - Three rotated pairs of bridges, one bridge per packet.
     - One bridge per packet. Two pairs running at once were each 0.8 % weaker than one alone, so
       every conversion now uses pair 0, and half scale is weighted by twice as many conversions
       (``checker`` bench).
   * - 24
     - 17 s of CPU per cycle at 535 MOS: calibration alone 39 CPU minutes per corner, and CI 61
       minutes on 8 cores.
     - serious
     - Leaner checker, calibration run ends at DONE, sweeps on the core with its tap switches,
       clocks and bias.
     - The CI log prints the wall and CPU time of ``make test``: 41 minutes and 166.6 CPU minutes
       on 8 cores in the CI run of 6241f8c, and 75 minutes and 267 CPU minutes in that of 20de599,
       which shared the machine with a 32-code sweep for its first 32 minutes, and 74 minutes and
       275 CPU minutes in that of bac907c, about 70 CPU minutes per calibrate corner, and 156
       CPU minutes in that of 54b715c, about 37 per calibrate corner (see finding 36), so the
       plan's 35 is still not met.
   * - 25
     - An ngspice run under d_cosim at ff_hot stopped making progress after its operating point.
     - serious
     - The search runs through Verilator's d_cosim shim, which has no second thread, and a run
       that stops using CPU fails within about two minutes.
     - ``calibrate`` at ff_hot in CI, and the watchdog's unit test (``tests/test_sweep.py``). The
       later finding that the search read DEC too early came from XSPICE's default bridge delays,
       not from the shim, and is mended (design notes, Search logic half a cycle late).
   * - 26
     - The boot's protection device sees 1.59 V for tens of ps at the end of track.
     - minor
     - Compared with the kit's rating. MDIS narrowed from 2 um to 0.6 um, so DIS1 falls with GATE.
     - ``sampler`` bench: MPROT peaks at 1.44 V at ss_cold (1.59 V before), and the largest
       drain-source voltage of any device is 1.47 V at the three corners (design notes, Protection
       device above the kit's drain-source rating).
   * - 27
     - The checker limit was stated in tt steps, which are twice the ff_hot step in ps.
     - minor
     - Steps measured at each corner.
     - The ``checker`` bench prints the step it assumes at each corner (``step_ps``).
   * - 28
     - 1 mV rms of input noise moves the last decision by 0.7 to 1.1 steps rms, and the transient
       shows none of it.
     - minor
     - Search with noise in the model, landing spread in the nonlinearity budget.
     - Not covered yet: the model is not built.
   * - 29
     - With tau of 100 ps the TA window fails above T_off of 115 ps, and the voltage rule read as
       "any two terminals" fails on every bootstrapped switch.
     - minor
     - Tau budgeted per corner at the codes it uses, voltage rule as Vgs, Vgd, Vds and gate to
       channel.
     - The ``sampler`` bench states the rule and prints it for every device, and the ``ta`` bench
       checks the window on both fits at each corner and code.
   * - 30
     - The TA bench took T_off as the raw line delay and derived tau from the gain, so its tau
       moved from 92 to 308 ps. A two-parameter fit gives a different pair.
     - serious
     - Tau and T_off fitted together at each code.
     - The ``ta`` bench prints both two-parameter fits at codes 0, 16 and 31.

Third review
------------

The circuit as it stood after the calibration loop closed was read again (netlists, design notes
and a CI rerun in a fresh clone), and the revised plan was reviewed once more against it. Findings
31 to 33 come from the circuit's own measurements and 34 to 39 from the reviewer.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 31
     - The tap switches were a leaner bootstrap than the input switch, so in calibration C_S lost
       25 to 36 mV after track where the input path lost under 1.1 mV, calibration's conversions
       were 0.9 to 1.3 % less expansive than the sweep's, and calibration landed at code 9 where
       the sweep's best was 4.
     - serious
     - Every path onto C_S is the same freta_boot, opened by the same kit NOR from the same TRKB
       (five per half, each gated TRK shared by both halves).
     - ``sampling`` bench at tt: tap against input conversions differ in compression by
       -0.137 % at code 8 and -0.498 % at code 16 (bar 0.1 %), and C_S changes 7.8 mV more through
       the taps in hold, so not met (design notes, One sampling path for the input and
       the taps, which also records bottom-plate sampling, not adopted). Calibration lands at code
       17 at tt, 20 at ss_cold and 17 at ff_hot, where the 32-code sweeps put the best at 14, 15
       and 15 (``results/sweep32_*.csv``), so not within one step at any corner.
   * - 32
     - The StrongARM's residual offset is sigma = 1.11 mV over 30 samples against a plate step of
       about 0.06 mV at M = 2, so a real die lands wherever its comparator sends it.
     - serious
     - Two preamplifier stages with output offset storage, gain at least twelve times the latch's
       offset sigma over the ss_cold step, and a larger step at the plates.
     - Not fixed yet. ``strongarm`` bench with 30 samples, and the 5-seed calibration run, which
       is not built yet.
   * - 33
     - The TA's kit NAND latches give sigma = 20 % of span alone, and the converter 5.8 %, of which
       its per-half driver and arming inverter give 1.8 %.
     - serious
     - Latches from own devices of about 2 um^2 or more at L of 0.3 um or more, sharp set and reset
       edges, one gate driver and one arming inverter shared by both halves.
     - Not fixed yet. Row ``offset`` (missed) and ``make offset_breakdown``.
   * - 34
     - The bridges' current noise over a packet, about 1 ps rms per device at 25 uA and 300 ps,
       leaves an M = 2 decision several code steps off, and no transient run shows it.
     - serious
     - Checker noise in the budget and in the model's search, from .noise of one bridge cell.
     - Not covered yet: no .noise bench of a bridge cell and no model.
   * - 35
     - At ss_cold the outputs come after DIS falls, so arming the NOR by DIS cleared the trips
       before REF and, at code 31 and 1.5 FS, before the latest output edge.
     - serious
     - Each trip is held in a set-only latch cleared by REF, so no clear can come before REF.
     - ``timing`` bench (whole circuit, codes 0 and 31, -1.5 FS and +1.5 FS): REF follows the latest
       output edge by 409, 324 and 436 ps at tt, ss_cold and ff_hot (bar 150 ps), the first clear
       comes 270, 317 and 624 ps after REF (trtol 7 and KLU), and at ss_cold the outputs clear at 6.22 ns into the
       cycle, before REF falls at 6.4 ns (design notes, Trips cleared before the latest output edge
       at ss_cold).
   * - 36
     - Calibration took 60 to 70 CPU minutes per corner and CI 267 CPU minutes.
     - serious
     - Calibration and the sweep at its code in one run, tap switch blocks replaced by copies of
       the input's boot, the delay lines' tails as multi-finger devices, a shorter offset deck.
     - CI log prints the CPU and wall time of ``make test``: 156 CPU minutes and 39 minutes of
       wall time on 8 cores in the CI run of 54b715c (275 in that of bac907c), after every run
       kept trtol 7 and took KLU. The whole is met; calibrate takes about 37 CPU minutes a corner
       against 35 and offset 30 against 15 (``signoff/pending``, ci_budget).
   * - 37
     - A replica of the discharge device in each delay line has about 3.8 % current sigma, 3.3 ps
       of offset at code 0.
     - minor
     - One replica in freta_bias feeds both lines through one VBN diode and copy.
     - ``delay`` bench at three corners: T_off over the converter's half span within 5 % over the
       corners. The delay group's offset share on this line is not run yet.
   * - 38
     - At ss_cold a plate can't rise above about 0.64 V, so a 0.7 V reset leaves no swing.
     - minor
     - Plates and dummies reset near 0.5 V.
     - ``checker`` bench at ss_cold, which now prints them: reset at 470 mV, plates between 460
       and 607 mV over the six decisions, but the sources keep only 105 mV and the sinks 128 mV
       against 0.2 V, because the steering switches leave a gap at each packet's start and end; a
       cut with larger steering drivers and cascodes gives 203 mV and is not in the design yet
       (design notes, Source headroom at ss_cold).
   * - 39
     - At M = 2 the full-scale side holds 4 conversions and the half-scale side 8, where the
       specification asks for equal numbers so that per-pulse edge errors cancel.
     - minor
     - Per-pulse edge errors cancel by sign balance within each side: each side holds equal
       numbers of positive and negative conversions, so a fixed delay on one output edge adds the
       same charge to both signs and drops out. The departure from equal counts stays.
     - Not covered yet: the checker bench with a fixed extra delay on one output edge, applied as
       a patch to a copy, is not built.
