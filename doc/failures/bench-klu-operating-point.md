# KLU lost operating points that SPICE's own solver found

To bring CI nearer its CPU budget, the loop benches and the gain bench were switched to the KLU
solver (`.option klu`). On transient runs KLU took 0.7 of the time of SPICE's own sparse solver,
and on the gain bench 0.8, with S21 agreeing within 1e-8 dB at fast_hot.

Its operating points were less robust. The gain bench at fast_hot over 30 samples failed 22 of its
1581 operating points, even in gmin steps of 2. The level bench failed at fast_hot sample 4. The
compression bench failed at tt, its first run. With the sparse solver all of these converge.

KLU is now kept to the AGC bench, which starts from zero (`uic`) and so has no operating point to
find. The other benches use the sparse solver.
