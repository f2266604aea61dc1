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
capacitor is discharged through a bare NMOS until its NOR gate trips. Edge P sets latch A
directly and reaches latch B through delay line 1, and edge N does the same the other way. The
difference of the two latches' resolution times is the output, and it is ready about 1 ns after DIS
rises. Both latches and both converters return to idle while DIS is low.

After RST_N is released, the search runs six decisions with the input switches off and the
reference ladder on. Each decision integrates 4M conversions of the ladder's full-scale and
half-scale taps (M = 3, 3, 3, 3, 6, 12), and the StrongARM comparator reads the sign. DONE is
asserted 140 cycles after release, and CODE then holds the chosen code. With FORCE high the search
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

All figures are from schematic simulations. "CI run" is the sign-off run of commit 7ed3ad2 in a
fresh clone. Block figures come from each block's bench, run with ``signoff sim`` at the corner
given, and are the project's own checks of the design review's findings.

.. list-table::
   :header-rows: 1

   * - Quantity
     - tt
     - ss_cold
     - ff_hot
     - Run
   * - Output span at code 16 (whole circuit)
     - 293.5 ps
     - not run
     - not run
     - CI run, convert
   * - Nonlinearity at code 16, before trim
     - 0.72 %
     - not run
     - not run
     - CI run, convert
   * - Smallest step over mean step, code 16
     - 0.960
     - not run
     - not run
     - CI run, convert
   * - Power while converting (checker off)
     - 0.570 mW
     - not run
     - not run
     - CI run, power
   * - Start-up of the boosted gate drive
     - 1 cycle
     - 1 cycle
     - 1 cycle
     - CI run, startup
   * - Zero-input offset, 30 samples
     - mean 2.6 %, sigma 25.6 % of span
     - not run
     - not run
     - CI run, offset
   * - Converter half span / compression / cubic residual
     - 38.1 ps / 2.90 % / 0.008 %
     - 57.5 ps / 3.54 % / 0.046 %
     - 27.7 ps / 2.02 % / 0.002 %
     - discharge bench
   * - Best code and its nonlinearity (converter path)
     - code 10, 0.020 %
     - not run
     - not run
     - ``make sweep32``
   * - Sampler settling error after 1.6 ns (input, tap at 1.0 V)
     - 5.1e-6, 8.2e-6
     - 2e-7, 1.3e-6
     - 2.3e-6, 2e-6
     - sampler bench
   * - Largest steady terminal voltage, sampler devices
     - 1.20 V
     - 1.14 V
     - 1.26 V
     - sampler bench
   * - Integrator gain, up/down residual with plate reversal
     - 0.075 mV/ps, 0.61 mV
     - 0.061 mV/ps, 1.06 mV
     - not run
     - integ bench
   * - StrongARM residual offset, no mismatch
     - 0.062 mV
     - 0.21 mV
     - not run
     - strongarm bench

The checker does not meet its accuracy yet (about 110 code steps of error at tt with no signal,
``checker`` bench), so the calibration rows are open. The sampler's largest transient is 1.59 V
across the protection device at the end of track, for tens of ps.

Curves
------

.. figure:: plots/transfer_tt.png

   The 17-level curve of the whole circuit at tt with FORCE at code 16, from the CI run's convert
   bench and from the calibrate bench's reset sweep (whose search logic was not loaded, so its delay
   lines ran at code 0), with each curve's distance from its best line. Made by
   ``scripts/plot_transfer.py``.

.. figure:: plots/sweep32_tt.png

   Nonlinearity and compression 1 - T(FS)/2T(HS) against the starving code at tt, converter path,
   from ``make sweep32`` (``results/sweep32_tt.csv``). Made by ``scripts/plot_sweep32.py``.
