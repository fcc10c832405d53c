# Hand-over kick when the vctrl driver lets go

The loop benches start in manual mode with vctrl held through 100 ohm and let go as agc_en
rises. With a PMOS output device on x against a 40 uA NMOS sink, the source turned on at once
while the sink's gate was still charging from ibias, so vctrl jumped from 0.53 to 0.72 V within
8 ns and the level dipped 2.0 dB at tt. The hand-over bench did not see it, because its 10 kohm
driver stays on vctrl.

A first version of the ground-referred output stage switched both halves at their sources. The
NMOS switch on agc_en closed a few nanoseconds before the PMOS switch on enn, and MP's current
took about 10 ns to come up, because the step on its source reached its gate through the gate
capacitance. vctrl fell by 155 mV and came back within 10 ns. Both devices now run at all times,
and agc_en only steers their drains between vctrl and a rail, so no current has to start at the
edge.

The pair's tail was still opened in manual mode. At the edge the tail current started in both
halves, but the mirror's large gates took tens of nanoseconds to charge, so x was pulled down
until the mirror caught up and vctrl climbed by 45 mV over 70 ns. At fast_hot the level then fell
1.29 dB below the span (settle bench, schematic, nominal). In manual mode the tail now runs
through a dummy pair whose bases both sit on detp and whose collectors are on mir and x, so the
mirror stays at its operating point, and agc_en moves the tail from the dummies to the pair.
The settle bench's start now gives 0.39, 0.14 and 0.20 dB at tt, slow_cold and fast_hot
(handover_db, schematic, nominal).
