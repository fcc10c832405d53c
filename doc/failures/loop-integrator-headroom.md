# Integrator pair saturated by the detector's common mode

With its loads tied straight to vdd, the detector output sat near 1.67 V, while the integrator's mirror node sits one PMOS VSG below vdd (0.75 V at slow_cold). The input pair would then have run with its base-collector junction forward biased by about 0.9 V.

A common 25 kohm rppd from vdd to both detector loads drops the detector's common mode to about 1.19 V at every corner. The differential gain is unchanged. At slow_cold the mirror node sits at 0.73 V, so the pair's base-collector junctions are still forward biased by about 0.5 V (integrator bench operating point and blk_detector, schematic). At -40 C that junction passes well under 1 nA against 0.4 uA of collector current per unit, so the pair is not saturated. Lowering the common mode further would take headroom from the tail sinks, whose drain sits at 0.45 V there.
