# Larger end currents lifted the chain at fast_hot

To hold the end taps harder at the range ends, the end currents into n1 and n5 were raised from 5 uA PTAT less 3.5 uA constant to 7 uA PTAT less 4.9 uA constant (about 4.9 uA at fast_hot instead of 3.5 uA). In the block sweep at fast_hot the tap 4 to tap 5 ratio at vctrl 1.2 V fell from 1.9 % to 1.3 %, but at vctrl 0.2 V the tap 2 to tap 1 ratio rose from 11 % to 24 %, and the gain of an ideal 6 dB-per-tap array there fell from -0.47 dB to -0.91 dB. With 8 uA PTAT less 5.6 uA constant it fell to -2.3 dB. Raising only the n5 current (MPE5 1.4 times wider) moved every hand-over 20 mV lower, which cost the low end 0.26 dB to gain 0.08 dB at the high end.

At fast_hot the control law sits about 50 mV low (hand-over 1 at 0.375 V), so at vctrl 0.2 V the n1 sink still carries about 0.8 Is and the low end is limited by the steering, not by the end current. The extra end current then only raises the dome: n1 rose from 1.24 V to 1.36 V, ve from 0.57 V to 0.70 V, and the level loop left its range (cm fell from 0.52 V to 0.45 V). The end currents stay at 5 uA PTAT less 3.5 uA constant.
