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

PERFORMANCE_TABLE

Curves
------

PLOTS
