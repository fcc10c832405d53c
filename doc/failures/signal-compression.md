# Output compression at maximum gain short of the setpoint plus 3 dB

The compression bench (whole chain, schematic, vctrl 0.2 V, one tone at 2.7 GHz) puts the output 1 dB compression point at -8.1 dBm at tt, -9.6 dBm at slow_cold and -7.4 dBm at fast_hot, against the -7 dBm that would leave 3 dB above the -10 dBm setpoint. A block run with the tail on tap 1 splits the loss at -22 dBm input (about -8.5 dBm out) into 0.5 dB in the tap 1 pair and 0.4 dB in the followers at tt, and 0.8 and 0.35 dB at slow_cold. The pair compresses because its input swing is fixed by the gain, while its linear range scales with VT and with the PTAT tail times RE, so it shrinks at -40 C. The followers swing about 2.2 mA peak into 100 ohm and 0.5 pF at -7 dBm against their 2.4 mA bias.

Three changes inside the signal path were simulated and none moved the point by more than 0.3 dB: followers at Nx = 12 (less loss, the same compression), vcm 70 mV further below vdd at slow_cold (the pair does not saturate at that level), and RL raised from 224 to 250 ohm (-8.4 to -8.1 dBm at tt). Emitter degeneration would have to be paid back with RL or tail current, and RL is already at the headroom the pair has at slow_cold. In the block run, 175 uA of follower bias in place of 150 uA (2.8 mA per follower) gives about 0.4 dB at tt, and 200 uA about 1 dB, but that bias comes from expgen through a mirror already at 16:1, and 2.8 mA per follower would take the supply power at tt from 14.4 to about 15.9 mW, within 0.1 mW of the specification's 16 mW.
