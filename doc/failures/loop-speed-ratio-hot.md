# Fast mode ringing at fast_hot

The slow-to-fast settling ratio on transistors was 10.1 at tt and 9.6 at slow_cold but 4.1 at
fast_hot. The tail switches 10:1 and the pair is undegenerated, so slew and gm both scale by ten,
and slow mode did follow its tail current. Fast mode at fast_hot rang, with 1.3 dB of overshoot,
and took as long as at slow_cold. With the new NMOS output stage it was worse: 0.646 us with
1.63 dB of overshoot and a ratio of 3.35 (settle bench, schematic, nominal).

The zero resistor in series with the Miller capacitor had been sized for the PMOS output device,
whose gm was about three times that of the NMOS. With 1/gm of MN near 2.7 kohm, the 17 um rppd
left the left-half-plane zero near 6.6 MHz, too high to help the fast loop. At 27.3 um the zero
sits near 3.5 MHz. The settle bench then gives 0.327, 0.564 and 0.234 us in fast mode, 2.91, 5.01
and 1.98 us in slow mode, and ratios of 8.89, 8.88 and 8.45 at tt, slow_cold and fast_hot, with
fast-mode overshoot of 0.08, 0.02 and 0.84 dB (schematic, nominal). The ratio sits below ten
because the fast loop's fixed delays do not scale with the tail, so a tail ratio of about 11:1
would centre it.

Doubling the output source and MN to 80 uA, so that the loop can outpull a driver left on vctrl,
raised MN's gm and moved the zero down to about 2.8 MHz with the same resistor. Fast mode became
better damped and slower at tt: 0.366 us with 0.01 dB of overshoot, 2.89 us in slow mode, and a
ratio of 7.90 against at least 8. At slow_cold the ratio is 8.66 (0.574 and 4.97 us) and at
fast_hot 8.25 (0.239 and 1.97 us, with 0.17 dB of fast-mode overshoot against 0.84 dB before)
(settle bench, schematic, nominal). A fast tail of 22 uA (ratio 11:1), with the top clamp's
mirror raised to x13 so that it still beats the tail, kept the integrator bench's margin at 136
deg at all three corners, but its settle run has not been finished, so the change is not in the
schematic. A shorter zero resistor (about 22 um) that puts the zero back near 3.5 MHz is the
other candidate.

Those slow-mode times were read against the mean of each run's last 100 ns, while the slow level
was still closing in, so they came out short by an amount that followed the run's length. Against
the fitted final level the same circuit gives 3.30 us in slow mode at tt and 2.37 us at fast_hot,
ratios of 8.99 and 9.91, inside the row's 8 to 12, so neither candidate was needed.
