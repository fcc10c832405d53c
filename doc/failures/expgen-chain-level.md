# Chain level pulled down by mirror error

The chain ends are tied to vcm through two 340 kohm resistors, so any difference between the node sources and the end sinks shifts the whole chain. With 1 um NMOS mirrors to the chain ends, channel-length modulation made the sinks about 1 uA larger than the sources. The chain sat 0.12 V low and the interpolator's shared emitter fell to 0.21 V, which is too little for its current sink.

The steering mirrors now use 2 um channels, and the shared emitter sits at 0.26 to 0.30 V over the corners with vctrl at 0.7 V.
