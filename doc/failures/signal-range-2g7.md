# Gain range at 2.7 GHz short at the corners

In blk_signal (schematic) S21 at 2.7 GHz was 13.47, 13.69 and 13.82 dB on tap 1 and -10.22, -10.13 and -10.07 dB on tap 5 at slow_cold, tt and fast_hot. The range between the end taps was 23.7 to 23.9 dB against the ladder's 24.08 dB, and the tap gains spread by about 0.4 dB over the corners, so no single load resistor gave the tap 1 and tap 5 margins together. Moving the collectors of the off pairs to vdd in a copy of the netlist raised tap 1 by 1.3 dB, which showed that their collector-base and substrate capacitance on the load node, and the Miller current they return into the ladder, set the roll-off. With tap 5 on, the Cbc of the tap 1 pair carries the input, 24 dB above the tap 5 signal, straight into the load in quadrature, which holds tap 5 up.

The tap 1 pair now has a 16 fF MIM capacitor from each base to the collector node of its mate, about equal to its Cbc, which cancels that feed-through and added 0.4 dB of range at no cost on tap 1. The tap 5 pair went to Nx = 3 (RE 9.5 ohm), which lowers tap 5 by about 1.5 dB and takes capacitance off the load, and RL went from 211 to 250 ohm. blk_signal now gives 14.54, 14.83 and 15.05 dB on tap 1 and -11.88, -11.42 and -11.02 dB on tap 5 at slow_cold, tt and fast_hot, with S11 at -20.8 dB or lower. Over 10 mismatch samples the tap gains spread with a sigma of about 0.2 dB. The last tap step is now about 7.8 dB wide, and the whole-chain gain bench reads a law error of 0.20 dB at tt and 0.10 dB at fast_hot.
