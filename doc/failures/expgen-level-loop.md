# Chain level loop oscillated after start-up

The loop that holds the lowest of ve, n1 and n5 at vr had 5 kohm source degeneration and only wire capacitance on the chain. Its crossover sat near the poles of the follower gates, and the block started with a limit cycle near 0.4 MHz, ve swinging between 0.08 and 0.38 V and the tail sum by 10%. The supply-ramp bench never settled.

The degeneration is now 30 kohm and each chain end carries MIM capacitance, which makes the chain the dominant pole. The end caps were first 1 pF, which made start-up slow (see the note on the slow start-up). They are now 0.34 pF, and the supply-ramp bench settles in 0.12 us at slow_cold with no ringing.
