# Integrator bench without a transient operating point at ss_hot

After the output stage was doubled to 80 uA and the top clamp's tail was mirrored from the
reference diode, the integrator bench at ss, 85 C and 1.71 V still converged its operating point
and its loop gain (139.7 deg), but the operating point of its first slewing transient failed:
dynamic gmin stepping, true gmin stepping (singular at the zero resistor's inner node), source
stepping and the transient operating point all ended in NaN, and the bench printed no slew, range
or windup figures there. The same bench on the previous integrator ran whole at ss_hot, and the
other three crossings ran whole with the new one.

## Cause

The block is not at fault. Replays of the ss_hot run by hand (schematic) showed:

- A transient that starts from the op analysis's state, with the loop balanced at 0.7 V, and
  steps vctrl to 0.5 V settles there, within 2 mV 0.4 us after the step. The integrator holds
  0.5 V at ss_hot, and from that start the first transient converges.
- Both transients of the bench began at 0.5 V, because the level shift stood at 0.69 V at t = 0.
  The nodesets describe the loop balanced at 0.7 V and hold detn 0.49 V above vctrl, so they
  contradict that start by 0.2 V. From them, and equally from no nodesets, the operating point at
  0.5 V ran the npn13G2 self-heating nodes to NaN.
- The operating point at ss_hot is reached only on a narrow path. Nodesets taken from the settled
  transient at 0.5 V reached it only by source stepping. A transient that began at 0.7 V, the op
  analysis's own state, converged, but the same transient after `alter vfast` with an unchanged
  waveform failed like the original. The bench's second transient altered vfast, so moving the
  start to 0.7 V alone mended the slewing figures and still left the range and windup figures out.
- Nodesets taken again on the present integrator at 0.7 V converged no better. From tt or ss_hot
  values the op analysis failed at tt, ff_cold_low and the passives crossings; from slow_cold
  values ss_hot needed source stepping, where the existing set needs only dynamic gmin stepping.
  The existing set stays.

## Fix

The bench now runs one transient, with the level shift's and vfast's waveforms written on the
sources instead of altered between analyses. Its operating point is therefore the op analysis's
own problem, which converges at all seven corners. It steps vctrl to 0.5 V at 0.1 us, runs the
slewing steps from 1 us and, after fast mode returns at 6 us, the range and windup steps from
7 us, each with the same steps and timing as before.

The integrator bench then ran whole at ss_hot (run `build/sim_int_sshot3`, schematic):

| Figure | ss_hot |
| --- | --- |
| Phase margin, deg | 139.7 |
| Slew current, fast up / down, uA | 21.14 / 14.51 |
| Slew current, slow up / down, uA | 1.299 / 1.234 |
| vctrl at the 0.15 V target / at the top, V | 0.151 / 1.284 |
| Windup recovery, floor fast / floor slow / top, ns | 95.8 / 1196 / 0.28 |

At the sign-off corners (`signoff sim benches/blocks.toml integrator --corner
tt,slow_cold,fast_hot -j 2`, runs `build/sim_int_base3` before and `build/sim_int_new3` after,
schematic) the op and ac figures are unchanged, and the transient figures agree to within the
time step's resolution:

| Figure | tt before / after | slow_cold before / after | fast_hot before / after |
| --- | --- | --- | --- |
| Phase margin, deg | 137.03 / 137.03 | 137.29 / 137.29 | 135.93 / 135.93 |
| Slew fast up, uA | 19.238 / 19.237 | 12.775 / 12.773 | 24.788 / 24.788 |
| Slew fast down, uA | 24.740 / 24.740 | 15.947 / 15.942 | 31.231 / 31.230 |
| Slew slow up / down, uA | 1.841 / 1.846, unchanged | 0.889 / 1.006, unchanged | 2.337 / 2.337, unchanged |
| vctrl at the top, V | 1.273 / 1.273 | 1.239 / 1.239 | 1.287 / 1.287 |
| Windup recovery at the floor, fast, ns | 80.58 / 80.57 | 108.85 / 109.03 | 66.91 / 67.24 |
| Windup recovery at the floor, slow, ns | 1055.7 / 1055.7 | 1463.6 / 1463.7 | 823.7 / 823.7 |

The windup recovery is read from a crossing on the 2 ns step grid, which now lies differently
against the release. With a 1 ns step in both benches (hand replays) the fast figure reads
62.40 ns before and 62.31 ns after at fast_hot, and 125.9 ns and 126.6 ns at slow_cold, while the
step size alone moves it by 4.5 ns and 17 ns.
