# Squaring cell held off by its own bias current

The first signal cell took its input from a resistive divider (output, 4 kohm, base, 4 kohm, centre tap) and lifted the common mode with a resistor from vdd to the centre tap. The lifting current flowed through the inner resistors, so the pair bases sat 0.2 V below the middle device's base. The middle device took the whole tail, and the detector output moved by 0.05 mV between 0.05 and 0.2 V rms.

The signal now reaches the cell through MIM capacitors, and all three bases are biased from one follower through rppd resistors that carry only base current. Each resistor is scaled to the base current of the devices it feeds, so the drops match.
