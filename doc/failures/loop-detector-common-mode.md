# Loop ringing from a detector output common mode that followed the level

To keep the middle devices' collector swing away from fm, their collectors were once moved to dtop. Each output then carried only its own cell's outer current, so detn moved with the level while detp stayed still. The integrator's pair saw a common-mode step of 60 mV on every level change, its tail node charged through the mirror pole, and the balance loop rang for 300 ns and had not settled by 900 ns.

The middle collectors are back on the opposite outputs, which keeps the sum of the two load currents equal to the two tails at every level. The coupling into fm is cancelled by neutralizing capacitors instead.
