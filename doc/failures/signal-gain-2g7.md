# Signal path short of gain at 2.7 GHz

With Nx = 6 on the pairs and followers and RL = 185 ohm, S21 at 2.7 GHz on tap 1 was 12.6 dB at tt and 12.0 dB at slow_cold, against at least 13 and 12.5 dB. The on pair delivered 35.5 mS rather than the 39 mS of the gm/(1 + gm RE) budget, which the gain puts at about 3 ohm of emitter-side resistance beyond RE. The followers lost 2.7 dB and the load pole 0.7 dB.

We moved the pairs and followers to Nx = 8 and raised RL to 211 ohm. S21 on tap 1 is now 13.7, 13.0 and 14.3 dB at tt, slow_cold and fast_hot. The cost is that tap 5 rises to -9.6 dB at fast_hot, and S11 there rises from -20.6 to -18.3 dB.
