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

One sampling path for the input and the taps
   In calibration C_S lost 25 to 36 mV between 50 and 150 ps after TRK fell through the leaner tap
   switches, and under 1.1 mV through the input switch, so calibration's own conversions came out
   0.9 to 1.3 % less expansive than the signal's at the same code (see Calibration above the best
   code). Every path onto C_S is now the same freta_boot cell: each half has five instances (the
   input and the four taps) on its C_S, and each instance is opened by its own kit NOR of TRKB and
   its select, so the input and the taps see the same switch device, gate select and turn-off from
   the same TRK edge. The input's select is high outside calibration (SELIN, the inverse of CAL).
   The five gated TRK signals each drive the matching path of both halves. This costs 10 boots of
   13 MOS and 10 gates in place of 2 boots and 2 tap switch blocks of 40 MOS (170 MOS against 106).

   On the ``sampling`` bench at tt (``signoff sim signoff/freta.toml sampling --corner tt``,
   schematic, before the MDIS change below), which converts +FS, -FS, +HS and -HS once through the
   ladder's taps and once through the 100 ohm input fed with the same voltages, the compressions
   differ by -0.137 % at code 8 and -0.498 % at code 16, and C_S falls 22.6 mV through the taps and
   14.8 mV through the input between TRK's fall and DIS's rise. A 37 fF decoupling capacitor and 15
   fF of wire on each input pin, like a tap's, gave -0.088 % and -0.384 % but a C_S difference of
   9.2 mV instead of 7.8 mV, so it did not make the charge split alike and was taken out again. The
   ``sampler`` bench shows the same dependence on the source: at 1.0 V and tt the pedestal is 58 mV
   from the 100 ohm input and 84 mV from its rppd stand-in for a tap. So the switch's channel charge
   at turn-off divides with the source impedance, and copies of one cell are not enough to make the
   paths alike; the bar (0.1 % at codes 8 and 16) is not met. A faster or slower turn-off,
   or a dummy switch, has not been tried.

   A shared boost network for the five paths of a half was tried first and not adopted. An idle
   path must keep its gate at 0 while BOOT sits near 2.1 V, and no single device can stand between
   them, so every path needed its own latch between BOOT and BOT, which took 82 MOS per half. Its
   bottom plate was driven from the selected source through a join device, because a plate referred
   to the output drew BOOT's leakage through the switch (a settling floor of 1e-4 to 4e-4 at tt) and
   lost 150 mV of C_S at the end of track. It met the compression bar at tt (tap against input
   conversions within 0.083 % at code 8 and 0.065 % at code 16, ``sampling`` bench), but C_S lost 37
   to 45 mV through the input and 20 to 25 mV through the taps in hold, the latch flipped about
   500 ps into track at ss_cold, which left 3.6e-3 of settling error from a tap at 1.0 V, and its
   pull-down saw 1.65 to 1.72 V drain-source at every corner (``sampler`` bench on that cut).

   Bottom-plate sampling was tried next and not adopted. C_S's lower plate went to a node BOT with
   its own 2 um NMOS to VSS, opened by a new phase SMP from a NAND3 of TRK0B, CLKB and a copy of DIS0
   in freta_clkgen, and the discharge device discharged into BOT. DIS was held back by six more
   inverters on TRKC so that SMP falls, every top switch turns off, SMP rises and only then the
   discharge gate rises (margins 159, 119 and 76 ps at tt, 115, 68 and 55 ps at ff_hot, ``clkgen``
   bench loaded by the core). Each attempt is the ``sampling`` bench at tt, schematic:

   - SMP ended by DIS0B: tap against input +0.046 % at code 8 and -0.329 % at code 16, but BOT was
     still returning to ground while the discharge started.
   - Order fixed as above: -0.158 % and -0.457 %, the C_S difference in hold down from 7.8 mV to
     2.8 mV.

   The NOR reads the upper plate against ground, and that plate keeps about 13 fF of its own (five
   switch junctions, the NOR, the discharge drain and wire) against about 3 fF on BOT. So once BOT
   floats the top switch's charge still pushes the light pair 160 to 230 mV down, and about a quarter
   of it stays in the held value. The bottom switch's own charge also raised the held common mode by
   20 to 30 mV and the discharge current lifted BOT by about 50 mV, which moved the low side off the
   NOR's knee: compression fell to 1.20, 1.93 and 0.67 % at tt, ss_cold and ff_hot (``discharge``
   bench), under the 2 % floor. The cut stays on its own branch and the design keeps top-plate
   sampling.

Converter
---------

Converter expansive with the NOR armed by DISB
   With the NOR armed at the same instant as the discharge gate, the VS-gated PMOS of the NOR made
   the trip time depend on VS below V_M, so there was no floor and the converter came out 3.7 %
   expansive. The NOR is now armed by DISB delayed through two inverters, and V_M was lowered (2 um
   pull-down), which gives a knee and 3.5 to 4.2 % compression at the three corners. This departs
   from the plan's arming by DISB itself, and a skew between DIS and DISB now moves the knee.

First conversion after power-up
   The boost capacitors start empty, so the first conversion after the supply comes up is wrong
   (0.36 % residual in the first discharge run). Every sweep bench has settling cycles before its
   first level.

PMOS-starved delay line saturated
   The first line starved its PMOS side. Its diode left 0.09 V of headroom at code 31, so the leg
   array went into triode and T_off stopped at 157 ps. The line now starves NMOS tails from a PMOS
   current DAC through a 1:6 mirror.

Converter expansive inside the whole circuit
   With the NOR armed from the clock generator's DISB, the core with its clock generator gave a
   23 ps half span and 5.9 % expansion, against 35.9 ps and 4.2 % compression on the discharge
   bench. DISB falls 22 ps after DIS there, which moves the knee. The NOR is now armed from DIS
   through one inverter inside the cell, and the cell no longer uses DISB. The in-circuit converter
   then gave 20.3 and 39.5 ps at half and full scale (2.6 % compression).

Delay DAC saturated at ss_cold
   A PMOS current DAC into a diode left the NMOS bit switches about 0.46 V of drop at ss_cold, and
   the upper codes went flat or reversed. The code now sets the width of the starving tail, so
   every bit switch gets full gate drive.

Intrinsic delay limited the trim range
   Four starved stages carried about 28 ps of intrinsic delay each at tt (55 ps at ss_cold), so
   T_off could not go below 127 ps and hardly trimmed at ss_cold. The line is now one starved ramp
   stage and an output inverter, and each latch's direct input passes through an unstarved copy of
   the same stages, so that T_off is the starved delay less the reference. T_off now spans 159 to
   69 ps at tt.

Tail charge sharing
   Long-channel tail legs put hundreds of fF on the tail node, which collapsed the ramp. The legs
   use l = 1 um and the ramp has its own 40 fF MIM capacitor.

Non-monotonic T_off steps
   With 2 ns per code the starving bias had not settled (1 ns needed), and the 4 to 5, 8 to 9 and
   16 to 17 steps reversed. The delay bench gives 3 ns per code, and the search leaves two reset
   cycles after every code change.

Converter offset set by the comparator's slow trip, not fixed yet
   In the converter's share of the offset (5.8 % sigma) the boot gives almost nothing (0.072 % at
   code 0, ``make offset_breakdown GROUPS=boot``) and the discharge cell the rest (5.96 %). On a
   scratch three-level copy of the discharge bench with mismatch in one device group at a time (30
   samples, tt) the output buffer gave 4.19 %, the NOR 3.43 %, the discharge NMOS 2.46 % and the
   driver and arming inverter 1.79 %. DIS to TRIP takes about 250 ps at tt, and only about 38 ps of
   that depends on the input. The weak series pull-up makes TRIPB a slow ramp, so small threshold
   and current differences become several ps. The attempts, none adopted:

   - a low-threshold output stage with a long-channel NMOS in place of buf_2, and the discharge NMOS
     as three 0.75 um by 0.3 um instances, with the NOR split into 0.5 um instances: 6.80 % at code
     0 and 6.42 % at code 31 (``make offset_breakdown GROUPS=samplers`` on that cut, 30 samples), no
     better than 5.77 and 5.32 %, because the half span fell by 10 % too. Compression at ff_hot fell
     to 1.50 % and the knee residual at ss_cold rose to 0.136 %;
   - the NOR's input devices at L = 0.3 um: 3.0 % on the scratch bench, but compression fell to
     0.7 to 1.4 % at tt for any V_M from 0.52 to 0.58 V, and the converter's power rose 30 to 40
     %. The knee comes from the slow trip of the minimum-length NOR, so matching and compression
     pull against each other in this comparator;
   - the arming inverter fed from GATE, or from a buffer of GATEB, left a half span of 13 to 19 ps,
     and an inv_8 gate driver delayed the gate edge against ARM and removed the
     compression (0.09 %).

Starving current from a replica of the discharge device, not adopted at first
   T_off came from IREF alone, so it did not follow the converter's time scale, which changes 2.1
   times over the corners. A first cut took the starving current from a replica of the discharge
   NMOS in each line (W 0.2 um, L 0.3 um, gate at VDD) and tracked a converter time proxy within
   8.8 % over the corners, at 258 uA per line (power 1.192 mW at tt). It was kept out of the design
   while calibration still ended at code 0, where that cut gave 0.514 % from the best line at tt.
   Its failures were a tail switched on by the edge (kicks of 67 to 80 mV into RAMP and VBN), a
   steering pair whose mismatch moved T_off by 2.8 ps per line, RAMP and TAIL falling to ground
   after the crossing, and a single-finger 29 um mirror device with a threshold 87 mV above its
   diode. The design now has the line below.

Starving current from one replica of the discharge device
   The starving current comes from one replica of the discharge NMOS in freta_bias (0.2 um by
   0.13 um, gate at VDD). A PMOS diode of five 4 um units holds its drain at 0.60 V, and five
   matching units copy the current 1:1 into a VBN diode of 15 tail units, which both lines share.
   The replica and its mirrors therefore move both lines alike and never the offset. Each line has
   15 base units and 31 binary leg units (2 um by 2 um, one instance each). The tail current never
   stops: MP1 carries it between edges, MN1 opens once OUT has switched, and MN5 then takes it.
   Unselected legs are steered to a dump node held near the tail voltage. On the delay bench
   (``signoff sim signoff/freta.toml delay --corner C``, schematic) T_off runs from 378.7 ps at code
   0 to 161.5 ps at code 31 at tt (218.2 ps at code 16), 599.3 to 255.3 ps at ss_cold and 284.1 to
   117.8 ps at ff_hot, with every step positive (smallest 2.81, 4.35 and 2.11 ps). Over the
   discharge bench's half span (38.10, 57.46 and 27.67 ps at tt, ss_cold and ff_hot) T_off gives
   9.94, 10.43 and 10.27 at code 0 and 4.24, 4.44 and 4.26 at code 31, a spread under 5 % that uses
   the converter itself and not a proxy. The power bench at tt gives 1.186 mW with it. Failures met
   on the way:

   - with legs switched off, an off leg sat in triode at zero drain voltage, and turning it on moved
     VBN by up to 31 mV, which settled with a time constant of about 6 ns. The 15 to 16 and 30 to 31
     steps reversed, so unselected legs now go to a dump node and no unit leaves saturation;
   - with a weak MP1 and MN5, TAIL fell to 0.13 V after the crossing, and MN1 pulled RAMP back under
     the trip point when the input fell, so the line rang;
   - a replica at L = 0.3 um gave a ratio spread of 12.5 %, because it was about 10 % long at ff_hot.
     The replica now has the discharge device's own length;
   - a 1:5 copy into a 3-unit VBN diode charged about 3 pF of tail gate from 15 uA, about 84 ns
     after power-up, so the diode now takes 75 uA and VBN settles in about 20 ns.

   The delay bench's input pulse is 1.2 ns wide, since T_off reaches 600 ps at ss_cold. The TA's
   reference chains still copy the earlier stage (MP1 1 um, MN1 2 um on IN), so the two paths'
   intrinsic delays no longer cancel exactly, which only shifts T_off by a fixed amount. The 30-sample
   delay run and the delay group's offset share have not been run on this line yet.

TA latches from own devices, not adopted
   The TA's latches are kit NAND2 cells of minimum length, and they carry most of the offset. On a
   scratch bench with mismatch only in the TA, threshold mismatch alone gave 14.1 % of span and
   current factor and size mismatch alone 9.0 %, against 20.4 % with both (15 samples each). Latches
   built from our own devices at L of 0.3 to 0.8 um reached 1.96 % with ideal input edges, but with
   the delay lines' real edges the small latch inputs and reset devices dominate, because DELN rises
   at only about 10 mV/ps. The best cut that still fit the law at code 0 gave 8.04 % at code 0 and
   4.55 % at code 31 (``make offset_breakdown GROUPS=latches`` on that cut, 30 samples), against
   20.2 and 12.8 %. It was not adopted, because its resets on the start edge delay that edge, T_off
   falls, and the TA folds at codes 16 and 31 at tt and ff_hot. Its window fails at every corner,
   and tau falls to 70 ps at ff_hot and -40 C. Larger latch inputs slowed the line's own output edge
   instead (the code-0 line delay went from 241 to 459 ps, and the TA lost its expansion). So the
   next cut needs a sharper DELP and DELN edge from the delay line, and a start edge that stays fast
   under the reset load.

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

First checker's accuracy
   The checker does not resolve one code step yet. With no signal, a whole M = 3 decision ends
   about 110 code steps from zero at tt and about 3000 at ss_cold (``checker`` bench), so the
   search's decisions follow the checker's own error and not the converter. The causes found so
   far:

   - each steering switch sits under a fixed cascode whose source node keeps draining into X for
     nanoseconds after the switch opens, so the per-conversion error (2 to 6 mV, 25 to 70 ps of
     one unit's current) depends on history and runs across the next plate reversal;
   - the up source has only about 0.14 V across it with X at CM (0.8 V), so the steering switch
     pushes it towards triode and the up/down ratio is 4.8 % off at tt, worse at ss_cold;
   - the leak (2.2 % per conversion at tt, 8.7 % at ss_cold) adds with the signal's sign, because
     the full-scale conversion always comes first in a pair; it must be below about 0.05 % per
     conversion at M = 3.

   With a PMOS up path and an NMOS down path on one plate, the two switching errors can only be
   matched by sizing. The checker was rebuilt (see REF before the later output edge, and Second
   checker below).

REF before the later output edge
   In the whole circuit the first checker never saw the converter. A whole-circuit run with FORCE at
   code 2 (tt) puts the output edges 3.45 ns after CLK, while REF rose 3.467 ns after CLK, at or
   before the later edge, and REF also fell with DIS while the outputs stayed high for another
   0.8 ns. Driven with those edges and a step of 0.45 ps of signal, the first checker's plates ended
   at 2.918 mV whatever the signal (2.4e-5 mV per step). With REF 650 ps late, as on its own bench,
   the zero-signal error was 90.8 steps. So the bench's 110 steps was the integrator's own error,
   and the whole circuit's search (16, 8, 4, 2, 0, 1) followed that error and never the converter.
   At ss_cold the outputs come about 2 ns after DIS, after the next CLK rise. REF now comes from a
   ramp that is cleared in the gap where CLK and DIS are both low and stays high until CLK falls, so
   it follows the latest edge by 452, 331 and 435 ps at tt, ss_cold and ff_hot (checker bench).

Second checker
   The integrator was rebuilt on the plan's rules (119 MOS): three rotated pairs of cascoded
   source-and-sink bridges of 25 uA, one bridge per packet, each steered between a commutator node
   and a dummy node VD so that its current never stops. A four-switch commutator sets the sign on
   two 0.4 pF plates, which the StrongARM reads against each other. The plates reset to VD (0.44
   VDD), and a switched-capacitor loop (0.2 pF per plate to a node K, 0.27 pF to VD each cycle)
   holds the common mode. The StrongARM (28 MOS) keeps its inputs on the plates during offset
   cancellation, so the plates' start difference is stored too, and DEC is read while the strobe is
   high. The search runs blocks of 12 conversions in which pairs share one orientation and full and
   half scale take turns to go first; odd blocks swap signs and orientation. Failures met on the
   way:

   - an output-conductance leak can't be cancelled by ordering, because with one unit on full scale
     and two on half scale the sum over a set is fixed, so sources and sinks are both cascoded;
   - the commutator node's charge moves to the other plate at each orientation flip (about 8 %), so
     flips sit at pair boundaries, where the zero-signal difference is zero;
   - a 4 um transmission gate is 8 kOhm at 0.55 V and 15 kOhm at 0.6 V at ss_cold, so VD was lowered
     to 0.44 VDD, the commutator is NMOS-heavy, and the reset and CM switches are 4 um;
   - a reset on one plate only gave -0.15 mV per conversion through the plate capacitances'
     imbalance, so the reset is symmetric;
   - with sinks of 2.25 to 2.4 um the plates ran up to 0.61 to 0.74 V at ss_cold and the step
     vanished; the sinks are 2.52 um;
   - the search's outputs reached the whole circuit half a cycle after the clock edge that made
     them (see Search logic half a cycle late), so the bridge controls follow the tap selection by
     one cycle and each decision is applied in the next RESET1.

   The checker still misses its bar (residue within 0.5 step, +1 and -1 step decided right). Each
   attempt, on the ``checker`` bench (``signoff sim signoff/freta.toml checker --corner C``), with
   the step in mV at M = 3 and the residue in steps at M = 3 and M = 12:

   .. list-table::
      :header-rows: 1

      * - Run
        - Change
        - Step
        - Residue
      * - tt, first cut
        - new cells
        - 0.077 mV
        - -8.9 / -2.6
      * - tt
        - stored start difference, symmetric reset, VD at 0.44 VDD
        - 0.098 mV
        - -1.6 / -0.59, +1 and -1 right, but with a search timing unlike the whole circuit's
      * - ss_cold
        - VD at 0.44 VDD
        - 0.049 mV
        - -12.8 / -5.9
      * - ss_cold
        - stronger CM switches, 2.4 um sinks
        - -0.009 mV
        - step lost
      * - tt, ss_cold, ff_hot
        - the whole circuit's timing
        - 0.077, -0.007, 0.032 mV
        - -4.4 / -2.1, -6.3 / +2.0, -12.1 / -5.1
      * - tt (final)
        - 2.52 um sinks
        - 0.085 mV
        - -4.56 / -2.52, -1 right, +1 wrong
      * - ss_cold (final)
        - 2.52 um sinks
        - 0.123 mV
        - +1.15 / +0.22, +1 right, -1 wrong
      * - ff_hot (final)
        - 2.52 um sinks
        - 0.030 mV
        - -12.9 / -5.1, -1 right, +1 wrong
      * - ss_cold (final), 5 % source-sink patch
        - ``make checker_mismatch``
        - 0.217 mV
        - +0.02 / -0.58, so the patch moves the result by about one step

   The steps assumed are 0.45, 0.47 and 0.225 ps of [T(+FS) - T(-FS)] - 2[T(+HS) - T(-HS)] per
   conversion set at tt, ss_cold and ff_hot (``step_ps``). At ff_hot the +1 and -1 step cases move
   each edge by 0.03 ps, which is near the simulator's edge accuracy (see Simulation cost), so the
   step there is not reliable. At ss_cold the sources and sinks keep 98 and 123 mV, against the
   plan's 0.2 V, at the worst instant of the run including switching transients. The StrongARM's
   residual offset has a sigma of 1.11 mV over 30 mismatch samples at tt (``signoff sim
   signoff/freta.toml strongarm --samples 30``), against a quarter step of 0.02 to 0.1 mV: the latch
   offset divided by a preamplifier gain of about 40 at the plates' 0.53 V common mode is not
   enough. Six of the 30 samples also failed the clock-to-decision measure.

Two bridge pairs at once
   We split the second checker's residue by conversion type. The ``checker`` bench at tt was run
   with the plates' waveforms written out, and each conversion's change of V(PB) - V(PA) was read
   from 3 ns after its cycle starts to 3 ns after the next one starts. In the M = 12 decision with
   no signal, a half-scale conversion (two bridge pairs, half the interval) gave 0.8 % less than a
   full-scale one (one pair, the whole interval) before REF, and a slow tail after REF took back
   0.69 % of a full-scale step and 0.40 % of a half-scale one. The net 0.5 % is the whole residue
   (-0.033 mV per pair of conversions, -0.78 mV over 24 pairs, as measured). Half-size steering
   switches and cascodes, plates of twice the area, 1 pF on the cascode gates with 0.5 pF on VBPI
   and VBNI, and a commutator four times wider all left the 0.7 to 0.9 % in place, and with both
   intervals doubled it doubled in ps. So it is a gain that changes with the number of pairs running
   together, which no ordering of conversions can cancel.

   Every conversion now uses bridge pair 0 alone, and half scale gets its weight of two from twice
   as many conversions. A block of twelve conversions (+FS -HS -HS, -FS +HS +HS, +HS +HS -FS, -HS
   -HS +FS, signs swapped in odd blocks) holds two sets, so M = 2, 2, 2, 2, 4 and 8 kept DONE at
   140 cycles (146 since COMPARE lasts two cycles). Each triple ends with no difference at zero signal, so the plates flip orientation
   only there. Pairs 1 and 2 stay idle, steered into VD. A cut with them removed (47 instances
   instead of 119 MOS, 5.2 against 7.3 CPU minutes on the bench) gave +1.67 steps at tt and +5.43
   at ss_cold against +0.19 and +1.69 with them idle, and the cause of that difference is not
   established, so they stay. Each attempt on the ``checker`` bench at tt unless it says otherwise,
   with the step at M = 3 (before) or M = 2 (after) and the residue at the short and the long
   decision:

   .. list-table::
      :header-rows: 1

      * - Run
        - Change
        - Step
        - Residue
      * - tt
        - half-size steering switches and cascodes
        - 0.088 mV
        - -3.73 / -2.44
      * - tt
        - plates of twice the area
        - 0.062 mV
        - -3.36 / -2.33
      * - tt
        - 1 pF on VCP and VCN, 0.5 pF on VBPI and VBNI
        - 0.085 mV
        - -4.74 / -3.13
      * - tt
        - commutator four times wider
        - 0.055 mV
        - -5.61 / -2.21
      * - tt
        - intervals doubled (bench only)
        - 0.083 mV
        - -10.3 / -5.54, the same in ps doubled
      * - tt, ss_cold, ff_hot
        - one bridge pair per conversion, pairs 1 and 2 removed
        - 0.057, 0.051, 0.027 mV
        - +2.85 / +1.67, +8.75 / +5.43, -3.41 / -1.95
      * - tt, ss_cold, ff_hot
        - one bridge pair per conversion, pairs 1 and 2 idle (kept)
        - 0.062, 0.091, 0.026 mV
        - +0.52 / +0.19, +3.22 / +1.69, -3.25 / -1.69
      * - tt, ss_cold, ff_hot
        - bench written from the logic's own sequence, search on CLK's falling edge, strobe a cycle
          later, comparator outputs buffered (all six decisions; M = 2 residue from the +1 and -1
          step decisions, then the two M = 2 decisions with no signal, M = 4 and M = 8)
        - 0.062, 0.060, 0.027 mV
        - +0.52, +0.35, +0.26, +0.19 at tt; +1.40, +0.88, +0.51, +0.37 at ss_cold; -3.12, -3.30,
          -2.58, -1.63 at ff_hot

   With one pair the full-scale and half-scale steps still differ by 0.3 to 0.6 % at ss_cold and
   ff_hot, with opposite signs, so the charge is not yet proportional to the interval at those
   corners. The comparator decided 1 (compressive) in both one-step cases at every corner, also at
   ff_hot, where the plates ended 0.058 and 0.109 mV below zero at the bench's measuring instant.
   Two causes were found, the preamplifier's recovery at the strobe and a one-sided load on the
   comparator's output (see Comparator strobed while its preamplifier recovered and Comparator
   output loaded on one side). With both mended, the bench decides both one-step cases right at tt
   (``plus_step_right`` and ``minus_step_right`` 1); at ss_cold the residue of +1.40 steps and at
   ff_hot -3.12 steps turn one of the two cases wrong, and all four decisions with no signal go
   with the residue's sign. The bar (0.5 step at every corner) is still missed at ss_cold and
   ff_hot, and by 0.02 step at tt for M = 2.

One bridge pair in the whole circuit
   With one bridge pair per conversion the calibrate bench at tt (``signoff sim signoff/freta.toml
   calibrate --corner tt``) again went 16, 8, 4, 2, 0 and kept code 0, as in the CI run of 6241f8c
   at every corner. A sweep of codes 2 to 7 on the
   whole circuit at tt (the sweep with FORCE, the same netlists) gives:

   .. list-table::
      :header-rows: 1

      * - Code
        - From the best line
        - Compression
      * - 2
        - 0.150 %
        - +0.385 %
      * - 3
        - 0.081 %
        - +0.237 %
      * - 4
        - 0.039 %
        - +0.007 %
      * - 5
        - 0.052 %
        - -0.264 %
      * - 6
        - 0.098 %
        - -0.538 %
      * - 7
        - 0.169 %
        - -0.849 %

   The best code is 4, and at code 2 the converter is compressive, yet the search lowered the code
   at every decision. A second calibration run at tt with DEC and the plates saved shows that the
   checker did decide compressive in decisions 2 to 6:

   .. list-table::
      :header-rows: 1

      * - Decision
        - Code
        - V(PB) - V(PA) at the strobe
        - DEC after the strobe
      * - 1
        - 16
        - -0.534 mV
        - 0
      * - 2
        - 8
        - +0.042 mV
        - 1
      * - 3
        - 4
        - +0.044 mV
        - 1
      * - 4
        - 2
        - +0.034 mV
        - 1
      * - 5
        - 0
        - +0.108 mV
        - 1
      * - 6
        - 0
        - +0.142 mV
        - 1

   DEC stays high from 0.5 ns after the strobe until CMPCLK falls, yet the search read 0 each time.
   So the search logic did not see the comparator's decision. The same RTL under Icarus, with DEC
   following CMPCLK 200 ps later, goes 16, 24, 28, 30, 31, as it must when every decision is 1. A
   small ngspice deck with the compiled search under d_cosim and DEC following CMPCLK through a
   0.2 ns RC goes 16, 8, 4, 2, 0, and with DEC held high it goes 16, 24, 28, 30, 31. So under
   Verilator's d_cosim shim the falling-edge read of DEC in RESET1 takes a value from before the
   strobe resolved. This also fits the earlier note that the search clock's rising edge reaches
   the circuit at CLK's fall, as if the shim applied each input change one event late. Every
   calibration since the move to Verilator has therefore run on decisions of 0, and the calibrated
   code 0 says nothing about the checker. The cause was the bridges' default delays, not the shim's
   event order; see Search logic half a cycle late.

   The plates themselves disagreed with the sweep at code 8, where the converter is expansive but
   the plates ended +0.042 mV, and at code 16 they ended at -0.53 mV, about a third of the -1.5 mV
   that the bench's step and the sweep's compression (-3.7 %) predict. The conversions of a
   calibration are less expansive than the sweep's at the same code; see Calibration above the
   best code.

Comparator strobed while its preamplifier recovered
   With the search's timing corrected, the checker bench (``signoff sim signoff/freta.toml checker
   --corner tt``, bench written from the logic) decided compressive for one step of expansion. Its
   internal nodes showed why: the last conversion of a decision leaves up to 7 mV between the
   plates until its packet ends, the first preamplifier stage recovers with a time constant of
   about 0.45 ns, and the strobe came 2.4 ns after the packet, when the stage's output still held
   -0.2 mV of tail against the 0.27 mV that the plates' -0.037 mV should give. COMPARE now lasts two
   cycles, so the strobe comes 6.4 ns after the last packet; DONE moves from 140 to 146 cycles
   (limit 150). At the strobe of the same decision the stage's output then sat at +0.153 mV and the
   latch inputs at -0.44 mV, as the plates ask.

Comparator output loaded on one side
   The latch still decided compressive with -0.44 mV on its inputs. ON drove DEC's inverter, whose
   output carried the bench's 3 fF, while OP's dummy inverter had no load, and the difference in
   the inverters' Miller capacitance during regeneration was enough: on the strongarm bench a 3 fF
   load on DEC moved the residual offset from -0.0006 to -0.134 mV (``signoff sim
   signoff/freta.toml strongarm --corner tt``, the deck copied with a load added). Each side now
   drives its inverter and then a kit buffer, DEC's buffer on one side and a dummy on the other;
   with 3 fF or 10 fF on DEC the residual offset is +0.0006 mV, the bisection's resolution, and the
   decision takes 404 ps instead of 297 ps. In the whole circuit DEC drives only the logic's input
   bridge, so this fault moved the bench and not the calibrate runs above.

Calibration above the best code
   Once the search saw the comparator, calibration at tt no longer ended at code 0, but above the
   best code of the whole-circuit sweep (code 4, 0.033 % from the best line, ``make sweep32
   CORNER=tt``). Each attempt is a calibrate run at tt (``signoff sim signoff/freta.toml calibrate
   --corner tt``), schematic:

   .. list-table::
      :header-rows: 1

      * - Attempt
        - Search
        - Code
        - From the best line
      * - DEC read at CLK's rising edge
        - 16, 8, 12, 10, 12, 11, 10
        - 10
        - 0.392 %
      * - and the strobe a cycle later
        - 16, 8, 12, 10, 8, 9, 9
        - 9
        - 0.315 % (sweep)
      * - and the comparator's outputs buffered
        - 16, 8, 12, 10, 8, 9, 9
        - 9
        - 0.315 %

   The last run at ss_cold ended at code 13 (0.663 %, compression -3.16 %, so far on the expansive
   side) and at ff_hot at code 0 (search 16, 8, 4, 2, 0, 0).

   A copy of the second run that saved the output edges, C_S and the taps gives the compression of
   the calibration's own conversions, two-sided, against the sweep's at the same code:

   .. list-table::
      :header-rows: 1

      * - Code
        - In calibration
        - Sweep
      * - 8
        - -0.26 %
        - -1.13 %
      * - 9
        - -0.52 %
        - -1.43 %
      * - 10
        - -0.85 %
        - -1.80 %
      * - 12
        - -1.40 %
        - -2.45 %
      * - 16
        - -2.42 %
        - -3.73 %

   At tt one code step is about 0.25 % of compression. In that run the checker decided compressive
   at codes 8 and 9 (one and two steps expansive by its own conversions) and expansive at 10 (three
   steps), so it reads about two steps toward compression there, more than the checker bench's
   +0.35 step with no signal at M = 2. Most of the distance lies in the conversions themselves,
   which are 0.9 to 1.3 % (four to five steps) less expansive than the sweep's. At code 8 T(+FS) was
   103.4 ps in calibration and 108.1 ps in the sweep, while C_S held 393.2 mV and 400.0 mV at the
   end of track, so the ladder's 1.7 % lower full scale does not explain it. The difference comes
   after the end of track: in calibration C_S loses 36 mV on its high side and 25 mV on its low side
   between 50 and 150 ps after TRK falls at +FS (32 and 26 mV at +HS), before the discharge proper
   begins about 150 ps after TRK falls, while in the sweep it holds within 1.1 mV until then. Only
   the tap switches sample in calibration, and the loss grows with the sampled voltage, as the
   charge that a bootstrapped switch's gate couples out of C_S grows with the gate's swing (VDD
   plus the tap voltage). So in calibration C_S starts its discharge about 30 mV lower in common
   mode and about 3 % smaller than the input path leaves it, and the converter's nonlinearity depends on
   where its discharge starts. That mechanism is inferred from C_S's voltages; the tap switches'
   gates were not saved. A FORCE sweep at code 8 with the checker switched on and its bridge pair
   running every cycle gave -1.114 % against -1.131 %, so the integrator's activity is not the
   cause. The fix, tap switches that leave C_S as the input switches do (the same switch and
   turn-off path, or a sampling instant set for both paths by one bottom-plate switch), is not made
   yet; calibration stays above the best code at tt and the checker_accuracy item stays on the
   pending list.

Checker bench numerics
   ngspice lowers trtol to 1 by itself in any deck with an XSPICE device, so every whole-circuit
   run (calibrate, convert, the sweeps) uses it, while the checker bench, which has none, ran at
   the default of 7. On the checker bench at tt, with the second checker unchanged and the residue
   in code steps at M = 2 from the one-step decisions, M = 2 with no signal, M = 4 and M = 8:

   .. list-table::
      :header-rows: 1

      * - Settings
        - Residue
        - One-step cases
      * - trtol 7, 5 ps step
        - +0.52, +0.35, +0.26, +0.19
        - both right
      * - trtol 1, 5 ps step
        - +2.16, +1.85, +1.49, +1.07
        - -1 wrong
      * - trtol 1, 2.5 ps step (30 CPU minutes)
        - +1.38, +1.20, +0.97, +0.69
        - -1 wrong
      * - trtol 1, 5 ps step, reltol 1e-5
        - did not finish in the bench's 30 minutes
        -

   Halving the step moved the residue by 0.78 step, so no setting run so far is converged, and the
   whole circuit's own calibration (trtol 1, 5 ps) carries an error of the same size in its
   checker. The integ bench shows the same kind of error: a deviation of about 0.2 ps from a
   straight line, odd in the interval and the same in both orientations, at +-15 ps (tt) and +-45
   ps (ss_cold). A converged figure needs a step of about 1.25 ps or less, over 60 CPU minutes per
   run. With the idle pairs removed, tt and ss_cold gave the same residue in ps (0.65 ps per set at
   M = 2), although their steps and commutator resistances differ, which also points to the
   simulation.

Separate commutators for sources and sinks, not adopted yet
   NU carries the P source and the N sink, so its IR drop (about 37 mV at ss_cold) depends on
   whether one bridge runs or both. A cut gives the sources and the sinks their own four-switch
   commutators (NUS, NDS, NUK, NDK), so that each node carries one device's current, and its
   steering drivers are kit nor2_2 and inv_4 cells with 8 um cascodes. On the checker bench at
   trtol 1 and a 5 ps step: at tt +1.13, +0.93, +0.65 and +0.46 steps with the idle pairs kept
   (before the larger drivers and cascodes) and +2.06, +1.90, +1.51 and +0.95 with them removed,
   against +2.16, +1.85, +1.49 and +1.07 before; at ss_cold -0.55, -0.51, -0.45 and -0.56 with both
   one-step cases right; at ff_hot -4.25, -4.36, -3.03 and -1.69 with +1 wrong. The idle pairs
   help at equal settings, so they stay. The cut is described here and is not in the
   design yet, because it was not run at tt in its final form nor in the whole circuit, and the
   ff_hot residue is further from the bar.

Source headroom at ss_cold
   With the bias alone at ss_cold the sources keep 249 mV and the sinks 232 mV, but over the six
   decisions of the checker bench they keep 105 and 131 mV, and the cascode's Vds touches zero for
   a moment, which fits a gap while the steering switches hand over (not shown by waveforms yet).
   So the shortfall comes from switching dips and not from VCP or VCN: a longer VCP diode adds only
   83 mV to the sources, and a longer VCN diode, which adds 66 mV to the sinks, would push the tt
   sink cascode into triode. The larger drivers and cascodes of the cut above give 203 and 199 mV
   at ss_cold (bar 200 mV); the two changes were not separated. Over the six decisions the plates
   now span 460 to 607 mV from a 470 mV reset, and the sources still keep only 105 mV and the sinks
   128 mV (source cascodes 18 mV, sink cascodes 7 mV). At a packet's start the kit nor2_1 takes about
   250 ps to turn the dummy switch off while the working switch turns on one inverter later, so the
   node between them rises to about 1.0 V and the source leaves saturation; the sinks see the same
   gap at the packet's end.

Leak and triple order
   The checker bench at ff_hot converges near -3 steps: at trtol 7 the M = 2, M = 2 with no signal,
   M = 4 and M = 8 decisions give -1.54, +3.02, +3.38 and +2.04 steps at a 10 ps step (the step is
   lost there), -3.12, -3.30, -2.58 and -1.63 at 5 ps, and -3.27, -3.42, -2.65 and -1.66 at 2.5 ps
   (``signoff sim signoff/freta.toml checker --corner ff_hot --at tstep=2.5p``, 1347 CPU s), with
   the +1 step case wrong in each. So that residue belongs to the design. A script that splits a run
   into conversions (``scripts/checker_conversions.py``) fits a fixed time error per conversion, whose
   sign follows the conversion's charge, and a loss in proportion to the plate difference before each
   conversion. At 2.5 ps it gives -1.27 steps of leak, -1.23 of the fixed error and -0.40 of rest.

   The leak comes from the nodes between the cascodes and the steering switches, which swing between
   VD and a plate at each packet and take 3.0, 1.4 and 0.7 % of the plate difference per conversion
   at ff_hot, tt and ss_cold. With full scale first in both triples of a block's first half, the
   offset that each triple left was leaked by the ones after it. The triples now run in ABBA order
   (full scale first, last, last, first), with the signs, orientations, counts and DONE unchanged:

   .. list-table::
      :header-rows: 1

      * - Corner, step
        - Residues (M = 2 one-step pair, M = 2, M = 4, M = 8)
        - One-step cases
      * - ff_hot, 5 ps
        - +0.51, +0.42, +0.35, +0.16
        - both right
      * - ff_hot, 2.5 ps
        - -0.28, -0.36, -0.23, -0.18
        - both right
      * - tt, 5 ps
        - +1.29, +1.14, +0.92, +0.64
        - -1 wrong
      * - tt, 2.5 ps
        - +2.19, +2.04, +1.65, +1.16
        - -1 wrong
      * - ss_cold, 5 ps
        - +0.92, +0.49, +0.41, +0.35
        - both right
      * - ss_cold, 2.5 ps
        - +1.39, +1.04, +0.86, +0.65
        - -1 wrong

   What is left is a positive fixed error per conversion that grows as the step shrinks, +0.21 to
   +0.38 ps at tt and +0.11 to +0.25 ps at ss_cold, so the tt and ss_cold residues have not converged
   at 2.5 ps either. The release of the comparator's offset storage also kicks the plates by +0.003
   to +0.005 mV in every decision, about +0.2 step at ff_hot. Six integrator changes were tried on a
   bench of the M = 4 decision alone (``packets``, about 2 CPU minutes, which gives +0.42 steps
   against the checker bench's +0.35 at ff_hot) and none was kept: 2 um steering switches with shared
   diffusion (leak 3.0 to 2.1 %, +1.04 steps per set against -1.39), plates of 0.8 pF (-0.51, but the
   gain fell from 0.084 to 0.055 mV/ps), make-before-break steering (-7.75, because the current
   splits while both switches conduct), break-before-make (-1.74), kit nor2_2 and inv_4 drivers
   (+1.03 at ss_cold, sources 139 mV) and complementary switch halves (-1.11 at ss_cold).

Idle bridge pairs with the ABBA order
   With the triples in ABBA order the idle pairs were taken out of freta_integ once more (a copy
   with pairs 1 and 2 deleted, ``checker`` bench at 5 ps, schematic). The no-signal M = 2 residue
   went to +3.62 steps at tt, +5.67 at ss_cold and -0.38 at ff_hot, against +1.14, +0.49 and +0.42
   with the pairs, with the -1 step case wrong at tt and ss_cold. The idle pairs steer their current
   into VD, the dummy node that the working pair also steers into, and without them VD sits at 522
   mV instead of 487 mV at tt, against plates of 499 to 543 mV. So the idle pairs set VD's level and
   with it the charge that the working pair's switch nodes carry between VD and a plate. That is
   where the difference lies, but it was not traced further, and the pairs stay.

Calibration landing with one sampling path and the replica-biased lines
   With every path onto C_S the same freta_boot, the replica-biased delay lines and the trips held
   until REF, calibration in the CI run of bac907c (``calibrate`` at each corner, schematic) gives:

   .. list-table::
      :header-rows: 1

      * - Corner
        - Search
        - Code
        - Sweep's best
        - From the best line
      * - tt
        - 16, 8, 12, 14, 16, 15
        - 15
        - 15 (0.060 %)
        - 0.065 %
      * - ss_cold
        - 16, 24, 20, 22, 20, 21, 20
        - 20
        - 16 (0.045 %)
        - 0.193 %
      * - ff_hot
        - 16, 8, 4, 2, 0
        - 0
        - 14 or 15 (0.072 % at 15)
        - 0.181 %

   The sweep's best comes from ``results/sweep32_best_*.csv`` (four codes near the best, on the
   design of the CI run) and from two more codes below it per corner, run afterwards on the same
   design (``FRETA_CODES=12,13``, ``14,15`` at ss_cold): from the best line 0.090 and 0.077 % at
   codes 12 and 13 at tt, 0.093 and 0.075 % at codes 14 and 15 at ss_cold, 0.089 and 0.104 % at
   codes 12 and 13 at ff_hot. At ff_hot the compression is not monotonic in the code across runs
   (+0.11, -0.39, -0.12 and -0.37 % at codes 12 to 15), a scatter of about 0.3 % that fits the
   simulator's own error (see Simulator step and the sweep's figures), so the best code there is
   known to about two codes. At tt calibration lands on the best code. At ss_cold the checker decided
   compressive at code 20, where the converter is 0.83 % expansive (about four steps), and at
   ff_hot it decided expansive at code 2, where the converter is about 0.5 % compressive. Those
   errors are larger than the sampling path's 0.50 % at code 16 (``sampling`` bench at tt), so the
   checker's own error at ss_cold and ff_hot, which its bench puts at +1.40 and -3.12 steps at trtol
   7 and which is not converged in the simulation, is the likely cause; it was not separated from
   the sampling path's in the whole circuit. At ff_hot code 0 gives a span of 77.3 ps, under the
   80 ps row. With the earlier delay lines code 0 gave 108.7 ps there, so the span row, met before,
   is missed now; it stands in ``signoff/pending``.

   At trtol 7 with KLU (see Numerical settings of the whole-circuit runs) the same design lands at
   code 16 at tt (0.061 %), 20 at ss_cold (0.225 %) and 6 at ff_hot (0.221 %, span 92.9 ps), and with
   the triples in ABBA order (see Leak and triple order) at 17, 20 and 17 (``signoff sim
   signoff/freta.toml calibrate --corner C`` on 731bf35, schematic):

   .. list-table::
      :header-rows: 1

      * - Corner
        - Code, old order
        - Code, ABBA
        - Sweep's best (all 32 codes)
        - From the best line, ABBA
        - Span, ABBA
      * - tt
        - 16
        - 17
        - 14 (0.020 %)
        - 0.111 %
        - 198.5 ps
      * - ss_cold
        - 20
        - 20
        - 15 (0.021 %)
        - 0.225 %
        - 326.0 ps
      * - ff_hot
        - 6
        - 17
        - 15 (0.014 %)
        - 0.093 %
        - 133.1 ps

   So ABBA order brought ff_hot from nine codes below the best to two above it, and every row is met
   at every corner, but calibration still lands two to five codes above the best. Both known errors
   push it that way: the checker bench reads +1.14, +0.49 and +0.42 steps toward compression at 5 ps
   (tt, ss_cold, ff_hot), and calibration's tap conversions are 0.50 % less expansive than the
   input's at code 16 at tt (``sampling`` bench), about three steps of 0.16 %. The ss_cold
   landing (five codes, about 1 % of compression) is more than the two add up to there, and was not
   split further.

Cascode gates driven to the bias rails
   Switching the cascode gates between bias rails gave 500 ps edges from a weak pull-up, and each
   packet kicked the rails. Steering switches under fixed cascodes replaced them.

Integrator bias start-up
   10 uA charging about 1 pF of source gates took over 100 ns. 40 uA branches with 0.15 pF
   decoupling start in about 25 ns, and the calibrate bench holds RST_N low for 30 ns after the
   supply is up.

Reset switch charge on X
   An 8 um reset switch put 4 mV on X at release. A 4 um switch with a half-size dummy leaves about
   0.1 mV.

Comparator output latch at power-up
   The SR output latch could sit metastable at the operating point with a 24 uA crowbar current.
   AZ now clears DEC.

Whole circuit
-------------

Fold at +FS in the conversion bench
   The input switches are gated off during calibration by an inverter and a NOR after TRK, so they
   open about 0.3 ns after the clock falls at tt. The conversion bench changed its input at 2.3 ns
   into the cycle, so the last level sampled part of the step to the next one and folded (and mid
   scale moved by 5.9 ps). The benches now change their inputs 3 ns into the cycle. The clock
   generator's non-overlap (215 ps at tt, 298 ps at ss_cold) still covers the gated switch's later
   turn-off before DIS rises.

Simulation cost of the whole circuit
   The first whole-circuit cut had about 610 MOS, and an 88 ns conversion run took 8 to 10 CPU
   minutes. The clock generator, tap switches, delay lines, TA and checker were rebuilt with fewer
   devices (531 MOS). The calibrate bench still misses its budget of 25 CPU minutes per corner (35
   in the revised plan). These attempts are recorded, each on the convert bench at tt (118 ns, the
   whole circuit with the search logic) unless it says otherwise:

   - Tolerances. Loosening reltol to 1e-3, raising trtol or using trapezoidal integration each
     changed the number of time points by 10 % or less. Raising the largest step from 5 ps to 40 ps
     saved 11 % of CPU (5.8 to 5.2 minutes on the 88 ns deck) but moved single output times by up
     to 0.76 ps, more than a code step of the checker's signal, so it was not kept. KLU in place of
     the default sparse solver gave the same times to the printed digit and no saving (9.1 against
     7.7 CPU minutes, on a busier machine).
   - Shorter runs. The calibration run now stops about 0.7 ns after DONE rises (141 cycles after
     release), instead of running 160 cycles, and the calibrate bench no longer sweeps the reset
     code, whose curve the convert bench gives.
   - Leaner sweeps, since undone. The sweep at the chosen code and ``make sweep32`` simulated the
     core with the checker's ladder and tap switches idle on C_S, the clock generator and the bias
     (331 MOS), with no logic, integrator or comparator, in about 4.7 CPU minutes against 7.7 for the
     whole circuit. That path drifted from the whole circuit (see Idle checker's load on the TA
     outputs), so both sweeps run the whole circuit with FORCE again (6.7 CPU minutes at tt).

   With these, calibrate at ss_cold took 45.4 CPU minutes with the first checker (``signoff sim
   signoff/freta.toml calibrate --corner ss_cold``), about 40 of them for the 148 cycles of
   calibration. The time points follow the edges of the core and checker, about 900 per cycle, so
   the remaining lever is the number of devices that switch every cycle.

Simulation cost after the sampling path and the replica lines
   The whole circuit now has about 600 MOS (531 before): ten copies of the boot (130 MOS) and their
   select gates replace two boots and two tap switch blocks (106 MOS), and the trip latches add 16.
   The delay lines' and bias' unit tails were first drawn as separate instances (74 MOS per line)
   and are now multi-finger devices of unit fingers (34 MOS per line), because the kit scales each
   device's mismatch draw with its whole area, as it would for the separate units. The calibrate
   bench now runs calibration and the sweep at the chosen code in one run of about 180 cycles at a
   5 ps step, where it ran calibration at 10 ps and then a second run of 29.5 cycles from the supply
   ramp. Each whole-circuit cycle costs about 25 CPU seconds, so a calibrate corner took about 70
   CPU minutes and the CI run of bac907c 275 CPU minutes and 74 minutes of wall time on 8 cores,
   against 35 and 200. The offset deck now converts -FS, zero and +FS in cycles 1 to 3 at a 10 ps
   step (24 ns at 5 ps before), within 0.3 % of span of the old deck's figures on three samples,
   about 1 CPU minute a sample. The budget is missed and stands in ``signoff/pending``. A calibrate
   run at tt beside three partial sweeps and the CI run (10 ngspice runs on 8 cores) stopped at the
   bench's former 75-minute limit with 64 CPU minutes used and gave no figure, so the limit is now
   110 minutes, under CI's 120.

   At trtol 7 with KLU (see Numerical settings of the whole-circuit runs) a calibrate corner took
   37.0 to 38.6 CPU minutes with three corners running at once beside two block benches, and 40.5 to
   41.8 minutes with the ABBA order while the three sweeps also ran (11 ngspice runs on 8 cores). So
   the numerical setting nearly halved the cost, and calibrate now sits a few minutes over its 35. In
   the CI run of 54b715c (``.ci/run`` in a fresh clone, 8 cores) ``make test`` took 2321 s of wall
   time and 156 CPU minutes, against 275 in that of bac907c. By run folder, calibrate took about 37
   CPU minutes a corner, the 30 offset samples 30, convert 6.8, power 5.6 and startup 0.7. The whole
   is inside its 200 CPU minutes, while calibrate (35), offset (15) and convert (5) are each over
   their share. A second CI run, on ee587ff with the same circuit, gave the same figures in 2632 s
   and 178 CPU minutes (calibrate about 42 a corner, offset 34), so the CPU figure moves by about
   15 % between identical runs here.

Search logic clocked twice per cycle in ngspice
   The first adc_bridge had a band between its low and high thresholds, so every clock edge went
   0 to X to 1 and Icarus saw two rising edges. The bridge now has a single threshold at VDD/2.

Search logic not loaded in the calibrate bench
   ngspice lowers the case of a .model's strings, so d_cosim could not open the compiled search
   when the run folder's path had capital letters, and every logic output stayed low with only a
   line in the log. The CI run of 7ed3ad2 hit this at tt, where calibration therefore ran at code 0
   with DONE low. The calibrate bench copied the compiled search into each run folder under a
   lower-case name, and treats 'Unable to open' in a log as a failed run. With Verilator (see below)
   the library is named in the model's simulation parameter, whose case ngspice keeps.

Search logic half a cycle late
   XSPICE's adc_bridge delays each input by 1 ns unless its rise_delay and fall_delay are set, and
   d_cosim delays each output by its delay parameter, 1 ns by default. Together they put every
   output of the search 2 ns, half a cycle, after the clock edge that made it: in a small ngspice
   deck with the compiled search and ideal sources (run here, not committed), UN0 fell 2.03 ns
   after CLK rose with the defaults and 1.13 ns after it with a 100 ps output delay. So CMPCLK rose at CLK's fall, and
   the falling-edge read of DEC, itself 1 ns late, came before the strobe had resolved: the search
   read 0 at every decision and calibration always ended at code 0. The input bridges now have 1 ps
   delays; d_cosim's output delay is a kit flip-flop's clock-to-output from the kit's liberty
   (sg13g2_dfrbp_1 into a buffer: 0.30, 0.20 and 0.13 ns at the slow, typical and fast corners);
   and a kit inverter clocks the search on CLK's falling edge. Every control then reaches the
   blocks where they were designed to see it, 0.2 ns later than before, and DEC is read at CLK's
   rising edge, half a cycle after the strobe. With DEC following CMPCLK the same deck goes 16, 24,
   28, 30, 31, and with DEC low 16, 8, 4, 2, 0. The checker bench had copied the late timing into
   its hand-written sources; it is now written from the search itself under Icarus
   (``make checker_bench``, ``scripts/make_checker_bench.py``), and a test fails when the
   committed bench and the logic part.

Operating point of the whole circuit at ss_cold
   The whole circuit's operating point failed at ss_cold (gmin and source stepping both fail),
   because the clock generator's loop and the floating boot nodes have no defined state at DC. Every
   whole-circuit run (calibrate, convert, power and the sweeps) now starts from a 2 ns supply ramp
   with uic, and the bench clock swings with the ramping supply. The convert bench then ran at
   ss_cold for the first time (``signoff sim signoff/freta.toml convert --corner ss_cold``,
   schematic): span 482.3 ps, 0.64 % from the best line and a smallest step of 0.963 of the mean at
   code 16.

Bias settling after the supply ramp
   With the ramp, the first levels of the sweep came out wrong: -69.7 ps instead of -146.8 ps in
   cycle 3, 2.4 ps off in cycle 6, 0.13 ps in cycle 8 and 0.005 ps in cycle 10 (convert bench at tt
   against the run from an operating point). The delay lines' bias node charges about 300 fF of gate
   and decoupling from 10 uA and then settles with a time constant of a few ns. The sweep now holds
   -FS for ten cycles and converts the 17 levels in cycles 10 to 26, which costs a third more
   simulation per sweep. The power bench averages over the 20 cycles from 28 ns.

Output edges after the next clock edge at ss_cold
   At ss_cold the output edges come 4.04 to 4.34 ns into the cycle, after the next CLK rise and
   about 2 ns after DIS, where they come at 3.43 to 3.65 ns at tt. The measuring windows ended at
   the cycle's end and found no edge. A window now runs from the conversion half of its cycle to
   that of the next, since both outputs reset about 1.4 ns into the next cycle and the next
   conversion starts later.

A hung ngspice run at ff_hot
   In the CI run of 7ed3ad2 the reset-code sweep at ff_hot stopped making progress after its
   operating point, waiting in d_cosim with 4 s of CPU after 40 minutes. A 20 ns deck whose d_cosim
   logic file is missing runs to its end, so the missing file alone does not hang. The Icarus shim
   of d_cosim passes control between ngspice and the Verilog thread through condition waits that
   have no state flag of their own, so an early or spurious wake-up can leave both threads waiting,
   which matches a process that uses no CPU and never ends. We did not reproduce the hang, so this
   cause is inferred from the shim and the symptom. The search now runs through Verilator's d_cosim
   shim (built by ngspice's vlnggen), which steps the logic in ngspice's own thread. The convert
   bench at tt gave the same 17 output times as with Icarus, to the printed digit. Every ngspice run
   of the calibrate and sweep benches is watched, and a run whose CPU time stops moving for 24 polls
   5 s apart is killed and fails its bench, long before the bench's time-out.

Trips cleared before the latest output edge at ss_cold
   The NOR is armed by DIS, so its output fell when DIS fell at the next CLK rise, while at ss_cold
   the output edges come 4.1 to 4.3 ns into the cycle, after that rise. The ``timing`` bench
   (``signoff sim signoff/freta.toml timing --corner ss_cold``, whole circuit with FORCE at codes 0
   and 31 and inputs of -1.5 FS and +1.5 FS, schematic) put the trips' clear at 4.39 ns and REF at
   4.83 ns, so REF came after the clear, and at code 31 the latest output edge (4.81 ns) came after
   the clear too, within 24 ps of REF. Each discharge cell now holds its trip in a set-only latch of
   two kit NOR gates, cleared by REF, so the clear can't come before REF at any corner, and it comes
   no earlier than the end of the discharge either, because the comparator's own output holds the
   set until DIS falls. The same bench gives (tt on commit 05c11ad, ss_cold and ff_hot on 2b99b9c,
   which differs only in the boot's MDIS):

   .. list-table::
      :header-rows: 1

      * - Corner
        - Latest output edge, codes 0 / 31
        - REF
        - Trips clear
        - Outputs clear
      * - tt
        - 3.52 / 3.75 ns
        - 4.16 ns
        - 4.43 ns
        - 5.10 ns
      * - ss_cold
        - 4.21 / 4.55 ns
        - 4.88 ns
        - 5.19 ns
        - 6.20 ns
      * - ff_hot
        - 3.14 / 3.27 ns
        - 3.71 ns
        - 4.33 ns
        - 4.80 ns

   Times are from the start of the conversion's cycle, at -1.5 FS and +1.5 FS. REF follows the
   latest edge by at least 410, 329 and 438 ps (``ref_margin_ps``) and the first clear follows REF
   by at least 270, 316 and 625 ps (``clear_margin_ps``). The outputs clear about 1 ns after the
   trips at ss_cold, which leaves about 190 ps before REF falls at 6.4 ns, the smallest margin of
   the sequence.

Simulator step and the sweep's figures
   The convert bench at tt (code 16, the earlier delay lines) was run with the tran step, which is
   also the largest internal step, at 2.5, 5 and 10 ps: compression -3.49, -3.76 and -3.53 %, 0.735,
   0.772 and 0.740 % from the best line, 2000, 900 and 666 time points per cycle. The 5 ps run's
   levels differ from the 2.5 ps run's by up to 0.19 ps in a bow across the middle levels, and the
   10 ps run's by up to 0.52 ps in a near-linear gain error. Cubic interpolation of the edges changed
   none of these by more than 0.02 %, so the error is in the integration, not in the edge reading.
   So the simulator's own error is about 0.2 % of compression, close to one code step at tt, and a
   comparison of codes is only as good as that. The calibration run and every sweep use the same
   5 ps step, so that calibration's decisions and the sweeps that judge them share one numerical
   setting, and the calibrate bench now continues into the sweep at the chosen code after DONE in
   the same run instead of starting a second run from the supply ramp.

Selects against the end of track
   The search logic changes the path selects about 250 ps after CLK falls at tt, near TRK's fall, so
   a select that rose before TRKB would open the next path for a moment at the end of track. A
   whole-circuit calibration deck cut to 90 ns, with the selects, TRKB and the gated TRK lines saved,
   shows every select edge 124 ps after TRKB's rise at tt and 77 ps after it at ff_hot, so each
   gated TRK line is already held low by TRKB and no path opens out of turn.

Numerical settings of the whole-circuit runs
   ngspice lowers trtol from 7 to 1 in any deck with an XSPICE device, so every whole-circuit run
   (the search logic's d_cosim) used trtol 1 while the block benches used 7. We ran the convert bench
   at tt (code 16, 118 ns, schematic, ``signoff sim signoff/freta.toml convert --corner tt`` and
   copies of its deck with the settings changed) to find a setting that is both close to converged
   and cheaper:

   .. list-table::
      :header-rows: 1

      * - trtol, step
        - Compression
        - From the best line
        - Time points
        - CPU
      * - 1, 1.25 ps
        - -0.421 %
        - 0.083 %
        - 95 000
        - 1436 s
      * - 1, 2.5 ps
        - -0.417 %
        - 0.082 %
        - 47 900
        - 791 s
      * - 7, 2.5 ps
        - -0.411 %
        - 0.079 %
        - 47 700
        - 785 s
      * - 1, 5 ps
        - -0.336 %
        - 0.075 %
        - about 28 000
        - not timed
      * - 7, 5 ps
        - -0.291 %
        - 0.062 %
        - 24 100
        - 414 s
      * - 7, 5 ps, reltol 1e-3
        - -0.286 %
        - 0.059 %
        - 24 100
        - 403 s
      * - 1, 10 ps
        - -0.644 %
        - 0.122 %
        - 25 900
        - 474 s
      * - 7, 10 ps
        - -0.720 %
        - 0.196 %
        - 15 000
        - 292 s

   At 2.5 ps the figures have converged (within 0.01 % of the 1.25 ps run), and trtol no longer
   matters there. At 5 ps the compression reads 0.13 % (trtol 7) or 0.085 % (trtol 1) less
   compressive than converged, about half a code step at tt, and at 10 ps the error grows to 0.2 to
   0.3 % in the other direction, so the step sets the error and a 10 ps step is too coarse. KLU
   gave the same output to 1e-10 V at 4 to 16 % less CPU. On the first 30 cycles of a calibration at
   tt (all runs sharing 8 cores) trtol 1 at 5 ps took 596 s, trtol 7 527 s and trtol 7 with KLU 444
   s. Every run now keeps trtol 7 (``set xtrtol=7`` in the configuration's ngspice start-up lines)
   and uses KLU, at the same 5 ps step, so the whole circuit and the checker bench share one
   setting. A converged run needs 2.5 ps at twice the CPU, which CI can't afford, so figures from
   whole-circuit runs carry about 0.1 % of compression error at tt.

Offset far above its row
   The 30-sample offset run gives a sigma of 25.6 % of span, against 8 % at 3 sigma. We broke it
   down with ``make offset_breakdown`` (``scripts/offset_breakdown.py``), which runs the same 30
   samples on a copy of the netlists with mm_ok=0 on every MOS, MIM capacitor and resistor outside
   one block group. Kit standard cells inside a quiet leaf are replaced by quiet copies. All at tt,
   schematic:

   .. list-table::
      :header-rows: 1

      * - Group with mismatch
        - Samples
        - Sigma at code 0
        - Sigma at code 31
      * - Samplers and discharges
        - 30
        - 5.77 %
        - 5.32 %
      * - Delay lines and bias
        - 30
        - 1.80 %
        - 1.57 %
      * - TA
        - 30
        - 20.2 %
        - 12.8 %
      * - TA latches and their load capacitors
        - 15
        - 22.0 %
        - 14.0 %
      * - TA reference chains
        - 10
        - 1.38 %
        - 0.99 %
      * - TA output buffers and dummies
        - 10
        - 3.12 %
        - 1.34 %
      * - All
        - 30
        - 25.4 %
        - 17.3 %

   The TA's latches dominate. They are kit NAND2 cells of minimum length driving 96 fF nodes, so
   their threshold and current mismatch becomes time before the regeneration starts. We have not yet
   run a case that separates those two mechanisms. The converter comes next and the delay lines are
   the smallest part, so the plan's fix for the delay lines alone can't meet the row. Every group
   misses its share of the budget (delay lines 5.4 % at 3 sigma against 4.5 %, converter 17.3 %
   against 3.5 %, TA 60.6 % against 3 %).

Binary steps of the delay lines under mismatch
   The delay bench with 30 mismatch samples at tt (``signoff sim signoff/freta.toml delay --samples
   30 --corner tt``) gives a smallest T_off step of 0.70 ps, at the 15 to 16 carry, and no reversed
   step in any sample. That carry's step is 1.67 ps on average with a sigma of 0.44 ps. Without
   mismatch the same step is 0.30 ps at ff_hot, so reversals there are likely under mismatch; that
   run has not been made.

Protection device above the kit's drain-source rating
   The boot's protection device MPROT saw 1.59 V for tens of ps at the end of track at ss_cold
   (sampler bench), against the kit's stated maximum drain-source voltage of 1.5 V for sg13_lv
   devices (header of the corner library cornerMOSlv.lib). MDIS pulled DIS1 to ground faster than
   MPROT could discharge GATE from VIN + VDD. Narrowing MDIS lets DIS1 fall with GATE. Each attempt
   is the ``sampler`` bench (``signoff sim signoff/freta.toml sampler --corner C``, schematic),
   every path of the cell:

   .. list-table::
      :header-rows: 1

      * - MDIS
        - MPROT peak Vds, ss_cold
        - Largest Vds of any device (tt, ss_cold, ff_hot)
        - Pedestal at 1.0 V, ss_cold
      * - 2 um
        - 1.587 V
        - 1.59 V at ss_cold
        - 48.0 mV
      * - 1 um
        - 1.518 V
        - not run
        - 48.9 mV
      * - 0.6 um (kept)
        - 1.440 V
        - 1.469, 1.459 and 1.473 V (MOFF of a tap path)
        - 48.3 mV

   Settling from the input and from every tap stays under 1e-5 at the three corners. MARM's gate to
   source peaks at 1.50 V at tt and 1.53 V at ff_hot, because BOT dips below ground at the start of
   track; that is a gate voltage, which the kit's text files give no rating for. No gate-oxide figure
   was found in the kit's text files.

Two fits of the TA law
   The TA bench now fits tau and T_off together at codes 0, 16 and 31. Two forms fit the swept
   intervals equally well: the bare law, and the law with the input interval passed straight through
   the latches, since each output is timed from its own start edge. They give very different tau
   (109 against 33 ps at code 0, tt), and the bench prints both. The bare law reproduces the
   review's refit (tau 109, 143 and 175 ps with T_off 124, 77 and 61 ps at tt). In either form the
   window T_off (1 + x_FS) at most 1.5 tau fails at code 0 at ff_hot (ratio 1.003 for the bare law),
   and x_FS runs from 0.24 to 0.78, above the plan's 0.2 to 0.5.

Trim found on the converter path only
   ``make sweep32`` at tt first ran the converter path (core, clock generator and bias) without the
   checker's tap switches on C_S, and found the best code at 10 (0.020 %). The whole circuit with
   FORCE gave 0.72 % at code 16 and 0.23 % at code 0 in the CI run, against 0.28 % and 0.35 % on the
   converter path, so the tap switches' load on C_S moves the curve. The sweep now runs the core
   with the ladder and both tap switch blocks idle on C_S. At tt it finds the best code at 5 (0.038
   %, compression crossing zero between codes 4 and 5), and at ff_hot at codes 0 to 3 (0.029 to
   0.039 %), the bottom of the range (``results/sweep32_tt.csv``, ``results/sweep32_ff_hot.csv``).
   The range does not follow the corners yet, which is the review's finding 20.

Trim range on the whole circuit
   With the replica-biased delay lines and one sampling path, the whole-circuit sweep of the even
   codes 10 to 24 (``FRETA_CODES=10,12,14,16,18,20,22,24 make sweep32 CORNER=C`` on commit 05c11ad,
   schematic, ``results/sweep32_*.csv``) puts the compression's zero crossing near code 14 at tt, 17
   at ss_cold and 14 at ff_hot, and the smallest nonlinearity at code 16 (0.077 %), 18 (0.060 %) and
   16 (0.064 %). Every code from 10 to 20 stays under 0.3 % at every corner, and one code step moves
   the compression by about 0.18 % at tt and ss_cold and 0.16 % at ff_hot near the optimum. The span
   at the best code is 192, 300 and 130 ps. Before, the optimum sat at code 4 at tt and at codes 0
   to 3 at ff_hot. The sweep runs four codes in one ngspice run, each after four cycles at -FS, so
   it costs about 25 CPU seconds a cycle and 102 cycles a run; the full 32 codes were not run.

   All 32 codes were then run at each corner at trtol 7 with KLU (``FRETA_WORKERS=2 make sweep32
   CORNER=C`` on commit 4fc9562, two runs of 16 codes per corner, 165 to 174 CPU minutes and about 90
   minutes of wall time per corner with the three corners sharing 8 cores, ``results/sweep32_*.csv``).
   The smallest nonlinearity is at code 14 at tt (0.020 %), 15 at ss_cold (0.021 %) and 15 at ff_hot
   (0.014 %), with spans of 176, 265 and 124 ps there. The nonlinearity stays under 0.3 % from code
   6 to 21 at tt, 7 to 21 at ss_cold and 0 to 21 at ff_hot, and one code step moves the compression
   by 0.16 to 0.20 % near the optimum. At this setting the curves are smooth in the code at every
   corner, where the trtol 1 runs scattered by about 0.3 % at ff_hot.

Idle checker's load on the TA outputs
   With the second checker attached and idle, the convert bench at tt (CI run of ed6ade3) gives a
   compression of -3.69 % and 0.765 % from the best line at code 16, where the same sweep of the
   converter with its tap switches and the new clock generator, but without the checker, gives
   -3.37 % and 0.717 %. With the first checker the two agreed within 0.05 %. So the new
   integrator's input stage loads OUTP and OUTN in a way that shapes the curve, by about 1.4 codes.
   The sweeps had their own copy of the top level's wiring, which could not follow such a change.
   They now instantiate freta_top with FORCE, as the convert bench does. At code 16 and tt the
   sweep gives the convert bench's 17 times to 0.001 ps (a one-code run of the sweep beside
   ``signoff sim signoff/freta.toml convert --corner tt``).
   The sweeps still leave it out, because adding it would take CI past its 200 CPU minutes, and
   calibrate's nonlinearity and span at the chosen code come from such a sweep. This stands in
   ``signoff/pending``.
