# Power bench without an operating point

The power bench held agc_en high from the start and began from an operating point. With the vcm
loop and the ground-referred integrator output stage together, no operating point of the closed
loop converged at tt, neither by direct Newton nor by gmin stepping in factors of 2, and ngspice
fell through to a transient operating point that stopped with 'timestep too small'.

The bench now ramps the supply from zero in 0.1 us with agc_en rising at the ramp's end, as the
AGC bench does, and averages the supply power over the last 0.5 us of a 3 us run, once vctrl is
at its floor. It also prints how far vctrl moved between the last two half-microseconds. At tt it
reads 14.70 mW with vctrl at 81 mV, moving by 0.06 mV (power bench in signoff sim, schematic).
