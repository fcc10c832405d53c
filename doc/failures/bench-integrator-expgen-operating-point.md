# Integrator bench without an operating point at slow_cold

With the integrator biased from the expgen's ib_int and vctrl loaded by the expgen's own input,
the bench's operating point failed at slow_cold: direct Newton, both kinds of gmin stepping and
source stepping all ran the npn13G2 self-heating nodes to NaN. The same loop converged on an
ideal bias of the same current, and the expgen with the integrator converged with vctrl held by
a source, so only the closed loop through the expgen's input and bias failed. Raising the
iteration counts, KLU, a 10 Mohm shunt on iref and nodesets of the two blocks' external nodes
did not help.

The bench now sets every node of both blocks, the devices' internal nodes included, from those
two converged points at slow_cold. From there Newton converges directly at every corner. A
change to the internal nodes of either cell leaves some of these nodesets on missing nodes, which
ngspice reports and ignores, and the slow_cold point may then fail again.
