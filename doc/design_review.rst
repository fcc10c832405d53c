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
     - CI wall and CPU time, recorded with each landing. Open: a whole run takes 218
       CPU-minutes against about 150, and is listed in ``signoff/pending``. Three attempts:
       ten steps a carrier period and a sparser gain sweep (361 to 248 CPU-minutes); loop runs
       that start from a vctrl preset and end sooner (248 to 218); and nodesets for the gain
       sweep's operating points, taken from a converged one, which let direct Newton converge
       in 15 iterations at their own vctrl but fell back to gmin stepping at 16, 27 and 41 of the
       43 points at tt, fast_hot and slow_cold, for about a quarter of the time at tt only, so
       they were not kept.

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

Review of the first circuit
---------------------------

The first whole chain was read netlist by netlist and bench by bench, with short simulations of
copies at one corner at a time. Each finding below names the circuit change that answers it and
the bench, row or run that now shows it. Rows marked as ours are in ``signoff/echtap.toml``; the
others are the specification's. A finding whose cover still misses stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 35 32 28

   * - Id
     - Failing case
     - Fix
     - Covered by
   * - V1
     - The level row ran a bench whose VGA and bias were behavioural, and two of 90 samples
       levelled more than 1 dB low at fast_hot, about 0.55 dB sigma.
     - Squaring cells doubled (16 outer and 32 middle units a side), integrator pair 24 units a
       side, four times the gate area in the cell tails and setpoint followers, rsil detector
       loads that hold the detector gain up at 85 C.
     - Row level_mismatch on the whole transistor chain (``level`` bench, 10 samples a corner in
       CI, 30 a corner as ``make level-mismatch``). The balance bench stays as a block bench.
       Met over the ten samples a corner of CI (-0.59 to +0.53 dB, sigma 0.23 to 0.35 dB, in
       the clean-clone CI run of 9dc837e). The record of 30 samples a corner in *Level over
       mismatch, 30 samples a corner* predates the present detector, expgen and integrator
       output stage and is listed in ``signoff/pending`` until it is made again. Four attempts
       and the split of the spread by device group are in the design failure notes.
   * - V2
     - gain_law ran its samples at tt only, and each interpolator tap was one device, so mismatch
       doubled the law error.
     - Each interpolator tap is four unit devices.
     - gain_law with 30 samples at every corner.
   * - V3
     - The PTAT core's delta-VBE came from one unit against eight, so gain_max spread by about
       0.55 dB sigma and one die in six fell below 12 dB at slow_cold.
     - Eight units against sixty-four, placed for a common centroid.
     - Our rows gain_max_mismatch and gain_min_mismatch (30 samples at every corner, the gain
       bench's own runs), and gain_max_margin and gain_min_margin at 1.5 dB inside the limits.
   * - V4
     - Followers biased PTAT through 123:1 ran at 1.68 mA at slow_cold and 3.33 mA at fast_hot.
     - 150 uA from the constant reference into an 8-unit diode, 16:1 to each follower, 2.4 mA
       at every corner.
     - gain rows at slow_cold, output_compression (ours, stretch).
   * - V5
     - Gain margins of 0.55 and 0.9 dB would not survive extraction.
     - Constant follower bias (V4), tap 1 pair neutralized against the feed-through of its
       collector-base capacitance, tap 5 pair at Nx = 3, load 256 ohm.
     - gain_max_margin and gain_min_margin (ours, 30 samples at every corner).
   * - V6
     - In manual mode the output PMOS still sourced, and on agc_en rising the sink pulled vctrl
       from 0.90 to 0.07 V in 30 ns.
     - agc_en low opens the input pair's tail and turns the output source and sink off; x is
       parked on a replica of the output device.
     - ``handover`` bench, rows handover_excursion (ours) and its manual_drift_mv figure.
   * - V7
     - After windup at the top rail vctrl took 1.4 us to come back into range.
     - A clamp at the top of vctrl (VBE plus a PTAT drop, near 1.3 V) lifts x before it winds up,
       and about 14 nA PTAT keeps each tap mirror alive while its tap is off.
     - ``windup`` bench, row windup_recovery (ours), and vce_windup (ours) for the +2 dBm input.
       The bench starts with the off taps in their DC state, as after a long stay at minimum
       gain, where the recovery at fast_hot first took 1.03 us. A keep-alive current in each tap
       mirror now holds its gates near conduction.
   * - V8
     - A 16 dB fall settled in 0.96 to 1.03 us.
     - The steeper detector gives more error current on the way down. A 7 pF Miller capacitor
       was tried and taken back, because it cost the loop's stability margin.
     - ``settle`` bench, row release (ours, stretch), after the same tone falls back by 16 dB.
       Judged against the level 1.6 us after the fall, the release is 0.955 us at slow_cold,
       where the windup bench had judged it against the level 1 us after the fall (0.822 us).
   * - V9
     - vcm charged the driver's coupling capacitors through 1.1 kohm, so pair Vce reached 1.78 V
       at power-up.
     - A comparator-driven pull-up charges vcm while the supply ramps and turns off once vcm is
       up.
     - Rows vce_power_up and vce_slow_ramp (``vce`` bench, whole chain, 100 pF with a 0.1 us ramp
       and 1 nF with a 1 us ramp, at 1.71 and 1.89 V), vce_acquisition, vce_settle and
       vce_windup (ours). The pull-up is now part of the vcm loop (finding W2).
   * - V10
     - The tap 1 pair compressed 0.64 dB at tt and 1.1 dB at slow_cold at the setpoint.
     - Constant follower bias and the higher load, worth about 0.3 dB.
     - Row output_compression (ours, stretch, at least -8 dBm). Open: met at fast_hot only, and
       listed in ``signoff/pending``.
   * - V11
     - Switching fast low kicked the level by 0.6 dB.
     - The fast tail is switched at its gate and the integrator mirror keeps its current density
       in both modes.
     - ``agc_slow`` figure switch_step_db. Open: the step is still 0.3 to 0.7 dB, and is listed
       in ``signoff/pending``.
   * - V12
     - Eight one-line slips in the post scripts passed every test.
     - A known-answer test for each post function, with the worst value first and last, and a law
       case whose ripple differs inside and outside the central 18 dB.
     - pytest (tests/test_post.py); each of the eight slips fails it.
   * - V13
     - agc and agc_slow took the final level without checking that the loop had settled.
     - The level is refused when it drifts by more than 0.1 dB over the final 200 ns.
     - pytest, and every loop bench.
   * - V14
     - The power bench held agc_en low.
     - agc_en high with no carrier, so the loop holds maximum gain and every block is biased.
     - Row power.
   * - V15
     - iip3 read the lower third-order product only.
     - The worse of both products.
     - pytest.
   * - V16
     - The pending list left out gain_min and hid the law's mismatch; the chain level loop's
       stability was not shown.
     - Pending list corrected; a loop-gain bench for the chain level loop.
     - Row level_loop (ours, ``expgen_loop`` bench, at least 45 deg).
   * - V17
     - The gain bench lost its operating point at slow_cold and at the ff, -40 C, 1.71 V
       crossing, in the tap 1 pair by ngspice's account.
     - The cause was three integrator nodes with no DC path while agc_en is low. The sink and
       clamp mirrors are now switched at their gates, and weak keepers hold the pair's tail and
       the output source. The gain bench also leaves the integrator out, which halves its run time.
     - The whole-chain benches that start in manual mode (s11, noise, vce, iip3, compression)
       at every corner, and the gain rows over 30 samples at every corner.
   * - V18
     - The integrator pair's base-collector junction sat 0.6 V forward at slow_cold, MNE1 and
       MNE5 were in triode and a start-up comment was wrong.
     - The detector's common mode is 1.22 V, which leaves about 0.5 V (well under 1 nA at -40 C);
       the end currents come from PMOS mirrors; the comment gives 0.3 uA.
     - ``integrator`` and ``blk_expgen`` benches.

Review of the repaired chain
----------------------------

The repaired chain was read again netlist by netlist, with operating points of every device at
five corners, five power-up transients, a supply step while tracking in slow mode and slow-mode
steps at the three corners. One locked row changed with it: vce now also runs at 1.89 V at every
corner, because the corners pair cold with the low supply. Rows marked as ours are in
``signoff/echtap.toml``.

.. list-table::
   :header-rows: 1
   :widths: 5 35 32 28

   * - Id
     - Failing case
     - Fix
     - Covered by
   * - W1
     - At power-up the integrator's top-clamp reference XQCB, whose collector sat on vdd, reached
       Vce 1.68 V at slow_cold (1.88 V at -40 C and 1.89 V), and the squaring cells 1.51 V
       (1.60 V). The Vce rows of the loop runs read only the gm pairs and followers, and the slow
       ramp ran on a block bench with behavioural tails.
     - XQCB's collector sits on a PMOS diode, and the clamp's tail is an npn13G2 mirrored from
       the reference diode and switched at its emitter, so it cannot pull the pair's emitters
       down before the reference is up (before, the clamp reached 1.52 V at fast_hot and
       1.89 V). Pull-ups of 2 Mohm on the detector's follower sources lift the cell bases with vdd,
       so they are up before the tails start (a 10 pF capacitor on the follower bias did this
       first, but it also held the bias through a supply step). Every Vce figure is
       the highest over every npn13G2 of the run's own netlist, from a save list that
       ``make netlist`` writes from the leaf netlists, and a record that lacks any device fails.
     - The locked vce row and ours, vce_power_up (100 pF, 0.1 us ramp) and vce_slow_ramp (1 nF,
       1 us ramp), all from the ``vce`` bench on the whole chain at 1.71 and 1.89 V at every
       corner; vce_acquisition (``agc``), vce_settle and vce_windup over every device.
   * - W2
     - vcm was 2.2 kohm to vdd with a comparator pull-up, so the coupling capacitors recovered in
       microseconds and no operating point converged by direct Newton. A whole CI run took 248
       CPU-minutes.
     - vcm is held by a loop: a current-mirror OTA compares it with the old generator's level
       and drives a 100:1 PMOS source against a replica-biased PMOS follower, with a separate
       pull-up that only runs while vdd ramps or vcm lags. Output compression became the make
       target ``compression``. Direct Newton still fails, now traced to the expgen as a whole
       (a dozen nodes on MOS junctions must be held before it converges), so the gain bench
       keeps gmin stepping and prints its iteration count after each operating point.
     - Row vcm_loop (ours, ``vcm_loop`` bench, at least 45 deg with 100 pF and 1 nF). Open: the
       CPU time of a whole CI run, listed in ``signoff/pending`` as ci-cpu. Chaining each
       operating point from the one before, device bypass and fixed gmin stepping did not help
       (failure note "Gain operating points chained from the one before"): every analysis sets
       each npn13G2 back to its junction start, and a whole-chain run spends 70 % of its time in
       the device models, so the CI time follows the number of whole-chain runs.
   * - W3
     - When the vctrl driver let go as agc_en rose, vctrl jumped from 0.53 to 0.72 V within 8 ns
       and the level dipped 2 dB, because the output source turned on before its sink.
     - The output stage's source and sink run at all times and agc_en only steers their drains
       between vctrl and a rail, and in manual mode the tail runs through a dummy pair so the
       mirror stays at its operating point.
     - Row handover_released (ours, ``settle`` bench start, vctrl let go at the agc_en edge),
       beside handover_excursion with the 10 kohm driver, and row handover_levelled (ours), the
       loop's level at the end of its phase with that driver still on vctrl. The output source
       is 80 uA PTAT, enough to pull vctrl away from the driver at -40 C.
   * - W4
     - integrator_stability was judged with an ideal PTAT bias and a 60 kohm load to an ideal
       0.6 V.
     - The integrator bench is biased from the expgen's ib_int and loaded by the expgen's own
       vctrl input, balanced at 0.7 V.
     - integrator_stability.
   * - W5
     - function_slow accepted a level still moving with a 1.0 to 1.7 us time constant.
     - The slow-mode level is the final value of an exponential fitted to the last microsecond.
     - function_slow, and pytest.
   * - W6
     - A 100 mV supply step moved vctrl by 80 mV at once in slow mode, 2.5 to 2.8 dB of level,
       because the output device was a PMOS from vdd with its gate on the Miller node.
     - The gain device is an NMOS from vss with the Miller capacitor from vctrl to its gate,
       against a PMOS source biased from a diode to vdd. vctrl now moves by 15 to 20 mV.
     - Row supply_step (ours, ``agc_slow`` bench, at most 0.5 dB), and the block benches
       ``supply`` and ``detector_supply``, which measure the signal path's and the detector's
       own share. The tap mirrors' PMOS outputs are now cascoded, the reference line runs at
       20 uA, and the detector's middle bases take the same common-mode step as its outer
       bases. Open: the level still moves by 0.73 to 1.15 dB (clean-clone CI run of 9dc837e),
       mostly because the PTAT line lags the supply for about 200 ns; a filter on it met the
       step but upset the bias order at power-up. Three attempts are in the design failure
       notes, and the row is listed in ``signoff/pending``.
   * - W7
     - The slow-to-fast settling ratio on transistors was 10.1, 9.6 and 4.1 at tt, slow_cold and
       fast_hot, because fast mode rang at fast_hot.
     - The Miller zero resistor was resized for the NMOS gain device, so its left-half-plane
       zero sits near 3.5 MHz and fast mode no longer rings. The tail still switches 10:1, so
       slew and gm scale together.
     - Row speed_ratio_transistors (ours, ``settle`` bench, the same step repeated in slow mode
       in the same run, 8 to 12 at every corner), with the slow level's final value taken from
       an exponential fitted over the run's last microsecond, because the slow loop is still
       closing in at the end of the run (8.99, 9.76 and 9.91 at tt, slow_cold and fast_hot,
       schematic, nominal). The specification's speed_ratio waits for the
       model.
   * - W8
     - The documents did not say under which supply ramp and input coupling the Vce rows hold,
       and a faster ramp takes the gm pairs above 1.5 V.
     - The *Pins* table gives both as conditions of use.
     - vce_power_up and vce_slow_ramp.

Crossings
---------

Each block's shortest bench ran once at ss, 85 C and 1.71 V, at ff, -40 C and 1.71 V, and with
the passives at wcs and bcs and the transistors typical, by ``make crossings``. The figures are in
*Crossings*.
