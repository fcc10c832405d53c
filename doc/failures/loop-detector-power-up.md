# Squaring cells above 1.5 V while the follower bias settles

From the AGC bench's power-up (0.1 us ramp, 100 pF coupling), the squaring cells' Vce reached 1.49 V at slow_cold with 1.71 V and 1.59 V with 1.89 V (schematic, copies of the bench saving the detector's collectors and emitters). The tails, direct mirrors of the detector's bias diode, start as soon as ib_det arrives, while the bases come from PMOS followers whose sources hang on pbias. That node is pulled down from vdd by 10 uA against about 4 pF of gate capacitance, so for about 0.5 us the bases sat near 0.6 V instead of 1.0 V and the tails pulled the emitters down to 30 mV.

A 10 pF MIM capacitor from pbias to ground now holds pbias low while vdd ramps, so the follower sources are on as soon as vdd passes their threshold and the bases are up before the tails start. The same runs read 1.12 V at 1.71 V and 1.22 V at 1.89 V, and no npn13G2 of the detector, expgen, gm_array or buffer passes 1.42 V at tt, slow_cold or fast_hot at either supply end. With 1 nF and a 1 us ramp at slow_cold the cells read 1.04 and 1.06 V and the highest Vce of those blocks is 1.23 V. The capacitor carries no DC current, so the detector's operating point, gain and averaging pole are unchanged.

The capacitor also held pbias through a supply step, so the follower currents collapsed for about
300 ns and the detector's reading moved by up to 4.7 dB. It has been replaced by a 2 Mohm pull-up
on each follower's source, which lifts the bases with vdd while pbias comes down (Detector reading
through a supply step). With the pull-ups, the setpoint cell's middle devices reach 1.41 V at
slow_cold and 1.89 V in the vce bench's power-up run, and 1.32 V at 1.71 V (schematic).
