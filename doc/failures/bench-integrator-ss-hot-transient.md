# Integrator bench without a transient operating point at ss_hot

After the output stage was doubled to 80 uA and the top clamp's tail was mirrored from the
reference diode, the integrator bench at ss, 85 C and 1.71 V still converges its operating point
and its loop gain (139.7 deg), but the operating point of its first slewing transient fails:
dynamic gmin stepping, true gmin stepping (singular at the zero resistor's inner node), source
stepping and the transient operating point all end in NaN, and the bench prints no slew, range
or windup figures there. The same bench on the previous integrator ran whole at ss_hot, and the
other three crossings run whole with the new one.

The bench's nodesets were taken at slow_cold on the previous integrator and are the first
suspect. The cause has not been found, so there is no fix yet, and the case is listed in the
pending list (crossing-integrator).
