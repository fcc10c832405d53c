# Stability step taken before the loop had levelled

The stability bench started from the operating point, where the integrator sits on its rail with
no carrier, raised the tone to -12 dBm at 0.3 us and stepped it by 2 dB at 1.1 us. At slow_cold
the level was still 0.6 dB above the setpoint and falling when the step came, so the loop's own
approach added to the swing that was read as overshoot: 16.0 % against 1.9 % at tt. The slow-mode bench switched fast low at 1 us
on the same unsettled start, and its switch step at slow_cold (0.82 dB) held part of the fast
loop's own settling.

The loop benches now start in manual mode with vctrl held where the loop settles, and the loop
takes over at 20 ns, so both runs are levelled well before their events. At slow_cold the
overshoot is now 6.2 % and the switch step 0.29 dB. Fast_hot, whose loop had levelled in time,
gives 15.7 % and 0.71 dB, against 15.1 % and 0.63 dB before (these figures include the tap
keep-alive of *Slower recovery from the top clamp once the off taps have settled*; without it
they were 6.5 % and 0.30 dB, and 15.6 %).

The slow-mode level at slow_cold now reads 0.21 dB low, against 0.06 dB before. The earlier run
ended while the level was still coming back from its 0.82 dB kick and passing the setpoint,
whereas now it has settled where the slow loop holds it.
