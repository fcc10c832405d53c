# Integrator bench operating point

The bench closes the integrator in unity feedback through ideal sources, with detn following vctrl through a level shift. That loop has a second DC solution in which detn sits above vdd, the detn side of the pair saturates and vctrl rests at the top. The DC sweep of the output range found that solution and reported 1.44 V at the 0.15 V target, and from a zero start Newton passed through such states until the npn self-heating node returned NaN (fast_hot with the earlier design, slow_cold and tt with small changes to it).

The output range is now taken from steps in a transient, and a nodeset starts the operating point near the balanced loop. The bench then converges at every corner.
