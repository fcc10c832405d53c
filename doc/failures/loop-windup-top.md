# Windup at the top of vctrl

Nothing limited vctrl at the top, so an input above the setpoint at minimum gain drove the output PMOS fully on and vctrl to about 1.75 V, and x fell towards ground. On release the loop first had to bring x back and vctrl down by half a volt with the small error current of a level below the setpoint. The integrator bench measured 183 ns from the release of that windup to a 50 mV move of vctrl (tt, schematic).

An npn pair now compares vctrl with a reference made of a VBE and a PTAT drop across rppd, flat near 1.3 V, and above it a x12 mirror lifts x, so the loop holds vctrl near 1.3 V with x at its operating point. The same bench step now takes 34 ns at tt with 10 pF, and the windup bench recovers within 1 dB of the setpoint 0.90 us after the fall at tt (10 pF), 0.62 us at fast_hot and 0.71 us at slow_cold (7 pF).
