Detector block: level transfer at 1.9 GHz, ripple at 0.9 GHz, averaging pole

* supply and bias
vdd vdd 0 {vdd}
bib vdd ib i = 10u * (temper + 273.15) / 300.15
vset vsetsrc 0 0.1
rset vsetsrc vset 1k

* output stage model: followers of about 16 ohm, converter load 100 ohm and 0.5 pF per side
vcm cm 0 {vdd - 1.0}
bsp spx cm v = 0.5 * (v(a1) * sin(2 * pi * 1.9e9 * time) + v(a2) * sin(2 * pi * 0.9e9 * time))
bsn snx cm v = -0.5 * (v(a1) * sin(2 * pi * 1.9e9 * time) + v(a2) * sin(2 * pi * 0.9e9 * time))
rsp spx sigp 16
rsn snx sign 16
rload sigp sign 100
cloadp sigp 0 0.5p
cloadn sign 0 0.5p

* source amplitude, peak, for pin rms of 1.9 GHz at 0.05, -1 dB, 0.1, +1 dB and 0.2 V rms, then 0.9 GHz at 0.1 V rms
va1 a1 0 pwl(0 0.0933 80n 0.0933 80.1n 0.1664 160n 0.1664 160.1n 0.1867 240n 0.1867
+ 240.1n 0.2095 320n 0.2095 320.1n 0.3734 400n 0.3734 400.1n 0)
va2 a2 0 pwl(0 0 400n 0 400.1n 0.1867)

* integrator inputs
cinp detp 0 30f
cinn detn 0 30f

xdet sigp sign vset detp detn ib vdd 0 detector

.control
save v(sigp) v(sign) v(detp) v(detn) v(xdet.es) v(xdet.er) v(xdet.bm) v(xdet.fm)
tran 10p 480n 0 25p

* level steps
let vdiff = v(sigp) - v(sign)
let ddiff = v(detp) - v(detn)
meas tran r1 rms vdiff from=60n to=80n
meas tran r2 rms vdiff from=140n to=160n
meas tran r3 rms vdiff from=220n to=240n
meas tran r4 rms vdiff from=300n to=320n
meas tran r5 rms vdiff from=380n to=400n
meas tran d1 avg ddiff from=60n to=80n
meas tran d2 avg ddiff from=140n to=160n
meas tran d3 avg ddiff from=220n to=240n
meas tran d4 avg ddiff from=300n to=320n
meas tran d5 avg ddiff from=380n to=400n
meas tran rmax max ddiff from=460n to=480n
meas tran rmin min ddiff from=460n to=480n
meas tran es avg v(xdet.es) from=60n to=80n
meas tran er avg v(xdet.er) from=60n to=80n
meas tran bm avg v(xdet.bm) from=60n to=80n
meas tran fm avg v(xdet.fm) from=60n to=80n
meas tran detcm avg v(detp) from=60n to=80n
meas tran sigcm avg v(sigp) from=60n to=80n

let kd = 1000 * (d4 - d2) / (20 * log10(r4 / r2))
let balance = sqrt(r2^2 + (r4^2 - r2^2) * (0 - d2) / (d4 - d2))
let ripple = 1000 * (rmax - rmin)
echo "kd_mv_per_db = $&kd"
echo "balance_rms_v = $&balance"
let balance_db = 20 * log10(balance / 0.1)
echo "balance_error_db = $&balance_db"
echo "ripple_mv = $&ripple"
let low_mv = 1000 * d1
let high_mv = 1000 * d5
let mid_mv = 1000 * d3
echo "det_low_mv = $&low_mv"
echo "det_setpoint_mv = $&mid_mv"
echo "det_high_mv = $&high_mv"
echo "rms_low_v = $&r1"
echo "rms_high_v = $&r5"
echo "emitter_signal_v = $&es"
echo "emitter_setpoint_v = $&er"
echo "base_signal_v = $&bm"
echo "base_setpoint_v = $&fm"
echo "load_v = $&detcm"
echo "output_cm_v = $&sigcm"

* averaging pole, single-pole equivalent of the step from +1 dB to 0.2 V rms
let d63 = d4 + 0.632 * (d5 - d4)
meas tran t63 when ddiff=d63 rise=1 from=320n
let pole_mhz = 1e-6 / (2 * pi * (t63 - 320.1e-9))
echo "pole_mhz = $&pole_mhz"
.endc

.end
