Level over mismatch, 30 samples a corner
========================================

The level_mismatch row runs the whole transistor chain levelling a -12 dBm tone at 900 MHz to
the -10 dBm setpoint, ten mismatch samples at each sign-off corner in CI. ``make
level-mismatch`` runs the same level bench over 30 samples at each corner, with the same seeds
for the first ten, on the schematic netlists, and leaves its log in ``build/level-mismatch.log``.
It took 19.5 minutes on 8 cores. The figures below are the settled level's error against the
setpoint, from that run, when the bench ran for 1.3 us. The bench now runs for 1.1 us, and each tap mirror
of the expgen carries a keep-alive current. Together they moved the levels of the 30 samples
that CI runs by at most 0.025 dB (fast_hot sample 1 from 1.289 to 1.294 dB).

.. list-table::
   :header-rows: 1
   :widths: 20 16 16 16 16 16

   * - Corner
     - Mean, dB
     - Sigma, dB
     - Lowest, dB
     - Highest, dB
     - Outside 1 dB
   * - tt
     - 0.00
     - 0.36
     - -0.62
     - 0.95
     - none
   * - slow_cold
     - -0.21
     - 0.26
     - -0.68
     - 0.40
     - none
   * - fast_hot
     - 0.13
     - 0.46
     - -0.65
     - 1.29
     - samples 1 (1.29 dB) and 19 (1.22 dB)

Two of the 90 samples miss the 1 dB limit, both at fast_hot, and both high at every corner
(sample 1 gives 0.95 dB at tt and 0.40 dB at slow_cold, sample 19 gives 0.74 and 0.15 dB). The
spread is widest at 85 C, where the detector's gain per dB is lowest (4.4 mV/dB against 5.6 at
tt and 7.1 at slow_cold, blk_detector), so the same offsets in the setpoint followers, the
integrator pair and the squaring cells weigh most there.

This record was made before the vcm loop, the 80 uA integrator output stage, the detector's
supply fix and the expgen's cascoded tap mirrors, and has not been made again since. On the
present design the row is met over the ten samples a corner that CI runs (clean-clone CI run of
9dc837e, schematic): mean and sigma 0.00 and 0.29 dB at tt, -0.24 and 0.23 dB at slow_cold and
0.12 and 0.35 dB at fast_hot, with the levels from -0.59 dB (slow_cold sample 3) to +0.53 dB
(fast_hot sample 1). The new devices draw their own mismatch and move the draws of the devices
after them in the netlist, so the samples are not the same dice as in the table above.
