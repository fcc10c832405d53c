# Level over mismatch with the setpoint bases on one string

The fourth attempt at the level spread went after the setpoint followers' share. With three
followers, any difference between the outer followers' mean and the middle one is a common-mode
offset of the setpoint cell, which moves the level by about 0.2 dB per mV at 85 C. We hung all
three setpoint bases on one rppd string instead, with taps at 0.95, 0.5 and 0.05 of its span, and
drove its ends from two matched PMOS followers, one with its gate on vset and one with its gate on
vss. The middle base is then the string's midpoint, so follower mismatch only scales the span
(about 0.12 dB per mV of follower offset, against about 0.28 dB for the three followers). Each
variant was screened with the detector_supply bench (plain ngspice runs of its deck, schematic,
nominal), whose reading before the step gives the level at which the detector balances.

| string | followers | sources | balance shift, tt | slow_cold | fast_hot | supply step, worst |
|---|---|---|---|---|---|---|
| 100 kohm | 20/4 um | 10 uA | +1.8 dB | | | |
| 200 kohm | 80/4 um | 10 uA | +0.61 dB | | | |
| 200 kohm | 160/2 um | 20 uA | +0.16 dB | | | 4.4 dB at tt |
| 300 kohm | 40/4 um | 20 uA | +0.51 dB | +0.45 dB | +0.65 dB | 5.5, 2.8 and 5.9 dB |

A positive shift means that the detector balances at a lower output level. The supply figures are
the bench's worst_db, with pbias and the signal cell's middle base already treated as in the
supply fix below; the detector as it was gives 4.3, 2.4 and 4.7 dB.

The string current (span over resistance) leaves the top follower and enters the bottom one, so
their source-gate voltages differ by twice that current over their transconductance, and the span
shrinks by 2 to 20 %. A tap correction would hold only at one corner, since the shift spreads by
0.2 dB over the three. The wide followers that make the shift small also lower their source-gate
voltage, so the bases sat at 0.81 V and the setpoint tail's drain at 0.25 V, at the edge of
saturation. The midpoint tap's impedance (a quarter of the string, 50 to 75 kohm) also carries the
middle devices' base current of about 25 nA, 1.2 to 1.9 mV of common-mode offset that moves with
beta, and it takes the outputs' common mode through the middle devices' base-collector capacitance
and the 0.6 pF neutralizing capacitor. A supply step moves that common mode by 100 mV, and the
high-impedance tap made the detector's supply error worse than with the followers (5.5 dB against
4.3 dB at tt). The string was therefore not carried to the level bench.

What we kept from this work is the detector's supply fix described in the failure note Detector
reading through a supply step, which leaves the setpoint followers as they were. The level
bench on that design (schematic, 10 samples a corner, signoff sim run sim_level10) gives the figures of this attempt:

| corner | mean | sigma | lowest | highest | outside 1 dB |
|---|---|---|---|---|---|
| tt | 0.11 dB | 0.56 dB | -0.71 dB | 1.14 dB | sample 8 |
| slow_cold | -0.13 dB | 0.44 dB | -0.78 dB | 0.78 dB | none |
| fast_hot | 0.23 dB | 0.69 dB | -0.77 dB | 1.47 dB | samples 8 (1.47 dB) and 3 (1.04 dB) |

The row's figure over the 30 runs is 1.47 dB at fast_hot sample 8, against 1.80 dB in the
clean-clone CI run of 7ef8f6a, where four samples missed. The new devices take their own
mismatch draws, which may shift those of the devices after them, so the samples need not be the
same as before and only the spread compares fairly. Over the same ten seeds, the unchanged design
gave a mean of 0.20 dB and a sigma of 0.54 dB at tt (level bench, schematic), so the supply fix
leaves the spread as it was.

A string that does not load its followers needs its current supplied from elsewhere, for example
a third matched source that feeds the top of the string with the nominal string current, and a
low-impedance middle tap needs a buffer whose offset is common to all three bases. Neither fits
the detector's present power and area, so the row stays pending.
