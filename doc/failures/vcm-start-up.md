# Input common mode slow to start

The ladder's shunts return to vcm, so the driver's coupling capacitors (100 pF per side in the
benches) charge through the vcm generator when the supply comes up. With 42 uA through 10.1 kohm
that took about 2 us, and the pair emitters, and with them the tail sinks, stayed low until it
was done. The start-up bench read 1.83 us against the 2 us limit at the typical corner, and the
AGC bench at power-up was still 6.6 dB below the setpoint after 1.5 us.

The vcm generator now runs 0.41 mA through 1.1 kohm, which keeps the same PTAT drop and charges
the coupling capacitors in about 0.2 us. Start-up at the typical corner fell to 0.44 us, and
supply power at maximum gain rose from 14.2 to 14.9 mW.
