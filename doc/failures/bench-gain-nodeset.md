# Gain operating points from a neighbour's solution

Every operating point of the gain bench still costs 284 to 733 Newton iterations, because each AC
analysis in ngspice 45 starts its operating point from the junction guesses and never from the
solution before it. We tried three ways of giving it a start near the answer, in plain ngspice
runs of the bench's deck at tt on the schematic, against the bench as it is (19352 iterations and
30.5 CPU-seconds for its 43 points). The machine's load varied between these runs, so the
iteration counts are the firmer measure.

With a nodeset on every node of the chain, taken from the operating point at vctrl = 0.7 V and
direct Newton allowed again, the points from 0.64 to 0.96 V converged in 15 to 20 iterations
each. Every other point failed direct Newton and fell back to gmin stepping, so the run took 15498
iterations but 45.8 CPU-seconds, and lowering the first iteration limit (itl1) to 40 changed
neither. The same nodesets with gmin stepping kept (noopiter) took 19449 iterations and 42.7
CPU-seconds. The gain itself agreed with the bench to 5e-8 dB in both runs.

Nodesets only on the 519 nodes that move by less than 50 mV between vctrl = 0.2 and 1.2 V made
things worse (23952 iterations, 181 CPU-seconds), because the tail nodes, the interpolator
collectors and the self-heating nodes of the gm pairs, which follow vctrl, were then far off.
Source stepping instead of gmin stepping (gminsteps = 0) failed at the first point. Other factors of
gmin stepping gave no steady gain: 1.5, 1.7, 2.5 and 4 took 16524, 23821, 20543 and 23132
iterations. The 15 % that 1.5 saves at tt is no firmer than the 23 % that 1.7 loses, and a new
factor would first have to converge at every point of the 93 runs, as 2 does.

A nodeset file holds one set of values for the whole run, and ngspice has no command that changes
nodesets without parsing the circuit again, which would also draw the mismatch samples afresh. The
bench therefore keeps gmin stepping in factors of 2 from the junction start.

An operating point by pseudo-transient (ngspice's `optran 1 0 0 50n 20u 0` ahead of the sweep,
in a plain ngspice run of the bench's deck at tt) failed as well: the first point ended with
"timestep too small" after about 35000 Newton iterations, against 359 by gmin stepping.
