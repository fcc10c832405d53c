# Detector step with a slow tail from the setpoint followers

With sixteen Nx=10 middle devices in each squaring cell, a level step moved the outputs by about 30 mV, and the base-collector capacitance of the setpoint cell's middle devices (about 300 fF) kicked fm down by 14 mV. The follower's gate sat on a 1 Mohm string, so the gate followed its source and held the error for about 70 ns. The detector's step response reached 63 % only after 10 ns and crept for another 100 ns, and the balance loop rang instead of settling.

Each base node that a collector swing reaches now has a MIM capacitor of the same size to the opposite output, so the differential swing cancels. The string is 250 kohm, and the signal cell's follower has its gate on vss, so its base-current steps no longer reach the setpoint string. The remaining tail is about a quarter of the step with a time constant near 20 ns.
