# Chain level pulled down by mirror error

The chain ends are tied to vcm through two 340 kohm resistors, so any difference between the node sources and the end sinks shifts the whole chain. With 1 um NMOS mirrors to the chain ends, channel-length modulation made the sinks about 1 uA larger than the sources. The chain sat 0.12 V low and the interpolator's shared emitter fell to 0.21 V, which is too little for its current sink.

The steering mirrors were moved to 2 um channels, and later the level loop took over the chain level, so the mirror error no longer sets it. The end-sink mirrors are back at 1 um for speed, and the lowest shared-emitter voltage over the control sweep is 0.32 V at tt and 0.16 V at slow_cold.
