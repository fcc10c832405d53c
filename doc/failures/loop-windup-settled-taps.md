# Slower recovery from the top clamp once the off taps have settled

The first windup bench reached the top clamp from the bottom of vctrl, so taps 1 to 3 had only
just turned off when the tone fell. Their tail nodes were still rising: at fast_hot they sat at
0.97, 0.85 and 0.79 V at the fall, and 2.7 us later at the clamp they had reached 0.99, 0.87 and
0.82 V. In their DC state, which a long stay at minimum gain reaches, they sit at 1.03, 0.91 and
0.86 V, and the tap mirrors' PMOS gates (d1 to d3) are 0.16 V nearer vdd than after a short stay.

The bench now starts in manual mode with vctrl held at 1.15 V, so the taps start from that DC
state, and the loop takes over at 20 ns with the tone at +2 dBm. At tt and slow_cold the
recovery is unchanged (0.80 us). At fast_hot the level comes back, overshoots, and peaks 1.03 dB
above the setpoint about 1 us after the fall, so the recovery takes 1.03 us against 0.81 us from
the short stay, where the peak was 0.70 dB. The likely mechanism is the off taps' later turn-on,
which leaves the loop slewing longer before the gain rises.

Each tap mirror now carries a keep-alive current of about 14 nA PTAT, sunk from the PMOS
diode's gate (d1 to d5) by a long NMOS on the PTAT bias. It replaces the 0.52 uA tail floors, which
sat beside the mirrors, and comes back through the 1:2 and 1:25 mirrors as a floor of 0.75 uA
in each tail (tt). With tap 1 off at vctrl = 1.2 V (tt), d1 now sits 0.30 V below vdd instead
of 0.04 V, and m1 at 0.42 V instead of 0.20 V. The windup bench recovers in 0.81 us at tt and
0.82 us at slow_cold and fast_hot.

The larger floor costs a little at minimum gain, most likely in tap 1, which carries it with
the whole input across it. In the CI run after the change, gain_min at fast_hot rose from -10.4
to -10.3 dB and the IIP3 at minimum gain fell from 14.4 to 13.2 dBm at tt and from 13.4 to
12.4 dBm at slow_cold, against at least -5 dBm.
