Integrator: loop gain in unity feedback with vctrl's load, fast mode; gm, slew currents and output range

* supply, bias and mode pins
vdd vdd 0 {vdd}
bib vdd ib i = 10u * (temper + 273.15) / 300.15
vfast fastsrc 0 pwl(0 {vdd} 0.7u {vdd} 0.702u 0)
rfast fastsrc fast 1k
ven ensrc 0 {vdd}
ren ensrc agc_en 1k

* expgen load on vctrl
rl vctrl vl 60k
vl vl 0 0.6
cl vctrl 0 1p

* inputs at the detector's common mode; detn follows vctrl through a level shift
.param vin = 1.19
vinp detp 0 {vin}
vinj fb vctrl dc 0 ac 1
vsh detn mid pwl(0 {vin - 0.6})
vrange mid fb dc 0

xint detp detn vctrl fast agc_en ib vdd 0 integrator

* reference for the Miller capacitance at this corner
vcref cref 0 dc 0 ac 1
xcref cref 0 cap_cmim w=81.6u l=81.6u

.control
save v(vctrl) v(fb) i(vcref)

* loop gain, broken at vctrl
ac dec 40 1k 1g
let loop = -v(vctrl) / v(fb)
let loopmag = mag(loop)
let loopphase = 180 * cph(loop) / pi
meas ac ugf when loopmag=1 fall=1
meas ac phase_ugf find loopphase at=ugf
meas ac gain_100k find loopmag at=100k
let cmiller = mag(i(vcref)) / (2 * pi * frequency)
meas ac cref find cmiller at=100k
let pm = 180 + phase_ugf
let ugf_mhz = ugf / 1e6
let gm_us = 1e6 * gain_100k * 2 * pi * 100e3 * cref
let cm_pf = cref * 1e12
echo "phase_margin_deg = $&pm"
echo "ugf_mhz = $&ugf_mhz"
echo "gm_us = $&gm_us"
echo "miller_pf = $&cm_pf"
set cref = "$&cref"

* slewing: 0.2 V steps in unity feedback, fast up and down, then slow up and down
alter vsh pwl = [ 0 0.69 0.1u 0.69 0.101u 0.49 0.4u 0.49 0.401u 0.69 0.8u 0.69 0.801u 0.49 2.6u 0.49 2.601u 0.69 ]
tran 1n 4.4u 0 2n
meas tran tfu1 when v(vctrl)=0.52 rise=1
meas tran tfu2 when v(vctrl)=0.58 rise=1
meas tran tfd1 when v(vctrl)=0.68 fall=1
meas tran tfd2 when v(vctrl)=0.62 fall=1
meas tran tsu1 when v(vctrl)=0.52 rise=2
meas tran tsu2 when v(vctrl)=0.58 rise=2
meas tran tsd1 when v(vctrl)=0.68 fall=2
meas tran tsd2 when v(vctrl)=0.62 fall=2
let fast_up = 1e6 * $cref * 0.06 / (tfu2 - tfu1)
let fast_down = 1e6 * $cref * 0.06 / (tfd2 - tfd1)
let slow_up = 1e6 * $cref * 0.06 / (tsu2 - tsu1)
let slow_down = 1e6 * $cref * 0.06 / (tsd2 - tsd1)
echo "slew_fast_up_ua = $&fast_up"
echo "slew_fast_down_ua = $&fast_down"
echo "slew_slow_up_ua = $&slow_up"
echo "slew_slow_down_ua = $&slow_down"

* output range in unity feedback, swept out from 0.5 V to targets of 0.15 and 1.3 V
dc vrange 0 0.4 0.05
meas dc vlow find v(vctrl) at=0.35
echo "vctrl_low_v = $&vlow"
dc vrange 0 -0.85 -0.05
meas dc vhigh find v(vctrl) at=-0.8
echo "vctrl_high_v = $&vhigh"
.endc

.end
