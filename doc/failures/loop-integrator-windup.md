# Integrator windup at the floor of vctrl

While the detector reported a level below the setpoint, the sink held vctrl at ground and nothing stopped the first stage, so x rose to within 20 mV of vdd. When the carrier arrived, x had to fall by about 0.9 V through the 10 pF Miller capacitor before MO took over from the sink, and vctrl only started to rise 0.6 us later in fast mode.

A replica of one MO unit (MR) now feeds a 4 uA sink (MTH). Only the current that MR cannot supply reaches the diode MCD, and a x20 mirror returns it as a sink on x. The clamp holds x where MO carries about 13 uA, and recovery takes 77 ns in fast mode at tt. In normal operation MR carries 8 to 12 uA, so MCD sees a few mV and the clamp draws 0.13 pA at tt and 28 pA at fast_hot. A voltage clamp from x cannot do this, because its current and MO's follow the same exponential in x, so it either leaks at the operating point or holds x far from conduction.
