# Level over mismatch at 85 C

With 30 mismatch samples at each corner, the balance bench levels two samples at fast_hot more
than 1 dB low (worst -1.13 dB), while tt and slow_cold stay inside. The squaring cells' gain goes
as I/VT^2 with a PTAT bias, so it falls as 1/T (3.4 mV/dB at 85 C against 4.75 mV/dB at 27 C),
while the offsets of the cells and the integrator pair stay nearly constant in volts.

A first attempt doubled the integrator pair to 24 units a side. The worst sample moved to
-0.99 dB, but the spread barely changed (0.53 dB sigma) and the integrator bench's operating
point stopped converging at slow_cold, so the change was taken back. The fix we expect to work is
a detector bias that rises faster than PTAT, which holds its gain per dB flat over temperature.
