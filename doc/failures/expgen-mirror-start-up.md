# Tail mirrors slowed the start-up

Longer PMOS tail mirrors (100 um by 1 um diodes with x5 outputs) were tried for matching. At slow_cold the large output gates are charged by the small currents of the partly on taps, and the tail sum took 2.6 us to reach its 5% band after the supply ramp.

The PMOS mirrors are back at 0.5 um, which keeps the start-up at 1.7 us at slow_cold. The matching was recovered on the NMOS side with a 20 um by 1 um diode at 50 uA.
