# Drawn core

`layout/core.tcl` draws the attenuator and the gm_array from the kit's device generators in one Magic run, and `make layout` writes their GDS under build/layout. Magic leaves EXTBlock off rppd, so a KLayout script (`layout/extblock.py`) adds it over every rppd body. The npn13G2 devices are the kit's own PCell (`layout/npn_cells.py`), which Magic reads as it is after `gds readonly true`.

## Attenuator

The two ladder halves are mirror images about one metal1 vcm rail along the centre line, with P above and N below (`doc/layout/attenuator.png`). Next to the rail sits the row of 100 ohm shunts, one column each for taps 1 to 5 and one for the termination, with a shorted dummy shunt at each end. Further out, every 50 ohm series resistor lies across the gap between its two tap columns. Each tap has the same riser from its shunt and the same metal1 plate between its series heads, so taps 2 to 4 carry equal wiring. The plate of tap 5 also spans the termination's column. The row-end series dummies are shorted by metal2 onto tap 1 and tap 5. The rsil link from tap 1 to the t1p port sits beyond the series row, and a substrate tie labelled vss runs along each outer edge.

## gm_array

The five pairs are stacked with tap 1 at the top, and each pair sits either side of the centre line with its emitters joined across it on metal2 (`doc/layout/gm_array.png`). The P devices' collectors go to the outn bus on the left and the N devices' to the outp bus on the right, with the bases running out under the buses to the tap pads. The two loads sit at the top of the buses under the vdd rail. The neutralizing capacitors sit between the loads. Each top plate goes to the bus on its own side, and the bottom plates cross over from the opposite tap 1 base, P on metal4 and N on metal3.

The vcm stage is not drawn yet, so the gm_array is not in the core configuration. `layout/echtap_gm.toml` checks its DRC apart (`signoff run layout/echtap_gm.toml --only drc`).

Note that the pairs are not common-centroid yet. Each side of a pair is one npn13G2 of Nx = 8 (Nx = 3 on tap 5) in the schematic, and one PCell device can't be split. A common-centroid pair needs each side made of repeated units in the schematic, for example two of Nx = 4, while tap 5's Nx = 3 has no even split. The two loads are single rppd devices too, so they are placed side by side rather than interleaved.

## Results

Figures from `signoff run signoff/echtap_core.toml` on commit f306878, simulated on the extracted attenuator.

| check or row | tt | slow_cold | fast_hot |
|---|---|---|---|
| DRC, kit deck | no violation | | |
| LVS | 22 devices and 14 ports match | | |
| core_s11, at most -10 dB | -28.7 dB | -25.1 dB | -25.1 dB |
| tap step at 2.7 GHz, tap 1 to tap 5 | 6.027 to 6.028 dB | 6.027 to 6.030 dB | 6.026 to 6.027 dB |

The attenuator is 1741 um² and carries 109 fF of extracted wiring. The capacitance on each tap node, summed over its neighbours, is the same in both halves:

| node | total | to vss |
|---|---|---|
| inp, inn | 9.6 fF | 6.0 fF |
| t1p, t1n | 3.4 fF | 1.9 fF |
| t2 to t4 | 5.5 fF | 3.4 fF |
| t5p, t5n | 10.2 fF | 7.8 fF |
| vcm | 17.4 fF | 10.9 fF |

Tap 5 carries about twice the wiring of taps 2 to 4, because its plate spans the termination and the row-end dummy hangs on it. The steps above show no measurable effect at 2.7 GHz.

A PNG of a drawn cell comes from `SNAPSHOT_GDS=build/layout/CELL.gds SNAPSHOT_PNG=doc/layout/CELL.png klayout -zz -r layout/snapshot.py`.
