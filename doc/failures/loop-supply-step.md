# vctrl that followed the supply

Tracking -12 dBm at 900 MHz in slow mode, a 100 mV supply step in 10 ns moved vctrl by about
80 mV at once, 2.5 to 2.8 dB of output level at every corner, and the slow loop took it back with
about 2 us. The output device was a PMOS from vdd with its gate on the Miller node, which the
Miller capacitor holds against vctrl, so the step changed its VSG and its current until the 2 uA
tail had recharged the capacitor.

The gain device is now an NMOS from vss with x on its gate, and the Miller capacitor runs from
vctrl to x, so both are referred to vss, against which the expgen reads vctrl. The PMOS source
takes its gate from a diode to vdd and keeps its current through a supply step. The agc_slow
bench steps the supply by 100 mV towards the middle of its range after the slow-mode level is
judged, and back 250 ns later. vctrl now moves by 15 to 20 mV, and the output level by 0.99 dB at
tt, 1.29 dB at slow_cold and 0.89 dB at fast_hot (supply_step_db, schematic, nominal), which
still misses our limit of 0.5 dB. How much of the rest comes from the signal path's own supply
sensitivity, rather than from vctrl, has not been measured yet.
