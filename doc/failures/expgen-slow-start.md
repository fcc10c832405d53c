# Start-up and control path were slow

After the supply ramp the tail sum took 1.7 us at slow_cold to reach its 5% band. Three delays added up. The core's kick device pushed current into the diode-connected Q1, so it only turned on once su was a VBE plus a threshold above ground, which at -40 C came at the end of the ramp. The 1 pF end caps of the chain were then charged by a few microamps. Last, each tap's PMOS diode and output gate (600 um by 0.5 um) had to be pulled down from vdd by that tap's own share of a 10 uA interpolator current, so the weak taps turned on one after another, the last about 0.8 us late. The same small currents put the first pole of the vctrl-to-tail path near 3 MHz.

The kick device now pulls pb straight to ground, which needs only one threshold on su. The end caps are 0.34 pF. The interpolator runs at 50 uA with PMOS mirrors of 1:2 and NMOS mirrors of 1:25 (40 um by 1 um diodes at 100 uA), so every mirror node has five times the current and less gate area per microamp. The end-sink mirrors (MNXA, MNXB, MNOA, MNOB) went from 2 um to 1 um channels, which cuts the load on the follower nodes ya and yb by four and roughly doubles the control bandwidth. The block now starts in 0.12 us at slow_cold, and the control bandwidth is 8 to 10 MHz over the corners.

With the steeper mirrors an off tap carries only picoamps, and at -40 C the whole-chain gain bench then stopped with 'timestep too small' on an unbiased gm-array transistor. Every tail now has a 1 uA PTAT floor from the nptat line, which costs under 0.1 dB of minimum gain.
