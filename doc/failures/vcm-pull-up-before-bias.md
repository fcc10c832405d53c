# Follower Vce when the bias starts after vcm is up

The whole chain from the 0.1 us supply ramp of the AGC bench (schematic, largest Vce of every pair and follower saved from the same run) now reads 1.21, 1.11 and 1.00 V on the pairs at slow_cold, tt and fast_hot, against 1.71, 1.72 and 1.79 V with the resistor generator alone. The followers now read 1.55, 1.52 and 1.47 V, against 1.15, 1.17 and 1.19 V.

The pull-up is on by default, and its comparator and reference take their current from expgen, which at slow_cold starts about 130 ns after the ramp ends, so vcm follows vdd to 1.70 V until then. When the bias arrives, its currents overshoot (the reference node falls to 0.09 V for a few ns). With vcm up, the tails now carry that pulse, the load nodes fall to 1.12 V, and the followers, sinking their own pulse, drop their emitters to 0.2 V. Before the change the tails were starved by the low vcm at that moment, which is why the pairs, not the followers, took the high Vce. The follower excursion follows the load-node drop, so a bias-free threshold for the pull-up would not remove it on its own. The fix still open is a start-up of the expgen mirrors that does not overshoot. The block start-up bench does not show this, because its stand-in bias follows the supply.
