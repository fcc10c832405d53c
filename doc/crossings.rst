Crossings
=========

The sign-off corners pair slow with cold and fast with hot. We also ran each block's shortest
bench once where the specification's ranges cross: ss at 85 C and 1.71 V (``ss_hot``), ff at
-40 C and 1.71 V (``ff_cold_low``), and typical transistors with the rppd and MIM models at wcs
and at bcs (``passives_wcs``, ``passives_bcs``). The run is ``make crossings``, which runs
``signoff sim benches/blocks.toml`` on the schematic netlists and leaves its log in
``build/crossings.log``. Every bench converged and printed its figures at every crossing.
The figures below are from that command, run with ``-j 2`` on the schematic after the integrator
bench moved to a single transient; the whole chain's rows (``chain_vce``) were run with the same
command afterwards.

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
     - 1.51
     - 1.33
     - 1.32
     - 1.41
   * - Whole chain, highest Vce of every npn13G2, 100 pF and 0.1 us ramp, V (chain_vce)
     - 1.30
     - 1.37
     - 1.43
     - 1.38
   * - Whole chain, highest Vce of every npn13G2, 1 nF and 1 us ramp, V (chain_vce)
     - 1.19
     - 1.17
     - 1.15
     - 1.25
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
     - 0.10
     - 0.07
     - 0.09
     - 0.03
   * - Chain level loop phase margin, deg (expgen_loop)
     - 86.6
     - 78.4
     - 86.1
     - 79.8
   * - Detector gain, mV/dB (blk_detector)
     - 5.89
     - 5.32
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
   * - Integrator fast slew current, smaller of up and down, uA (integrator)
     - 14.5
     - 15.2
     - 18.2
     - 20.3
   * - Integrator top of the output range, V (integrator)
     - 1.28
     - 1.24
     - 1.27
     - 1.27
   * - Integrator windup recovery at the floor, fast mode, ns (integrator)
     - 95.8
     - 89.6
     - 84.1
     - 72.8

The integrator bench used to begin its transients at 0.5 V from nodesets that describe the loop
balanced at 0.7 V, and at ss_hot Newton found no operating point there (see the failure note
"Integrator bench without a transient operating point at ss_hot"). It now runs one transient
from the op analysis's own operating point, and at the sign-off corners its figures agree with
the earlier bench's to within the time step's resolution.

The start-up Vce read 1.21 to 1.22 V in the first record of these crossings, made before vcm came
from the replica-biased follower. Every figure in that row now comes from the bench's 1 nF, 1 us
ramp. At ss_hot it reads 1.51 V, 10 mV above the 1.5 V that vce_slow_ramp allows on the whole
chain at the sign-off corners, where this bench reads 1.34 to 1.36 V (``signoff sim
benches/blocks.toml signal_start`` at tt, slow_cold and fast_hot). At ss_hot vcm also settles
lower than at the other crossings (1.16 V against 1.33 to 1.34 V). The block bench's tails are
behavioural and carry their full current as soon as the supply rises, while in the chain they
start with the expgen. The whole chain's vce bench (``chain_vce``, the sign-off's ``vce`` deck)
reads 1.19 V on the same 1 nF, 1 us ramp at ss_hot and 1.30 V on the 100 pF, 0.1 us one, so the
row holds at this crossing. The ff_cold_low tap 5 gain
(-10.04 dB) lies between the sign-off corners' values and stays inside gain_min's limit.
