# Chain level loop oscillated after start-up

The loop that holds the lowest of ve, n1 and n5 at vr had 5 kohm source degeneration and only wire capacitance on the chain. Its crossover sat near the poles of the follower gates, and the block started with a limit cycle near 0.4 MHz, ve swinging between 0.08 and 0.38 V and the tail sum by 10%. The supply-ramp bench never settled.

The degeneration is now 30 kohm and each chain end carries 1 pF of MIM, which makes the chain the dominant pole at a few MHz. The same bench settles in 0.6 us at tt and 1.7 us at slow_cold.
