# Direct Newton still fails on the expgen

With vcm held by its loop instead of 2.2 kohm, each operating point of the gain sweep still needs gmin stepping, 284 to 678 Newton iterations at tt (343 on average in the flat middle of the sweep), and the gain bench takes about 27 s a run, as before. The expgen alone fails direct Newton from the junction start as well, and already after the first iteration every node is NaN.

Holding one candidate at a time with a stiff source (the start-up node, the PTAT core, the chain level loop, the split, iref) never let direct Newton converge, and nor did holding each group whole. Holding about forty nodes of the expgen at their solution gives 8 iterations, and releasing them one at a time leaves a dozen that must stay held: iref, su, e2, yb, scb, the chain nodes n3 to n5 and the collectors c1, c2, c4 and c5 of the interpolator. The failure is therefore spread over the block. A lone sg13_hv_nmos diode fed by 20 uA already needs 124 direct iterations (a resistor-fed one needs 7), because the kit's PSP model applies no step limiting, so every node that a current sets on a MOS junction starts far off. Turning off the npn13G2 self-heating, moving the tap keep-alive sinks onto the collectors and setting nodesets on the bias nodes did not help either. The gain bench keeps gmin stepping in factors of 2, and now prints the running Newton iteration count after each operating point.
