# Tail mirrors slowed the start-up

Longer PMOS tail mirrors (100 um by 1 um diodes with x5 outputs) were tried for matching. At slow_cold the large output gates are charged by the small currents of the partly on taps, and the tail sum took 2.6 us to reach its 5% band after the supply ramp.

The PMOS mirrors are back at 0.5 um. The matching was recovered on the NMOS side with a large 1 um diode, now 40 um by 1 um at 100 uA.
