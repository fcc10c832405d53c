# Top clamp above 1.4 V at power-up

In the whole-chain power-up of the vce bench (0.1 us ramp, 100 pF coupling, agc_en following
the supply) XQCB reached 1.521 V at fast_hot with 1.89 V, and XQCA 1.416 V at slow_cold with
1.89 V. The clamp's tail was a mirror of ibias, while its reference vref is charged by 2 uA
through the 568 um rppd and comes up about 50 ns later. In that window vctrl was still below a
VBE, so neither device of the pair conducted, the tail pulled the shared emitter ce to 8 mV, and
the two PMOS diodes on the collectors carried no current and sat only about 0.4 V below vdd
(vce bench, fast_hot, 1.89 V, schematic, nominal).

The tail is now an npn13G2 mirror of the reference diode QRF, switched at its emitter by an
NMOS on agc_en, which replaces the gated mirror of ibias. Its current is exactly what QRF
carries, so it only flows as far as the reference has come up, and ce then sits at the PTAT
drop across the rppd instead of at ground. The tail carries the same 2 uA PTAT as before, so
the clamp level is unchanged.

With the doubled output stage of the same change, the vce bench's power-up now gives at most
1.407 V on the integrator (XQCA at fast_hot with 1.89 V), 1.360 V at tt and 1.312 V at
slow_cold with 1.89 V, and 1.199 to 1.261 V with 1.71 V, while the slow ramp stays at or below
1.136 V (vce bench, schematic, nominal). The remaining peak comes before ibias arrives, about
50 ns after the ramp, while nothing in the clamp is biased. The collector diodes then carry only
leakage and sit about 0.4 V below vdd, and ce follows vctrl a small VBE lower. Holding the
collectors lower in that window would take a standing current through MCP, which the x12
mirror would return into x as an offset.
