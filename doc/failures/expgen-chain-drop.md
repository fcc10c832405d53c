# Chain drop outran the end sinks

To stiffen the range ends, a dummy node with twice Is and no interpolator device was added beyond tap 1 and beyond tap 5, and the linear steering was allowed to push the peak past the end taps. With the peak near one end, the dome then fell by about 1.2 V to the far end, so the far end sink sat at 0.16 V and lost its current. The chain level rose until the sinks recovered, and the shared emitter went up to 0.68 V.

The dummy nodes are gone. The end taps instead get an extra current that is zero at -40 C and about Is/2 at 85 C (a PTAT source less a constant sink), so the peak is pushed past the end tap only where the wider Gaussian needs it. The level loop also senses both chain ends and keeps the lower one above its floor.
