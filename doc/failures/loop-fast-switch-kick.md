# Level kick when fast falls

Switching the fast tail moved vctrl by about 25 mV and the level by 0.6 dB, which slow mode then takes microseconds to remove. We first took the kick for the switch's channel charge and moved the switch to the gate of the fast tail source, so no channel charge reaches the tail node. The agc_slow bench still gave a step of 0.65 dB (tt, schematic). The kick comes from the mirror load instead: with the tail cut from 20 to 2 uA, the diode node mir rises by its change in VSG, and the charge on the large mirror gates reaches x through MLX while the diode settles.

Four fifths of each mirror device are now switched off at their sources in slow mode, so the mirror runs at the same current density in both modes and mir hardly moves. The same bench gives 0.41 dB (tt, schematic), and the fast-mode slew and phase margin of the integrator bench are unchanged. The remaining step is still above what we aimed for.
