# Loop benches stopped on a hard start with the usual tolerance

With SPICE's usual relative tolerance (1e-3), a loop bench whose tone is on at full level from the
first instant, while the integrator sits on its rail at maximum gain, stopped on 'timestep too
small' at fast_hot. The windup bench's -4 dBm start stopped at 8 ns in the tap 1 pair, and the
stability bench's -12 dBm start, once it ran at ten steps a carrier period, stopped at 5.6 ns in
the output follower. Both overdrive the chain by 10 to 15 dB while every node is still moving.

The stability and slow-mode benches now start the tone at -20 dBm and raise it to -12 dBm at
0.3 us, which leaves the loop the same time to level before the step. The windup bench keeps
the sign-off's tighter tolerance, for the reason in the note on its recovery.
