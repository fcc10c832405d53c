# Level over mismatch with larger setpoint followers and a 48-unit pair

The third attempt at the level spread began by measuring where it comes from. The balance bench
(detector and integrator, behavioural gain stage, fast_hot, schematic, relative tolerance 1e-3)
was run over seeds 1 to 12 with the mismatch of one device group at a time, and the spread over
the seeds taken for each group:

| mismatch on | sigma (dB) |
|---|---|
| every device | 0.45 |
| detector MOS (setpoint followers, their current sources, tails) | 0.28 |
| integrator transistors | 0.17 |
| detector npn13G2 (both squaring cells) | 0.14 |
| integrator npn13G2 alone | 0.11 |
| detector resistors and capacitors | 0.04 |
| integrator MOS alone | 0.02 |

The setpoint cell takes its outer and middle bases from three separate PMOS followers, so any
difference between the outer followers' mean and the middle one is a common-mode offset of the
cell. Through the cell's cosh law that offset moves the level by about 0.2 dB per mV at 85 C,
while the signal cell's bases all hang from one follower and see no such offset.

The followers were taken from 20/4 um to 40/8 um, their current sources from 40/4 um to 80/8 um, and
the integrator pair from 24 to 48 units a side. On the balance bench the spread fell from 0.45
to 0.27 dB sigma over the same seeds (0.43 with the followers alone and 0.40 with their current
sources too; the 0.27 dB is over ten seeds, as two did not converge). On the whole chain (level bench,
schematic, 10 samples a corner) the worst level was 1.12 dB at fast_hot sample 1 against 1.26
dB with the present design, 0.83 dB at tt and 0.49 dB at slow_cold, with sigma 0.49, 0.39 and 0.25 dB, so the row
still missed at fast_hot.

The larger devices also cost the loop. On the nominal loop benches at the three corners
(schematic), the hand-over excursion at fast_hot rose from 0.88 to 1.11 dB, over its 1 dB
limit, and at slow_cold the AGC bench's level still drifted by 0.10 dB over its final 200 ns. The
balance bench's operating point stopped converging at seeds 2 and 8 with the 48-unit pair. The
change was therefore taken back, and the level row stays pending with its best figure of
1.12 dB from this attempt.

The spread that remains has three comparable parts, the setpoint followers, the integrator pair
and the squaring cells, so a further factor of two needs about four times the matched area in
all three, and the loop must be re-timed around the extra capacitance. A setpoint cell whose
outer bases are set about the middle base by one string, so that their common mode cannot move
against it, would remove the largest part.
