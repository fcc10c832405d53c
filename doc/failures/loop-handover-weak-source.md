# Loop that cannot pull vctrl away from a driver left on it

The hand-over bench leaves the user's 10 kohm DAC on vctrl while the loop runs. With the PMOS
output device of the old integrator the loop could source well over 100 uA, so it levelled the
-8 dBm tone against the DAC within its 1.2 us phase at every corner. The ground-referred output
stage sources only the 40 uA of its PTAT-biased PMOS, about 28 uA at -40 C, and at slow_cold the
DAC takes most of it before vctrl reaches the loop's level. The loop phase then ends at
-6.95 dBm, 3 dB above the setpoint (handover bench, schematic, nominal), and the excursion row
was met only because its span was measured against that unlevelled level.

The hand-over bench now prints the loop's level error at the end of its loop phase, and row
handover_levelled holds it within 1 dB.

The output source is now eight MP units (80 uA PTAT, about 56 uA at -40 C), and the gain device
MN has eight units to match, so MN runs at the same current density and x at the same VGS. The
floor clamp's replica MNT stays one MN unit against three MP units, so its threshold scales with
MN to 240 uA, and the park replica still sets x where MN carries what MP sources. The loop phase
now ends 0.26 dB below the setpoint at slow_cold, 0.12 dB at tt and 0.05 dB at fast_hot, and the
excursion over both hand-overs is 0.49, 0.016 and 0.044 dB (handover bench, schematic, nominal).
