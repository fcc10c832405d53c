# Slow-mode settling time set by the run's length

The settle bench measures the slow-mode step against the mean level of its last 100 ns, as it
does for the fast-mode step. In slow mode the level is still closing in at the end of every run,
so that final level, and with it the settling time, follows the run's length rather than the loop.
Cutting the runs of the settle bench (schematic, nominal, this worktree's baseline at tt and
slow_cold and the clean-clone CI run of 438aa5b at fast_hot) back after the step gives:

| corner | record after the slow step | final of the last 100 ns | slow settling time |
|---|---|---|---|
| tt | 3.0 us | -8.57 dBm | 2.47 us |
| tt | 3.9 us (the run) | -9.50 dBm | 2.91 us |
| slow_cold | 5.0 us | -8.51 dBm | 4.29 us |
| slow_cold | 6.0 us (the run) | -9.58 dBm | 5.01 us |
| fast_hot | 2.0 us | -8.39 dBm | 1.59 us |
| fast_hot | 2.9 us (the run) | -9.44 dBm | 1.98 us |

At the end of each run the level still falls by 0.07 to 0.08 dB per 100 ns. An exponential fitted
over the last microsecond (the fit the agc_slow bench uses) gives a final of -10.04 dBm at tt,
steady within 0.02 dB between 3.6 and 3.9 us, and a settling time of 3.29 us, so a speed ratio of
10.1 where the row reads 8.88. At slow_cold the same fit gives -10.36 dBm and 5.67 us (ratio about
10.1 against 8.88), and at fast_hot it has not converged within the run (-9.76 to -9.89 dBm
between 2.4 and 2.9 us). The speed ratio row therefore reads about 1.2 low at tt and slow_cold,
though both corners stay inside the row's limits, and a run shorter than now would read a still
smaller ratio.

The slow-mode final level is now the exponential fitted over the run's last microsecond, and the
fast_hot run is as long as the tt run (3.9 us after the slow step), so the fit stands still there
too. With the 80 uA output stage the settle bench then gives slow settling times of 3.30 us at tt
and 2.37 us at fast_hot, and speed ratios of 8.99 and 9.91 (schematic, nominal). Cutting those two
records back to 3.6 us after the step moves the settling times by less than 1 %.
