* vctrl preset for a -12 dBm tone at 900 MHz. The level bench's settled vctrl over its samples
* averages 0.786 V at tt (27 C), 0.83 V at slow_cold (-40 C) and 0.74 V at fast_hot (85 C), which
* this line follows within 5 mV.
bvpre vpre 0 v = 0.786 - 0.72m * (temper - 27)
