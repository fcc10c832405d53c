# Loop overshoot with a 7 pF Miller capacitor

To speed the release after a 16 dB fall, the Miller capacitor went from 10 to 7 pF. Together with the steeper detector (rsil loads, 4.4 mV/dB at fast_hot against 3.4 before, and an averaging pole near 11 MHz against 16 MHz), the +2 dB step of the stability bench then overshot by 26 % at fast_hot and 21 % at slow_cold (schematic, nominal), against the 20 % limit, and the settle overshoot at fast_hot rose to 1.75 dB.

The capacitor is back at 10 pF with its zero resistor, which lowers the crossover by the same 30 % that the steeper detector added. Release stays a stretch row.
