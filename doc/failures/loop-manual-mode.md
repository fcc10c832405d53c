# Manual mode that still drove vctrl

In the first integrator, agc_en low only turned off the 40 uA sink and pulled the Miller node x towards vdd through a long PMOS. The input pair kept its tail, so with the level above the setpoint it pulled x down against that PMOS and the output PMOS sourced into vctrl against the user's driver. When agc_en rose, the sink pulled x and vctrl down together, and vctrl released at 0.90 V fell to 0.07 V in 30 ns (Design review of the architecture, Review of the first circuit, V6).

In manual mode the pair's tail is now opened by a series switch, the output PMOS loses its source supply through a switch of its own, and x is tied to a park node, where one MO unit carries a quarter of the sink current. x therefore sits where the output stage balances the sink, and the Miller capacitor holds vctrl minus that voltage while the user moves vctrl. The handover bench gives 10.3 mV of manual drift at tt (schematic, 10 pF), which is the expgen's input current through the bench's 10 kohm driver, and 0.006 dB of excursion over both hand-overs. At fast_hot (7 pF) the drift is 11.9 mV but the excursion is 1.6 dB, so that corner still misses. The hand-over itself is smooth there, since vctrl starts to rise at once, but the loop's attack from 6 dB above the setpoint overshoots to 1.6 dB below it, which the smaller Miller capacitor leaves less damped at 85 C.
