# Steering pair lost its clamp at low vctrl

The vctrl split is a degenerated PMOS pair whose drains feed NMOS diodes. With the divided vctrl near 0.06 V, the pair's source sat below its drain diode, so the vctrl side could not carry the tail current. The current went through the reference side instead, and tail 1 held only 53% of the sum at vctrl 0.1 V.

A 2 uA source from the constant PMOS line now lifts the divided vctrl by 0.12 V, and the drain diodes are wide (80 um by 2 um) to keep their VGS low. Tail 1 now holds 91% of the sum at 0.1 V at the typical corner.
