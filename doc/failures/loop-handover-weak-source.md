# Loop that cannot pull vctrl away from a driver left on it

The hand-over bench leaves the user's 10 kohm DAC on vctrl while the loop runs. With the PMOS
output device of the old integrator the loop could source well over 100 uA, so it levelled the
-8 dBm tone against the DAC within its 1.2 us phase at every corner. The ground-referred output
stage sources only the 40 uA of its PTAT-biased PMOS, about 28 uA at -40 C, and at slow_cold the
DAC takes most of it before vctrl reaches the loop's level. The loop phase then ends at
-6.95 dBm, 3 dB above the setpoint (handover bench, schematic, nominal), and the excursion row
was met only because its span was measured against that unlevelled level.

The hand-over bench now prints the loop's level error at the end of its loop phase, and row
handover_levelled holds it within 1 dB. It misses at slow_cold and is listed as pending. The fix
is a larger output source with the NMOS gain device and the floor clamp scaled to match.
