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

The row windup_recovery is open. The fix to try is a small keep-alive current in each tap's
mirror, so its gate stays near conduction, weighed against the floor current it adds at minimum
gain.
