# Tail transient and PTAT lag on a supply step

The agc_slow bench's 100 mV supply step moved the output level by 1.07 dB at tt, 1.27 dB at slow_cold and 0.94 dB at fast_hot (supply_step_db, schematic, nominal). The supply block bench, which holds vctrl and weights each tail by its tap's ladder loss, read 1.25, 1.63 and 0.96 dB, and the open-loop gain settled 0.35, 0.40 and 0.30 dB per 100 mV of supply rise. We split the tail-weighted figure at tt by putting groups of the expgen's devices on a separate, constant supply in a copy of the supply bench's deck:

| group on a constant supply | tail-weighted excursion at tt |
|---|---|
| none | 1.25 dB |
| tap mirror PMOS (diodes and outputs) | 1.09 dB, and the dip during the 10 ns edge falls from 1.04 to 0.22 dB |
| PTAT core and its output mirrors | 1.02 dB, and the dip 40 to 100 ns after the edge falls from 1.22 to 0.57 dB |
| constant-current line and its mirrors | 1.01 dB |
| every device of the expgen | 0.21 dB, which is left to the gm array's tail voltage, since it follows vcm |

The edge dip has two causes, and the change kept below removes the first. The tap mirrors' output PMOS (500 um, l = 0.5 um) lose about 80 mV of Vds when the supply falls, and their drains pull on the NMOS mirror gates. The tail sinks (l = 1 um) see their drain follow vcm by 95 mV, and their gate-drain capacitance couples the edge into the same gates. The later dip is the PTAT line pb, which its 64 collectors load to ground. It lags the supply by 21 mV and takes about 40 ns to catch up, and every PTAT output mirror carries the error: vr and the chain level with it, the interpolator's sink, and the detector, integrator and vcm biases.

## What was kept

- Each tap mirror's output PMOS has a 100 um PMOS cascode, whose gate comes from a narrow diode (5/2 um) at 10 uA from iref. The output PMOS keep at least 0.27 V of Vds at their 100 uA peak, and they were widened from 500 to 530 um to give back the 5 % of tail current that the lower Vds took.
- The constant-current line runs at 20 uA instead of 10 uA, which doubles its diode's gm, so it lags the edge less (18 uW more).

| figure, schematic, nominal | tt | slow_cold | fast_hot |
|---|---|---|---|
| tail-weighted excursion, supply bench, before | 1.25 dB | 1.63 dB | 0.96 dB |
| tail-weighted excursion, supply bench, after | 1.12 dB | 1.49 dB | 0.83 dB |
| open-loop gain per 100 mV, before | 0.35 dB | 0.40 dB | 0.30 dB |
| open-loop gain per 100 mV, after | 0.29 dB | 0.34 dB | 0.25 dB |
| supply_step_db, agc_slow, before | 1.07 dB | 1.27 dB | 0.94 dB |
| supply_step_db, agc_slow, after | 0.93 dB | not run | not run |

These come from `signoff sim` of the supply block bench and of agc_slow. The row still misses. The PTAT line's lag is now the largest part of what is left in the expgen.

With the detector's supply fix as well, agc_slow gives 0.93 dB at tt, 1.15 dB at slow_cold and 0.73 dB at fast_hot in the clean-clone CI run of 9dc837e (schematic, nominal), so the row still misses.

## The tail sinks at l = 2 um, not kept

The NMOS tail mirrors at l = 2 um and twice the width (diodes 80/2 um, sinks 2000/2 um) weaken both the pull of the tail voltage and the coupling of its edge. With them the supply bench read 0.89, 1.23 and 0.69 dB, the gain settled 0.25, 0.29 and 0.21 dB per 100 mV, and agc_slow read 0.78, 0.91 and 0.71 dB. The four times larger gate area slows the tails' response to vctrl, though: at tt the fast settling time rose from 0.366 to 0.408 us, the overshoot from 0.01 to 0.31 dB, and speed_ratio_transistors fell from 9.00 to 7.87, under its limit of 8 (settle bench, schematic, nominal). The sinks are back at 1000/1 um.

## The PTAT line, not kept

Filtering the PTAT outputs against the lag of pb works on the step but not at power-up, and no filter we tried passed both. These were tried with the l = 2 um tail sinks in place.

- The output mirrors' gates on pbf, which follows pb through 250 kohm (rppd, 490 um) and is held to vdd by 2 pF (MIM, 37 um square). The supply bench read 0.51, 0.69 and 0.46 dB and agc_slow 0.52, 0.57 and 0.54 dB at tt, slow_cold and fast_hot. pbf starts at vdd and discharges through the resistor, so start-up took 1.10 to 1.26 us instead of 0.38 us at most, and the detector's bias came late: its squaring cell (xdetector.xqsp0) read 1.56 V at tt and 1.68 V at slow_cold in the vce bench's power-up at 1.89 V.
- Only the interpolator's sink and vr on pbf, the other biases on pb. The tails now came after the rest of the loop, the gm array's pair 5 read 1.81 V at fast_hot with 1.89 V, and vctrl was still moving at the end of four of the six power-up runs.
- A switch across the 250 kohm for start-up. Gated by the start-up node su (NMOS), it let the start-up pull pbf below its final value and release it there, so start-up took 1.87 to 2.61 us. Gated by nptat (PMOS), it tied the 2 pF to pb while the supply rose, and the delta-VBE pair (xexpgen.xq2_1) read 1.68 V, as with the 9.6 pF capacitor of the earlier attempt.
- The filter on the ground side instead: 250 kohm from nptat to the interpolator sink's gate, 2 pF from that gate to vss, and the su-gated switch across the resistor. A copy of the supply bench's deck read 0.51 dB at tt and 0.70 dB at slow_cold, but start-up took 2.73 us at tt and 2.60 us at fast_hot and had not settled at slow_cold by the end of the record. Without the 2 pF, and still with the switch, the deck read 0.64 and 0.84 dB and start-up took 1.62 to 2.43 us.

What is needed is a PTAT line that follows the supply by itself, so that nothing has to be filtered after it: a core whose diode node does not carry the collectors' capacitance to ground, or more current in the core so that its diode is faster, at the cost of power.
