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

All figures are from schematic simulations, the whole-circuit ones at trtol 7 with KLU and a 5 ps
step. "CI run" is the sign-off run of commit 54b715c in a fresh clone. Block figures come from each
block's bench, run with ``signoff sim`` at the corner given, and are the project's own checks of the
design review's findings.

.. list-table::
   :header-rows: 1

   * - Quantity
     - tt
     - ss_cold
     - ff_hot
     - Run
   * - Calibrated code, cycles from release to DONE
     - 17, 147
     - 20, 147
     - 17, 147
     - CI run, calibrate
   * - Nonlinearity at the calibrated code (limit 0.3 %)
     - 0.111 %
     - 0.225 %
     - 0.093 %
     - CI run, calibrate
   * - Output span at the calibrated code (limit 80 ps)
     - 198.5 ps
     - 326.0 ps
     - 133.1 ps
     - CI run, calibrate
   * - Best code of the whole-circuit sweep and its nonlinearity
     - 14, 0.020 %
     - 15, 0.021 %
     - 15, 0.014 %
     - ``make sweep32``, all 32 codes on 4fc9562, ``results/sweep32_*.csv``
   * - Output span, nonlinearity, compression and smallest step at code 16 (whole circuit)
     - 191.4 ps, 0.062 %, -0.29 %, 0.995
     - not run
     - not run
     - CI run, convert
   * - Power while converting (checker off, limit 2 mW)
     - 1.209 mW
     - not run
     - not run
     - CI run, power
   * - Start-up of the boosted gate drive (limit 5 cycles)
     - 1 cycle
     - 1 cycle
     - 1 cycle
     - CI run, startup
   * - Zero-input offset, 30 samples (limit 8 % at 3 sigma)
     - mean +5.2 %, sigma 17.8 % of span
     - not run
     - not run
     - CI run, offset
   * - T_off at codes 0 / 16 / 31 (delay bench, separate unit instances)
     - 378.7 / 218.2 / 161.5 ps
     - 599.3 / 343.4 / 255.3 ps
     - 284.1 / 160.8 / 117.8 ps
     - delay bench
   * - T_off over the converter's half span, codes 0 / 31
     - 9.94 / 4.24
     - 10.43 / 4.44
     - 10.27 / 4.26
     - delay and discharge benches
   * - Sampler settling error after 1.6 ns, input / tap (0.6 and 1.0 V)
     - 2.2e-8, 5.0e-6 / 7.2e-8, 7.6e-6
     - 2.6e-9, 1.3e-7 / 7.8e-8, 2.3e-7
     - 2.1e-6, 2.2e-6 / 5.3e-6, 5.6e-6
     - sampler bench
   * - Largest transient drain-source voltage of a sampler device (kit maximum 1.5 V)
     - 1.47 V
     - 1.46 V
     - 1.47 V
     - sampler bench
   * - Tap against input conversions, compression difference at codes 8 / 16 (limit 0.1 %)
     - -0.137 / -0.498 %
     - not run
     - not run
     - sampling bench (before the MDIS change)
   * - REF after the latest output edge, first clear after REF, codes 0 and 31, ±1.5 FS (limit 150 ps, positive)
     - 409 ps, 270 ps
     - 324 ps, 317 ps
     - 436 ps, 624 ps
     - timing bench
   * - Checker residue of a zero-signal decision, M = 2 / M = 8, 5 ps and 2.5 ps steps (limit 0.5 step)
     - +1.14 / +0.64, +2.04 / +1.16 steps
     - +0.49 / +0.35, +1.04 / +0.65 steps
     - +0.42 / +0.16, -0.36 / -0.18 steps
     - checker bench, trtol 7
   * - StrongARM residual offset, no mismatch / 30 samples
     - 0.0006 mV / sigma 1.11 mV before the outputs were buffered
     - not run
     - not run
     - strongarm bench

Calibration lands two to five codes above the sweep's best code, where every row is still met.
The checker's own residue and the sampling path's difference at code 16 both push it toward
compression. They stand in ``signoff/pending`` with the offset row, which is missed at tt, and the
CI budget.

Curves
------

.. figure:: plots/transfer_tt.png

   The 17-level curve at tt before trim (FORCE at code 16, convert bench) and at the calibrated
   code (17, calibrate bench), both on the whole circuit, schematic, from the CI run of 54b715c,
   with each curve's distance from its best line. Made by ``scripts/plot_transfer.py``.

.. figure:: plots/sweep32.png

   Nonlinearity and compression 1 - T(FS)/2T(HS) against the starving code at tt, ss_cold and
   ff_hot, on the whole circuit with FORCE holding each code and the checker attached and idle,
   schematic, all 32 codes from ``FRETA_WORKERS=2 make sweep32 CORNER=C`` on commit 4fc9562
   (``results/sweep32_*.csv``). Made by ``scripts/plot_sweep32.py``.
