Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and who were given
only the specification and the plan. Each finding below comes with a concrete failing case, and
the plan was changed before any circuit was drawn. No limit was eased.
The last column names the bench or run that now covers the finding. A finding whose cover is
not yet built is marked open and stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 40 12 30 23

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A chain with equal current sinks on its nodes and the feed at its ends curves as a trough,
       so the emitter-coupled interpolator only ever picks tap 1 or tap 5 and the gain jumps by
       about 20 dB at one vctrl.
     - blocks gain law, end taps and function
     - Equal sg13_hv PMOS sources into every chain node, the total sunk at both ends through a
       split steered by vctrl, so the profile is a dome.
     - ``taps`` bench (all four hand-overs inside 0.2 to 1.2 V at -40 and 85 C), ``gain`` bench
       law error, and the planted fault that reverses the split.
   * - R2
     - A ladder whose tap 5 has only its own 2R shunt has node impedances of 50.1 to 100 ohm, a
       last step of 3.5 dB and 19.7 dB in all.
     - blocks gain range
     - Tap 5 gets a separate 2R termination beside its shunt, so every step is 6.02 dB and the
       input stays 50 ohm per side.
     - ``gain`` bench (max_db, min_db) and ``blk_signal`` (S21 with the tail on each tap).
   * - R3
     - At maximum gain the pair's emitter resistance, the followers' output resistance, the
       load pole and the end of the control range leave 11.1 to 12.0 dB at 2.7 GHz.
     - blocks gain_max
     - Gain budgeted as gm/(1 + gm RE) with the followers' full output resistance; RL raised to
       about 185 ohm.
     - ``gain`` bench max_db at every corner. The extracted core is still open.
   * - R4
     - A square-law MOS integrator input gives a slow-to-fast settling ratio of 5.8, a
       degenerated bipolar pair 4.5, and a detector pole only five times the crossover 12 to 22.
     - blocks speed_ratio
     - Undegenerated npn13G2 input pair with its tail switched 10:1; detector pole at least 20
       times the fast crossover.
     - ``integrator`` bench. The model's settling ratio is open until the model exists.
   * - R5
     - Detector and integrator biased from the constant reference make the crossover fall as
       1/T^3, so settling reaches 0.93 us at 85 C.
     - costs settling margin
     - Detector and integrator biased from the PTAT core.
     - ``settle`` bench at fast_hot and slow_cold, ``stability`` bench.
   * - R6
     - With the pair emitters at a fixed voltage, a pair switched fully by the -4 dBm step at
       fast_hot sees 1.48 to 1.51 V across its off device.
     - blocks vce
     - vcm sits a fixed drop below vdd, so the emitters rise with vdd and as VBE falls.
     - ``vce`` bench (operating point and 30 ns at -4 dBm at the +10 dB point).
   * - R7
     - An sg13_hv transmission gate in series with vctrl is megohms at slow_cold with vctrl
       near 0.65 to 0.96 V, so the loop opens.
     - blocks settle and function at slow_cold
     - No switch in series with vctrl; agc_en turns the integrator's output stage off.
     - ``settle`` and ``agc`` benches at slow_cold. The agc_en toggle run is open.
   * - R8
     - The resistive vctrl conversion draws up to 8.5 uA, which a 2 uA slow-mode gm-C
       integrator cannot deliver, so vctrl is pinned near mid-range.
     - blocks slow mode
     - Miller integrator whose output stage sources and sinks at least 30 uA; only the input
       tail switches.
     - ``integrator`` bench with vctrl's load, and the slow-mode closed-loop ``agc_slow`` bench.
   * - R9
     - Followers at 2.0 mA into 50 ohm and 0.5 pF at 2.7 GHz cut off below 0.2 V peak and
       compress by 0.4 dB at the setpoint.
     - costs AGC level and IIP3 margin
     - Followers at 2.4 mA each.
     - ``power`` bench, ``agc`` level error, ``iip3`` stretch bench.
   * - R10
     - The AGC and Vce transients as first planned take 22 to 60 CPU minutes over three
       corners.
     - costs CI time
     - Vce from a 30 ns open-loop run, AGC from a 0.1 us supply ramp, tmax in every transient.
     - CI wall time, recorded with each landing.

Second review
-------------

A second reading of the plan raised two loop cases, which are kept here with the same columns.

.. list-table::
   :header-rows: 1
   :widths: 5 40 12 30 23

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - With a 0.5 MHz crossover and 20 uA into 10 pF, 1 dB of output level is only about 2 mV at
       the integrator input, so ordinary offset in the detector loads and the integrator pair
       levels many parts more than 1 dB off while nominal runs pass.
     - blocks function over mismatch
     - Offset budget for the detector and integrator referred to output level, and a level
       error run with mismatch samples at each corner. The squaring cells now use repeated
       instances and a larger signal, and the integrator pair twelve units a side.
     - ``balance`` bench (row level_mismatch, 30 mismatch samples at each corner). Met at tt
       and slow_cold; two samples at fast_hot level more than 1 dB low, so the row is open.
   * - C2
     - No closed-loop bench runs in slow mode, where an error current of 0.2 uA at the first
       stage's output moves the level by 2 dB or more.
     - blocks slow-mode tracking
     - The AGC run continues in slow mode after fast acquisition, with the same 1 dB limit.
     - ``agc_slow`` bench (row function_slow, at every corner).
