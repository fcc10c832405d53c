# Tail currents that dipped on a supply step

With the integrator's output stage referred to ground, the agc_slow bench's 100 mV supply step still moved the output level by 1.05 dB at tt, 1.29 dB at slow_cold and 0.89 dB at fast_hot (supply_step_db, schematic, nominal), while vctrl moved by only 15 mV. We measured the signal path apart with the supply block bench, which holds vctrl where the slow loop tracks -12 dBm at 900 MHz and steps the supply as agc_slow does, and with the detector supply bench, which feeds the detector a fixed 900 MHz level whose common mode rides with vdd. The figures below are per 100 mV of supply rise, from plain ngspice runs of those two decks on the schematic netlists, nominal.

| figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| open-loop gain at 900 MHz, settled | +0.35 dB | +0.40 dB | +0.30 dB |
| summed tail current, settled | +0.20 dB | +0.23 dB | +0.17 dB |
| vcm, settled | +95.0 mV | +95.4 mV | +94.9 mV |
| detector bias current, settled | +0.01 dB | +0.01 dB | +0.01 dB |
| worst tail-weighted gain through the step, before | 1.25 dB | 1.63 dB | 0.96 dB |
| worst tail-weighted gain through the step, with 4.9 pF on each tail mirror gate | 1.09 dB | 1.44 dB | 0.85 dB |
| worst tail-weighted gain through the step, with 9.6 pF from vdd to pb as well | 0.66 dB | 0.87 dB | 0.57 dB |
| detector reading, settled | +0.07 dB | -0.05 dB | +0.04 dB |
| detector reading, worst 20 ns average | 4.3 dB | 2.4 dB | 4.7 dB |

The settled gain change splits into about 0.19 dB from the expgen and 0.13 dB from the gm array at tt, when each block alone sees the step, and the buffer adds nothing. The gm array's share is the tail mirrors' drain voltage, which follows vcm. The larger part is a transient in the tails, which we found by holding groups of the expgen's PMOS devices on a constant supply one group at a time. During the 10 ns edge the tap mirrors' output PMOS (500 um wide) couple the step into the NMOS mirror gates through their drain junctions, and the tails dip about 1 dB. For the 200 ns that follow, the PTAT core's pb line lags the supply, because the 64 collectors of the delta-VBE pair load it to ground, so the PTAT line, vr and the chain level move together.

Two capacitors were tried and neither was kept. A 4.9 pF MIM capacitor from each NMOS tail mirror gate to vss cuts the step coupled through the drain junctions, and the tail-weighted figure above suggests about 0.15 dB less supply step with it, but it was never run through agc_slow, and five 57 um squares are a large area for so little, so the expgen keeps its mirrors as they were. A 9.6 pF capacitor from vdd to pb, so that pb followed a step at once, gave 0.57 dB at tt, 0.75 dB at slow_cold and 0.59 dB at fast_hot in agc_slow (signoff sim, schematic, nominal, with the tail mirror capacitors as well). It was taken out again, because at power-up it holds pb, the delta-VBE pair's collector, at vdd until the core starts, so the vce bench's power-up run read 1.64 to 1.84 V at the pair (xexpgen.xq2_1) at the three corners and both supply ends, and the tails' start-up at slow_cold slowed from 0.38 to 1.03 us. The row still misses.

What remains is the settled gain change, the rest of the tail transient, and the detector. Its signal cell takes its outer bases through the coupling capacitors from the buffer outputs, whose common mode moves with vdd, while its middle base sits on a low-impedance bias. A supply step then unbalances the cell for about 300 ns, and the reading falls by up to 4 dB for either direction of the step. At tt and fast_hot the step falls, the gain falls too, and the loop's response to the false reading partly offsets the gain's drop, so mending the detector alone would raise supply_step_db there. It has to be mended together with the settled gain change (a tail mirror whose output does not follow vcm, and PTAT and chain sources referred to the reference line) and with a PTAT core whose pb line follows the supply without lifting the pair's collector at power-up, for example a cascode under the 64 collectors.
