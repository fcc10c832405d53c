# Pair Vce at power-up while vcm charges the coupling capacitors

The start-up bench (blk_signal_start, schematic, tails and bias ramped with the supply) read a largest pair Vce of 1.89 V at fast_hot and 1.71 V at slow_cold, with 100 pF and a 0.1 us ramp and with 1 nF and a 1 us ramp. vcm charged the driver's coupling capacitors through the 1.1 kohm generator, so the pair bases stayed low while vdd rose, the emitters and tail sinks sat near ground, and the collectors followed vdd.

A first pull-up, a PMOS from vdd to vcm switched on by a comparator between vcm and a reference 0.61 V below vdd, with 50 kohm from its gate to ground, still read 1.84 V at fast_hot in the fast case, because the gate followed vdd through the PMOS gate-source capacitance during the ramp and the device never turned fully on. A MIM capacitor from the gate to ground now holds the gate low while vdd ramps, and the 240-unit PMOS then sources several mA into the coupling capacitors from about 1 V of supply. With 7 pF the bench read 1.37 V at slow_cold, limited by the slow case, where the pull-up let go 0.15 V short of vcm and the rest charged through the resistor generator. The reference now sits 0.52 V below vdd (60 mV under vcm) and the gate capacitor is 12 pF. The comparator lifts the gate to vdd once vcm passes the reference, so the pull-up is off in operation and vcm is set by the resistor generator as before, now 0.2 mA through 2.2 kohm (vcm and the blk_signal figures are unchanged). The bench reads 1.32, 1.22 and 1.18 V at slow_cold, tt and fast_hot.
