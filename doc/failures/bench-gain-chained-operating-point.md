# Gain operating points chained from the one before

An AC analysis in ngspice leaves its own small-signal solution in the vector that the next
operating point starts from, so each point of the gain sweep starts far from its answer. We tried
an operating point before each AC analysis instead, with direct Newton allowed, so that each one
started from the solution of the point before, 20 mV away (plain ngspice runs of the gain deck at
tt, schematic, nominal, vctrl from 0.2 to 1.2 V). It took 27797 Newton iterations for 51 points,
545 a point, against 450 a point for the bench as it is: direct Newton still failed at every
point and fell back to gmin stepping, which starts from zero again. The reason is the junction
start itself. Every analysis begins by setting each of the 286 npn13G2 to the model's critical
junction voltage and its self-heating node to ambient, whatever the starting vector holds, so a
good start on the nodes alone does not help; only nodesets, which clamp the nodes during those
first iterations, do (see the note on gain operating points from a neighbour's solution).

Two solver settings did nothing for the cost. Device bypass (`bypass=1`) left the level bench's
38438 iterations and 93 CPU-seconds at tt unchanged to the last digit, since neither the kit's
VBIC npn13G2 nor its PSP MOS devices skip an evaluation. SPICE3's fixed gmin stepping
(`gminsteps=10 gminfactor=10`, and 20 steps of 3.16) failed at the first point and fell through
to source stepping and a transient operating point, 35800 iterations for one point.

A profile of the level bench at tt shows where a whole-chain run spends its time: 70 % in the
device models (PSP about 22 %, the VBIC npn13G2 and their self-heating about 50 % with the power
functions of its temperature update), 17 % in the LU factor and 6 % in the solve. A whole-chain
iteration costs 1.6 ms (gain bench, no integrator) to 2.4 ms (level bench), and the loop benches
need about 3.8 iterations a time step at ten steps a carrier period. None of this is numerical
waste that a solver option removes, so the CI time is set by how many whole-chain runs the
sign-off makes.
