# Windup recovery moved with the simulator's tolerance

To save CPU, the windup bench was run with SPICE's usual relative tolerance (1e-3) and ten steps
a carrier period instead of the sign-off's 1e-4. At fast_hot its figures held (release 0.667 us
against 0.678, recovery 0.822 us against 0.811). At slow_cold the recovery from the top clamp
came out at 0.944 us, where the sign-off run had measured at most 0.822 us at every corner. There
the output crawls up to the edge of the 1 dB band, so a small error in the slope moves the
crossing a long way, and the looser run was not accurate enough for this row.

The windup bench keeps 1e-4 and now holds only the clamp: the tone starts at -20 dBm, rises to
+2 dBm at 0.3 us and falls by 16 dB at 1.6 us, so the run is 2.8 us instead of 4.1. With the
tighter tolerance this start gives a recovery of 0.822 us at slow_cold, as the sign-off run did. The release
after a 16 dB fall from a levelled loop, a stretch row, is judged in the settle bench instead,
after its tone falls back from -4 to -20 dBm, where the usual tolerance gives 0.652 us at fast_hot
against 0.678 us in the windup bench at 1e-4.

The windup bench had judged that release against the level over 0.9 to 1 us after the fall, while
the level was still climbing at slow_cold, which gave 0.822 us. Against the level 1.6 us after
the fall the release at slow_cold is 0.955 us.
