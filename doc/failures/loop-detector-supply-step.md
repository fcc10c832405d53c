# Detector reading through a supply step

On the detector_supply bench (a fixed 900 MHz level at the setpoint, its common mode riding on
vdd, and a 100 mV supply step in 10 ns), the reading moved by up to 4.3 dB at tt, 2.4 dB at
slow_cold and 4.7 dB at fast_hot for about 300 ns (worst 20 ns average, schematic, nominal). We
saved the base nodes of both cells and found three causes, of which the first was the largest.

- The 10 pF capacitor from pbias to vss, which lifts the bases early at power-up, also held pbias
  through the step. A falling supply cut the follower sources' gate drive by 100 mV, their current
  collapsed, and pbias took about 300 ns to follow through the 10 uA reference. The three setpoint
  followers then recovered at different rates, since the middle one drives the large middle
  devices, and the setpoint cell's outer bases sat up to 24 mV above its middle base.
- The outputs hang from vdd through the load resistors, so their common mode follows the step.
  It reaches fm through about 1.2 pF (the middle devices' base-collector capacitance and the
  neutralizing capacitor, which add for a common-mode step) but fh and fl through only 60 fF.
- In the signal cell, the outer bases take the buffer's common-mode step through the coupling
  capacitors and return with about 19 ns, while the middle base sat on 3.7 kohm and 0.3 pF to vss.

The pbias capacitor is gone, so the follower sources keep their current through a step. At
power-up, a 2 Mohm rhigh pull-up on each follower's source now lifts the bases before pbias
comes down. With 500 kohm pull-ups, fh and fl drew pull-up currents that differed by about
0.2 uA and shifted the balance by 0.13 to 0.33 dB, which 2 Mohm keeps under 0.1 dB. A 1.1 pF
capacitor from dtop to each of fh and fl gives the outer setpoint bases the same common-mode
charge as fm. The middle base's capacitor is now 3.8 pF to vdd, so it follows a supply step
with roughly the outer bases' time constant and step size. A larger capacitor swaps the sign of
the signal cell's error, and 50 um gave the smallest worst case.

| detector_supply, worst 20 ns | tt | slow_cold | fast_hot |
|---|---|---|---|
| before | 4.31 dB | -2.36 dB | 4.68 dB |
| pbias capacitor removed | 4.11 dB | | |
| middle base capacitor to vdd (55 um) | 4.67 dB | | |
| both (55 um) | 2.74 dB | | |
| both, pull-ups and the dtop capacitors | -1.26 dB | 0.72 dB | -1.81 dB |

These come from signoff sim of benches/blocks.toml (before and after, runs sim_dsup_base and
sim_dsup_new) and from plain ngspice runs of the same deck for the steps between (schematic,
nominal). The settled reading moves by 0.004, -0.008 and 0.0002 dB, against 0.073, -0.050 and
0.042 dB before. What remains is about 1 dB for the first 20 ns after the edge, while the outputs'
common mode and the middle bases settle, and 0.2 dB for 100 ns after it.

In the chain the change hardly shows. The agc_slow bench's supply_step_db is 1.07 dB at tt, 1.28
dB at slow_cold and 0.86 dB at fast_hot (signoff sim, schematic, nominal, run
sim_agcslow_new), against 1.07, 1.27 and 0.94 dB before, so the row still misses and what remains
is the gain's own supply dependence in the tail-current generator. On blk_detector the balance
point moves by -0.07 dB at tt, -0.06 dB at slow_cold and -0.09 dB at fast_hot, the gain stays at
5.5, 7.0 and 4.4 mV/dB, the averaging pole is 12, 25 and 11 MHz, and the ripple halves because
the middle base is held harder at RF. At power-up the setpoint cell's middle devices now reach
1.41 V at slow_cold and 1.89 V (vce bench, power-up run, run sim_vce_new), the highest of the
detector and below the 1.5 V limit.
