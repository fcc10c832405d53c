# Cold tail floor did not mend the gain sweep

The whole-chain gain bench stopped with 'timestep too small' on the tap 1 gm pair at slow_cold (vctrl 0.78 V, nominal sample) and at ff, -40 C and 1.71 V (vctrl 0.86 to 0.92 V). A larger tail floor that grows when cold was tried: 31 uA from the constant line less 30 uA PTAT, mirrored 1:1 into every tail beside the 1 uA PTAT floor, which gave about 4 uA at ff and -40 C, 8 uA at slow_cold and nothing at 85 C. Both sweeps still stopped at the same points, and in the block sweep the extra floor raised the gain at vctrl 1.2 V by 1.3 dB (ideal array, slow_cold), and the copy of the gain bench described below read gain_min -9.04 dB at slow_cold. A 50 uA floor on tail 1 alone also stopped at vctrl 0.775 V, so the tail current of the pair is not the cause.

The operating point fails in the integrator, not in the pair that the solver names. With agc_en low, the source of the integrator's sink switch (ksrc) has no DC path, because MKE is off and MK and MTH carry only leakage. A 1 Tohm resistor from that node to ground, added in a copy of the gain bench for the diagnosis only, let every point converge at slow_cold and at the ff, -40 C crossing, with the cold floor in place or not. Without the cold floor that copy reads gain_max 12.99 dB, gain_min -10.27 dB and gain_law 0.34 dB at slow_cold (schematic, nominal sample). The cold floor was removed, and the tails keep only a small PTAT floor. The mend belongs in the integrator: ksrc needs a DC path while agc_en is low.
