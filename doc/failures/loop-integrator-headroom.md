# Integrator pair saturated by the detector's common mode

With its loads tied straight to vdd, the detector output sat near 1.67 V, while the integrator's mirror node sits one PMOS VSG below vdd (0.75 V at slow_cold). The input pair would then have run with its base-collector junction forward biased by about 0.9 V.

A common 25 kohm rppd from vdd to both detector loads drops the detector's common mode to about 1.19 V at every corner. The differential gain is unchanged, and the integrator pair keeps a base-collector forward bias below 0.45 V (at slow_cold).
