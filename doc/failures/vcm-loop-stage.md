# vcm as a low-impedance stage

The resistor generator (2.2 kohm from vdd with a PTAT sink) left vcm on a high impedance, so the driver's coupling capacitors charged through it with a time constant of microseconds (about 4 us with 1 nF) once the comparator pull-up had let go 60 mV short. vcm is now held by a loop: an rppd resistor and a 20-unit PTAT sink, copies of the old generator, set vref, a current-mirror OTA compares vcm with vref, and its output drives a 100:1 PMOS mirror (MPS) into vcm against a PMOS follower (MF) whose gate sits one |VGS| below vref on a replica (MR).

The first loop was a plain two-stage amplifier, a 5T OTA with a high-impedance output on the MPS gate. With the coupling capacitors on vcm the output node is an integrator too, so the loop gain fell at 40 dB per decade through its crossover and the margin was about 30 deg with 100 pF and 16 deg with 1 nF. The OTA output is now a diode (MPD), so the gate pole sits near 10 MHz, and the follower MF makes vcm resistive to about 1/gm. The loop gain from vref is then single-pole below crossover, and the vcm_loop bench reads 71 deg with 100 pF and over 110 deg with 1 nF at tt, slow_cold and fast_hot (schematic, nominal).

The linear stage alone could not follow a supply ramp. At most it sources 100 times its 21 uA tail, and during a 0.1 us ramp the MPS gate followed vdd through its own gate capacitance, so the signal_start bench read pair Vce of 1.67 to 1.80 V. A separate 1200 um PMOS (MPB) now charges the coupling capacitors. Its gate is the NOR of two flags: h, lifted by 2 pF from vdd while vdd ramps and by a weak pull-up until the bias arrives, and x, which rises once the OTA gives MPD half its tail, that is once vcm lags vref by about 30 mV. A 12 pF capacitor holds the gate low against MPB's own gate capacitance while vdd ramps. In operation both flags are low and MPB is off.

The level of vref is the old generator's, with the pair base currents that used to flow through the resistor replaced by a resistor 2 % longer. With the class-A bias of MPS trimmed so that MF carries its ten units of MR, vcm in the gain bench's chain at vctrl 0.7 V is within 1.4 mV of the old level at tt and slow_cold and 3.6 mV low at fast_hot. The stage draws about 70 uA more than the generator it replaces.
