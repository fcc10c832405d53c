# Gain bench operating points at fast_hot

The gain bench solves a fresh operating point at each of its 51 control voltages, because an AC
analysis in ngspice always starts from the junction guesses. Direct Newton never converges on the
whole chain from there. With the default fall-back (direct Newton, then gmin stepping in factors of
10), fast_hot samples 13 and 23 failed at 1.08 V and 0.80 V. The npn self-heating node returned NaN
during the gmin steps, source stepping failed too, and the transient operating point ran until the
30-minute limit, so the law and the gain rows over mismatch were not measured.

The bench now goes straight to gmin stepping and steps gmin by a factor of 2. A factor of 3 was
tried first and stalled at fast_hot sample 5 (0.78 V), and node damping stalled at ten runs of the
three corners, so the factor was chosen by running every operating point of the 30 samples at
tt, slow_cold and fast_hot. All 4743 converge, and the 93 runs take 69 CPU-minutes against 169 in
the failed CI run, two of whose runs hung for 30 minutes each. A DC sweep of vctrl would follow the solution from point to point in a few iterations,
but ngspice cannot start an AC analysis from it.
