# Detector pole lost to a steeper load

To shrink the integrator pair's share of the level spread, the detector loads were changed from 7.2 kohm of rppd to 14.4 kohm of rsil, with the squaring cells doubled to sixteen outer and thirty-two middle units a side. The gain rose to 10.1 mV/dB at tt, 7.9 at fast_hot and 12.8 at slow_cold (blk_detector, schematic), but the averaging pole measured by the same bench fell from 16 MHz to 6.3 MHz at tt and fast_hot. The 0.54 pF load capacitors were no longer the main load: the doubled cells put about 1 pF of collector and neutralization capacitance on each output, so the load time constant grew with the resistor. With slow_cold's crossover near 3 MHz at that gain, the pole would have sat only about three times above it.

The loads are now 8.4 kohm of rsil without separate capacitors, which gives 5.6 mV/dB at tt, 4.4 at fast_hot and 7.1 at slow_cold and a pole of 11 MHz at tt and fast_hot and 25 MHz at slow_cold. The rsil's temperature coefficient keeps most of the gain at 85 C, and the rest of the spread is taken by larger matched areas.
