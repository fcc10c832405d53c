# Netlists without kit devices

With PDK=sky130A in the environment, `make build/netlist/CELL.spice` passed that value on to the xschemrc path, because the Makefile only sets PDK when it is unset. xschem then read the other kit's symbol libraries and wrote every sg13g2 device as a comment, and the .subckt check still passed.

Running make with PDK=ihp-sg13g2 gives complete netlists. The Makefile should set PDK unconditionally, or check the netlist for missing devices.
