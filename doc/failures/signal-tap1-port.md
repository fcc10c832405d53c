# Tap 1 port joined to the input

Tap 1 of the ladder is the input node, but the attenuator has separate inp and t1p ports. xschem gives a net one name, so a second port on the same net is left unconnected in the netlist and the first pair's bases float.

The input node now reaches the t1p port through a short rsil link (10 um by 0.5 um, about 1.3 ohm). The link carries only the first pair's base current and sits in series with its base resistance, so the ladder's match and steps are unchanged.
