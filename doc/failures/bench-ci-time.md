# Shorter and cheaper transient benches

We looked for run time that no figure depends on, by cutting each record back after the run and
measuring it again, and by trying KLU. Only the vce bench had such time. Its burst now lasts 10 ns
instead of 30 ns and its 1 nF power-up 4 us instead of 5 us, and all six of its runs at tt,
slow_cold and fast_hot (1.71 and 1.89 V, schematic, nominal) print the same figures as the
clean-clone CI run of 438aa5b, in about 74 CPU-seconds a run against 110.

The other benches have none to give:

| bench | tried | result |
|---|---|---|
| settle | KLU | the operating point failed at tt ("timestep too small"), as it did for the level bench at fast_hot sample 4 |
| level | KLU | 69 against 78 CPU-seconds at tt, too little to risk the mismatch samples' operating points |
| iip3 | record ending at 120 or 130 ns | the intercept still moves by 0.1 dB between 130 and 140 ns at every corner |
| stability | run ending before 1.6 us | at fast_hot the overshoot reads 2.97 % at 1.2 us and 4.73 % at 1.6 us, because its final level still rises by 0.03 dB over the last 0.4 us |
| vce | shorter power-up with 100 pF | at slow_cold and 1.71 V vctrl comes to rest only at 2.9 us of the 3 us |

The settle bench's slow-mode step needs a longer run, not a shorter one (see the note on the
slow-mode settling time).
