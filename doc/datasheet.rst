Freta datasheet
===============

Freta is a 250 MS/s pseudo-differential voltage-to-time converter on IHP SG13G2 sg13_lv devices at
1.2 V. Its output is the time between two rising edges, T = t(OUTP) - t(OUTN), which is positive
when VINP is above VINN. A successive-approximation search sets the 5-bit starving code of the
time amplifier's delay lines after reset, so that the amplifier's expansion cancels the
converter's compression.

Operation
---------

Each clock cycle has two halves. While CLK is high (TRK), both sampling capacitors track their
inputs through bootstrapped switches. When CLK falls, DIS rises a non-overlap later, and each
capacitor is discharged through a bare NMOS until its NOR gate trips. Each trip is held in a
set-only latch until REF, which follows the later output edge. Edge P sets latch A directly and
reaches latch B through delay line 1, and edge N does the same the other way. The difference of
the two latches' resolution times is the output. It is ready about 1.2 to 1.5 ns after DIS rises at
tt and about 2 ns after at ss_cold, after the next CLK rise. REF follows the later output edge by
at least 320 ps at ±1.5 FS and codes 0 and 31 at every corner, the trips clear after REF, and the
outputs return low before REF falls at the next CLK fall.

After RST_N is released, the search runs six decisions with the input paths deselected and the
reference ladder on. Each half reaches its capacitor through five copies of one bootstrapped
switch, for the input and for the ladder's four taps, so calibration samples through the same
switch, select and turn-off as the signal path. Each decision integrates 6M conversions of the ladder's full-scale and
half-scale taps on one bridge pair, twice as many at half scale (M = 2, 2, 2, 2, 4, 8), and the
StrongARM comparator reads the sign two cycles after the decision's last conversion. The search
logic runs on CLK's falling edge, so its controls change while the converter discharges. DONE is
asserted 146 cycles after release, and CODE then holds the chosen code. With FORCE high the search
is skipped, CODE follows CODE_FORCE and DONE is asserted.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - VDD, VSS
     - supply
     - 1.2 V, from 1.14 to 1.26 V
   * - CLK
     - input
     - 250 MHz sample clock, 50 % duty
   * - RST_N
     - input
     - Active low; calibration starts when it is released
   * - VINP, VINN
     - input
     - 0.8 V common mode, 0.4 V peak-to-peak on each pin
   * - VREF
     - input
     - 1.2 V reference for the calibration ladder
   * - IREF
     - input
     - 10 uA sunk into the bias mirror
   * - OUTP, OUTN
     - output
     - Edge pair for the TDC
   * - DONE, CODE[4:0]
     - output
     - Calibration finished, starving code in use
   * - FORCE, CODE_FORCE[4:0]
     - input
     - Hold a code and skip calibration

Performance
-----------

All figures are from schematic simulations. "CI run" is the sign-off run of commit 20de599 in a
fresh clone. Block figures come from each block's bench, run with ``signoff sim`` at the corner
given, and are the project's own checks of the design review's findings.

.. list-table::
   :header-rows: 1

   * - Quantity
     - tt
     - ss_cold
     - ff_hot
     - Run
   * - Calibrated code, cycles from release to DONE
     - 9, 147
     - 13, 147
     - 0, 147
     - CI run, calibrate
   * - Nonlinearity at the calibrated code (limit 0.3 %)
     - 0.315 %
     - 0.663 %
     - 0.083 %
     - CI run, calibrate
   * - Output span at the calibrated code (limit 80 ps)
     - 226.2 ps
     - 432.9 ps
     - 108.7 ps
     - CI run, calibrate
   * - Output span, nonlinearity and smallest step at code 16 (whole circuit)
     - 292.0 ps, 0.77 %, 0.958
     - 482.3 ps, 0.64 %, 0.963
     - not run
     - CI run, convert (tt); convert bench at ss_cold with the first checker
   * - Best code of the 32-code sweep and its nonlinearity
     - code 4, 0.033 %
     - not run
     - codes 0 to 3, 0.029 to 0.039 %
     - ``make sweep32``: whole circuit at tt (design of 20de599), converter with its tap switches
       at ff_hot (earlier design)
   * - Power while converting (checker off, limit 2 mW)
     - 0.507 mW
     - not run
     - not run
     - CI run, power
   * - Start-up of the boosted gate drive (limit 5 cycles)
     - 1 cycle
     - 1 cycle
     - 1 cycle
     - CI run, startup
   * - Zero-input offset, 30 samples (limit 8 % at 3 sigma)
     - mean -0.05 %, sigma 16.8 % of span
     - not run
     - not run
     - CI run, offset
   * - Converter half span / compression / cubic residual
     - 38.1 ps / 2.90 % / 0.008 %
     - 57.5 ps / 3.54 % / 0.046 %
     - 27.7 ps / 2.02 % / 0.002 %
     - discharge bench (first cut, not rerun)
   * - TA fit at codes 0 / 16 / 31, bare law: tau, T_off
     - 109, 124 / 143, 77 / 175, 61 ps
     - 131, 129 / 201, 94 / 270, 79 ps
     - 94, 114 / 101, 57 / 117, 44 ps
     - ta bench
   * - Smallest T_off step over 32 codes
     - 0.70 ps (30 samples), none reversed
     - 1.75 ps
     - 0.30 ps
     - delay bench
   * - Sampler settling error after 1.6 ns, input / taps (0.6 and 1.0 V)
     - 8.0e-8, 5.1e-6 / 8.6e-8, 8.2e-6
     - 8.7e-8, 3.3e-7 / 1.4e-6, 5.1e-6
     - 2.2e-6, 2.3e-6 / 5.2e-7, 2.0e-6
     - sampler bench
   * - Largest transient across a sampler device (kit maximum 1.5 V drain-source)
     - 1.55 V
     - 1.59 V
     - 1.55 V
     - sampler bench
   * - Checker residue of a zero-signal decision, M = 2 / M = 8 (limit 0.5 step)
     - +0.52 / +0.19 steps
     - +1.40 / +0.37 steps
     - -3.12 / -1.63 steps
     - checker bench, written from the search logic's sequence
   * - StrongARM residual offset, no mismatch / 30 samples
     - 0.0006 mV (the bisection's resolution) / sigma 1.11 mV before the outputs were buffered
     - not run
     - not run
     - strongarm bench

The nonlinearity row is missed at tt and ss_cold because calibration lands above the best code:
at tt it keeps code 9 where the whole-circuit sweep's best is code 4, since the calibration's own
conversions, sampled from the ladder through the tap switches, are four to five code steps less
expansive than the input path's (see the README and ``signoff/pending``). The
boot's protection device exceeds the kit's 1.5 V drain-source maximum by about 90 mV at ss_cold
for tens of ps at the end of track.

Curves
------

.. figure:: plots/transfer_tt.png

   The 17-level curve at tt before trim (FORCE at code 16, convert bench) and at the calibrated
   code (0, calibrate bench), both on the whole circuit, from the CI run of 6241f8c (before the search saw the checker), with each
   curve's distance from its best line. Made by ``scripts/plot_transfer.py``.

.. figure:: plots/sweep32.png

   Nonlinearity and compression 1 - T(FS)/2T(HS) against the starving code at tt, ss_cold and
   ff_hot, on the whole circuit with FORCE holding each code and the checker attached and idle,
   schematic, from ``FRETA_CODES=10,12,14,16,18,20,22,24 make sweep32 CORNER=C`` on commit 05c11ad
   (``results/sweep32_*.csv``). Only the even codes 10 to 24 were run. Made by
   ``scripts/plot_sweep32.py``.
