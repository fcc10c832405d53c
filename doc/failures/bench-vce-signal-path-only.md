# Vce rows that read only the signal path

The Vce rows of the loop and power-up runs (vce_settle, vce_power_up, vce_slow_ramp and vce_windup)
took their figure from a fixed list of the gm pairs and followers, and vce_slow_ramp ran on the
signal-path block bench, whose tails and bias are behavioural sources. They read 1.39 V at worst.
The control loop's own devices were never looked at. Read from the same agc power-up (agc bench in
signoff sim, schematic, nominal), the integrator's top-clamp reference XQCB reaches 1.68 V at
slow_cold, 1.79 V at tt and 1.72 V at fast_hot just after agc_en rises, and the detector's squaring
cells 1.50 V at slow_cold. The vce bench, which did read every device, held the supply steady and
saw none of it.

Every Vce figure is now the highest over every npn13G2 in the run's own netlist, read from a binary
raw record of their collector and emitter nets. `make netlist` writes the `.save` list of those nets
from the leaf netlists (build/netlist/npn_nets.inc, and npn_record.inc, which also writes npn.raw
after a deck's analyses), so a device added to a cell is saved as soon as the cell is netlisted. A
post fails when its record lacks the nets of any device in the netlist. The vce bench also wrote
every node of the chain in ASCII, 177 MB a run, and now writes about 1.2 MB.

The two power-up cases moved into the vce bench on the whole chain, with agc_en following the supply
and the loop closed, at 1.71 and 1.89 V at every corner. In signoff sim of the vce bench (schematic,
nominal) at -40 C and 1.89 V, slow_cold process, XQCB reaches 1.88 V with 100 pF and a 0.1 us ramp
and 1.59 V with 1 nF and a 1 us ramp, and the squaring cells 1.60 and 1.56 V. These are faults of
the integrator and the detector, and the rows now show them.
