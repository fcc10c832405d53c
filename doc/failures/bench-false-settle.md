# Settling time read as zero when the loop never levelled

At slow_cold the first settle runs reported a settling time of 0 us and an overshoot of 0.01 dB,
which looked like a pass. The integrator had started wound up on its rail from the operating point
and never moved, so the output sat still at -5.9 dBm and never left the band around its own final
value. The stability bench, in turn, measured its level over a 1.9 GHz window on a 900 MHz carrier
and read the carrier's ripple as overshoot.

The post script now refuses a settle or stability record whose final level is more than 1 dB from
the setpoint, and every loop deck writes its carrier frequency as a column that the level
measurement reads, so the two cannot disagree. The overshoot is now taken from the largest
excursion after the step, not from the level at the step, which in a levelling loop is the final
value itself.
