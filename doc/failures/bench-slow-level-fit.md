# Slow-mode level read while it was still moving

The agc_slow bench took the slow-mode level as the mean of its final 200 ns, 2.6 us after fast
went low. The slow loop closes in with a time constant of 1.0 to 1.7 us, so the level was still
moving there, and an exponential fitted to the record put the final value about 0.08 dB past the
mean (slow_cold: -10.21 dBm read, -10.29 dBm fitted).

The level is now the final value of an exponential fitted over the microsecond before the
supply step, so the run no longer has to wait for the loop. A level that still moves along a
straight line has no final value inside twenty windows and is refused. The mean of the final
200 ns and its drift are still printed beside it.
