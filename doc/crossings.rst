Crossings
=========

The sign-off corners pair slow with cold and fast with hot. We also ran each block's shortest
bench once where the specification's ranges cross: ss at 85 C and 1.71 V (``ss_hot``), ff at
-40 C and 1.71 V (``ff_cold_low``), and typical transistors with the rppd and MIM models at wcs
and at bcs (``passives_wcs``, ``passives_bcs``). The run is ``make crossings``, which runs
``signoff sim benches/blocks.toml`` on the schematic netlists and leaves its log in
``build/crossings.log``. Every bench converged and printed its figures at every crossing.
The figures below are from that run, on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure (bench)
     - ss_hot
     - ff_cold_low
     - passives_wcs
     - passives_bcs
   * - S21 at 2.7 GHz, tap 1 alone, dB (blk_signal)
     - 13.72
     - 16.06
     - 15.01
     - 14.81
   * - S21 at 2.7 GHz, tap 5 alone, dB (blk_signal)
     - -12.63
     - -10.04
     - -11.17
     - -11.55
   * - Highest Vce from a supply ramp, V (signal_start)
     - 1.21
     - 1.21
     - 1.22
     - 1.22
   * - Tail sum, mA (blk_expgen)
     - 2.71
     - 2.09
     - 2.27
     - 2.79
   * - Smaller end-tap margin, mV (blk_expgen)
     - 158
     - 149
     - 159
     - 160
   * - Start-up of the tail sum, us (blk_expgen_start)
     - 0.09
     - 0.07
     - 0.09
     - 0.03
   * - Chain level loop phase margin, deg (expgen_loop)
     - 86.6
     - 78.3
     - 86.2
     - 79.8
   * - Detector gain, mV/dB (blk_detector)
     - 5.89
     - 5.33
     - 6.52
     - 4.69
   * - Detector balance against the setpoint, dB (blk_detector)
     - 0.26
     - -0.31
     - -0.12
     - 0.01
   * - Integrator phase margin, deg (integrator)
     - 139.7
     - 135.2
     - 137.7
     - 135.9

The integrator's row comes from a later run of its bench alone (``signoff sim benches/blocks.toml
integrator`` at the four crossings, schematic), made after its output stage was doubled to 80 uA
and its top clamp's tail was mirrored from the reference diode. At ss_hot its operating point and
loop gain converge (139.7 deg, read from the run's log), but the operating point of its first
slewing transient does not: gmin stepping, source stepping and the transient operating point all
fail from its nodesets, which were taken at slow_cold before the change, so the bench prints no
slew, range or windup figures there. The same bench on the previous integrator ran whole at
ss_hot (123.9 deg). Whether the integrator itself or only the bench's start fails in that
transient is not known yet, and the case is listed in ``signoff/pending``. Before that, no
other case stopped working, so none became a row. The ff_cold_low tap 5 gain (-10.04 dB)
lies between the sign-off corners' values and stays inside gain_min's limit.
