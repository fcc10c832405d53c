Output compression at maximum gain
==================================

The output 1 dB compression point at maximum gain is a stretch row of our own
(``output_compression``, at least -8 dBm, the setpoint plus the 2 dB of overshoot that the
settle row allows). The compression bench drives the whole chain at vctrl 0.2 V with one tone at
2.7 GHz and steps its level until the gain has fallen 1 dB below its small-signal value. The
bench takes about 100 CPU-seconds a corner, so it runs outside CI as ``make compression``, which
runs ``signoff sim benches/compression.toml`` on the schematic netlists and leaves its log in
``build/compression.log``.

The figures below are from that run, on the schematic, nominal (no mismatch samples).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - slow_cold
     - fast_hot
   * - Small-signal gain, dB
     - 14.82
     - 14.09
     - 15.25
   * - Output 1 dB compression, dBm
     - -8.16
     - -9.57
     - -7.48
   * - Row output_compression
     - missed
     - missed
     - met

The row is missed at tt and slow_cold. The followers would need about 200 uA more bias
reference for it, which the power budget does not hold at typical.
