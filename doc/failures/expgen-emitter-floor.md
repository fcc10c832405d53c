# Shared emitter fell below its sink's compliance

In the first version of the level loop the emitter sensor was narrower than the end sensors, which holds ve lower, not higher, than the chain ends. At slow_cold and mid-range ve sat at 0.08 V and the emitter sink lost 11% of the tail sum.

The emitter sensor is now 40 times wider than each end sensor, so ve sits about 0.1 V above the end floor, vr was raised to 0.25 V, and the emitter sink and its diode are four times wider so they stay saturated from about 0.1 V.
