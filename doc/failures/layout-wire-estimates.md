# LVS refused the attenuator's wire-load estimates

The first LVS of the drawn attenuator failed before any match, because the schematic netlist still holds the ten cap_cpara wire-load estimates (CT1P to CT5N). These are ideal capacitors, which no layout can contain, and the extracted wiring capacitance takes their place.

`make layout` now writes the attenuator netlist without the cap_cpara lines under build/layout, and the core configuration compares the layout with that netlist. The estimates must still leave the schematic itself once the whole chain is simulated with the extracted attenuator, so that both configurations read the same netlist again.
