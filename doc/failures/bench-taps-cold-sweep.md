# Tail sweep stalled at -40 C

The taps bench swept vctrl with a DC analysis. At -40 C, at slow_cold and fast_hot, ngspice
stopped near vctrl = 0.77 V with "timestep too small" on a tap 1 pair device that carried almost
no current, a known weakness of the kit's self-heating npn13G2 when cold and nearly idle.

The bench now ramps vctrl over 100 us in a transient, which is slow enough to be a DC sweep
(the control path's bandwidth is about 8 MHz) and converges at every corner. The hand-over
voltages agree with the DC sweep within 0.5 mV where both run.
