Integrator: loop gain in unity feedback with vctrl's load, fast mode; gm, slew currents and output range

* One transient runs the slewing steps from ta and the range and windup steps from tb, after a
* step of vctrl to 0.5 V at 0.1 us. Its operating point is then the op analysis's own, with the
* loop balanced at 0.7 V. At ss_hot Newton found no operating point for a transient that began at
* 0.5 V, nor for one that began at 0.7 V after an alter of vfast.
.param ta = 1u tb = 7u

* supply and mode pins; fast mode returns 1 us before tb
vdd vdd 0 {vdd}
vfast fastsrc 0 pwl(0 {vdd} {ta + 0.7u} {vdd} {ta + 0.702u} 0 {tb - 1u} 0 {tb - 0.998u} {vdd}
+ {tb + 4.5u} {vdd} {tb + 4.502u} 0 {tb + 8u} 0 {tb + 8.002u} {vdd})
rfast fastsrc fast 1k
ven ensrc 0 {vdd}
ren ensrc agc_en 1k

* The expgen biases the integrator from ib_int and is vctrl's load. Its other outputs go into
* diodes like the ones they feed, and its tails into the gm pairs' emitter voltage.
iiref vdd iref dc 20u
xexpgen vctrl iref tail1 tail2 tail3 tail4 tail5 ib_buf ib_det ib_int ib_vcm vdd 0 expgen
vtails tailnode 0 dc 0.5
vt1 tailnode tail1 dc 0
vt2 tailnode tail2 dc 0
vt3 tailnode tail3 dc 0
vt4 tailnode tail4 dc 0
vt5 tailnode tail5 dc 0
xbufdiode ib_buf ib_buf 0 0 sg13_hv_nmos w=2.2u l=0.5u ng=1 m=8 as=1.056p ad=1.056p ps=5.36u pd=5.36u
xdetdiode ib_det ib_det 0 0 sg13_hv_nmos w=80u l=8u ng=1 m=1 as=38.4p ad=38.4p ps=160.96u pd=160.96u
xvcmdiode ib_vcm ib_vcm 0 0 sg13_hv_nmos w=10u l=1u ng=1 m=1 as=4.8p ad=4.8p ps=20.96u pd=20.96u

* inputs at the detector's common mode; detn follows vctrl through a level shift, so the loop
* balances at vctrl = 0.7 V, mid-range
.param vin = 1.19
vinp detp 0 {vin}
vinj fb vctrl dc 0 ac 1
vsh detn mid pwl(0 {vin - 0.7} 0.1u {vin - 0.7} 0.101u 0.69
+ {ta + 0.1u} 0.69 {ta + 0.101u} 0.49 {ta + 0.4u} 0.49 {ta + 0.401u} 0.69 {ta + 0.8u} 0.69 {ta + 0.801u} 0.49
+ {ta + 2.6u} 0.49 {ta + 2.601u} 0.69
+ {tb + 0.1u} 0.69 {tb + 0.101u} 1.04 {tb + 1u} 1.04 {tb + 1.001u} 1.19 {tb + 3u} 1.19 {tb + 3.001u} 0.94
+ {tb + 4u} 0.94 {tb + 4.001u} 1.19 {tb + 6u} 1.19 {tb + 6.001u} 0.94 {tb + 8u} 0.94 {tb + 8.001u} -0.11
+ {tb + 9u} -0.11 {tb + 9.001u} -0.6 {tb + 11u} -0.6 {tb + 11.001u} 0.09)
vrange mid fb dc 0

xint detp detn vctrl fast agc_en ib_int vdd 0 integrator

.include benches/integrator_nodeset.inc

* reference for the Miller capacitance at this corner
vcref cref 0 dc 0 ac 1
xcref cref 0 cap_cmim w=81.6u l=81.6u

.control
save v(vctrl) v(fb) i(vcref) @n.xint.xmc.nsg13_hv_nmos[ids]

* clamp current out of x at the operating point
op
let leak = 1e9 * @n.xint.xmc.nsg13_hv_nmos[ids]
echo "clamp_leak_na = $&leak"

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

tran 1n 19u 0 2n

* slewing from ta = 1 us: 0.2 V steps in unity feedback, fast up and down, then slow up and down
* slopes between 0.55 and 0.65 V, clear of the kick that the input step couples into vctrl
meas tran tfu1 when v(vctrl)=0.55 rise=1 from=1.1u
meas tran tfu2 when v(vctrl)=0.65 rise=1 from=1.1u
meas tran tfd1 when v(vctrl)=0.65 fall=1 from=1.4u
meas tran tfd2 when v(vctrl)=0.55 fall=1 from=1.4u
meas tran tsu1 when v(vctrl)=0.55 rise=1 from=1.8u
meas tran tsu2 when v(vctrl)=0.65 rise=1 from=1.8u
meas tran tsd1 when v(vctrl)=0.65 fall=1 from=3.6u
meas tran tsd2 when v(vctrl)=0.55 fall=1 from=3.6u
let fast_up = 1e6 * $cref * 0.1 / (tfu2 - tfu1)
let fast_down = 1e6 * $cref * 0.1 / (tfd2 - tfd1)
let slow_up = 1e6 * $cref * 0.1 / (tsu2 - tsu1)
let slow_down = 1e6 * $cref * 0.1 / (tsd2 - tsd1)
echo "slew_fast_up_ua = $&fast_up"
echo "slew_fast_down_ua = $&fast_down"
echo "slew_slow_up_ua = $&slow_up"
echo "slew_slow_down_ua = $&slow_down"

* from tb = 7 us: windup at the floor, fast then slow, output range, then windup at the top
* Windup holds detn about 50 mV from detp with vctrl at the floor or the top clamp, and the release sets a target inside the
* range, 0.25 V after the floor, which sits up to 0.11 V at fast_hot.
* The level shift lifts detn with vctrl, so the floor cases come before the top ones to keep the pair out of saturation.
meas tran vlow find v(vctrl) at=7.99u
meas tran vhigh find v(vctrl) at=15.99u
echo "vctrl_low_v = $&vlow"
echo "vctrl_high_v = $&vhigh"

meas tran vfloor find v(vctrl) at=9.999u
meas tran vfloor_slow find v(vctrl) at=12.999u
meas tran vceiling find v(vctrl) at=17.999u
let vrise = vfloor + 0.05
let vrise_slow = vfloor_slow + 0.05
let vfall = vceiling - 0.05
meas tran trise when v(vctrl)=vrise rise=1 from=10u
meas tran trise_slow when v(vctrl)=vrise_slow rise=1 from=13u
meas tran tfall when v(vctrl)=vfall fall=1 from=18u
let recovery = 1e9 * (trise - 10.001u)
let recovery_slow = 1e9 * (trise_slow - 13.001u)
let recovery_top = 1e9 * (tfall - 18u)
echo "windup_recovery_ns = $&recovery"
echo "windup_recovery_slow_ns = $&recovery_slow"
echo "windup_recovery_top_ns = $&recovery_top"
.endc

.end
