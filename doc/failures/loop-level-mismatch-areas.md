# Level over mismatch with doubled cells and a 24-unit pair

The second attempt at the level spread at 85 C doubled both squaring cells (sixteen outer and thirty-two middle units a side), doubled the integrator pair to 24 units a side, gave the setpoint followers and the cell tails four times their gate area, and moved the detector loads to rsil, whose temperature coefficient lifts the detector gain at fast_hot from 3.4 to 4.4 mV/dB. From the kit's 10 % spread per instance we expected about 0.3 dB sigma. The balance bench at fast_hot (schematic) gave 0.68, 0.13, -0.74, 0.03, 0.88, 0.34, -0.40 and 0.62 dB for its first eight samples, which is no better than before, so the run was stopped there.

Switching the mismatch off per device group showed where the spread comes from. In sample 5 the integrator's transistors alone give +0.41 dB and the detector's +0.28 dB, which fits the expected spread. In sample 3 the integrator's transistors give -0.05 dB, while the detector block bench with every mismatch library on gives -0.79 dB for the same seed, against 0.14 dB sigma over six seeds with transistor mismatch alone. Leaving out the resistor mismatch library brings sample 3 back to the nominal level, but the detector loads, the common-mode resistor and the setpoint taps each move it by less than 0.3 mV. The cause is not isolated yet, so the row still misses at fast_hot.

That attribution does not hold. The kit draws no random number for a device whose mismatch is
switched off (mm_ok=0), and leaving out a whole library skips its draws too, so every device
after it in the netlist takes a different draw under the same seed. A run with one group switched
off is therefore another sample, not a part of the first one. Two identical rppd resistors in the
same run showed this: setting mm_ok=0 on the first gave the second the value the first had drawn
before. A fair split needs the spread over many seeds for each group, and that has not been run.
For scale, the kit's resistor mismatch is 0.4 % sigma for the 0.5 by 48 um base resistors,
0.09 % for the rsil loads and 0.2 % for the 216 um setpoint taps (40 copies each, tt).
