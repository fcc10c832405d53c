# AGC and level runs ended before the level settled

The AGC bench averaged the level over 1.6 to 1.8 us, but at slow_cold the level was still closing
in by about 0.06 dB per 100 ns there (-10.21 dB at 1.8 us). In the level bench, fast_hot sample 7 overshot to -9.4 dB near 0.7 us and was still
falling by about 0.045 dB per 100 ns at 1 us. Both runs gave no figure in the sign-off run, so
the rows they feed were not measured. Neither is a fault of the loop, which settles later.

The AGC run now lasts 2.3 us and the level run 1.3 us. The sign-off run measures 0.28 dB at
slow_cold for the AGC bench and 0.40 dB for fast_hot sample 7 in the level row. The longer runs add
about 1100 CPU-seconds to CI.
