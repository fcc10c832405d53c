expgen block: tail currents against vctrl, bias outputs, supply current

vdd vdd 0 {vdd}

* reference current with a finite source impedance
iiref 0 iref dc 20u
riref iref 0 10meg
ciref iref 0 1p

vctrl vctrl 0 dc 0.7

* gm pair emitters
vt1 tail1 0 dc 0.45
vt2 tail2 0 dc 0.45
vt3 tail3 0 dc 0.45
vt4 tail4 0 dc 0.45
vt5 tail5 0 dc 0.45

* consumer diodes
vbuf ib_buf 0 dc 0.7
vdet ib_det 0 dc 0.7
vint ib_int 0 dc 0.7
vvcm ib_vcm 0 dc 0.7

xdut vctrl iref tail1 tail2 tail3 tail4 tail5 ib_buf ib_det ib_int ib_vcm vdd 0 expgen

.control
save vctrl i(vctrl) i(vdd) i(vt1) i(vt2) i(vt3) i(vt4) i(vt5) i(vbuf) i(vdet) i(vint) i(vvcm)
save xdut.ve xdut.n1 xdut.n2 xdut.n3 xdut.n4 xdut.n5 xdut.c1 xdut.c2 xdut.c3 xdut.c4 xdut.c5

* operating point at mid-range
op
let ibuf = i(vbuf)
let idet = i(vdet)
let iint = i(vint)
let ivcm = i(vvcm)
let iddcore = -i(vdd) - ibuf - idet - iint - ivcm
let ib_buf_ua = ibuf*1e6
let ib_det_ua = idet*1e6
let ib_int_ua = iint*1e6
let ib_vcm_ua = ivcm*1e6
let idd_core_ma = iddcore*1e3
echo "ib_buf_ua = $&ib_buf_ua"
echo "ib_det_ua = $&ib_det_ua"
echo "ib_int_ua = $&ib_int_ua"
echo "ib_vcm_ua = $&ib_vcm_ua"
echo "idd_core_ma = $&idd_core_ma"

* control sweep
dc vctrl 0.1 1.3 0.005
let t1 = -i(vt1)
let t2 = -i(vt2)
let t3 = -i(vt3)
let t4 = -i(vt4)
let t5 = -i(vt5)
let tsum = t1 + t2 + t3 + t4 + t5
let d1 = t1 - t2
let d2 = t2 - t3
let d3 = t3 - t4
let d4 = t4 - t5
* the last two differences sit at picoamps below 0.3 V, so take their last crossing
meas dc handover1_v when d1=0 cross=1
meas dc handover2_v when d2=0 cross=1
meas dc handover3_v when d3=0 cross=last
meas dc handover4_v when d4=0 cross=last
meas dc tail_sum_a find tsum at=0.7
let end_margin_mv = 1e3*min(handover1_v - 0.2, 1.2 - handover4_v)
let tail_sum_ma = tail_sum_a*1e3
let ivin = -i(vctrl)*1e6
let ivctrl_min_ua = vecmin(ivin)
let ivctrl_max_ua = vecmax(ivin)
echo "handover1_v = $&handover1_v"
echo "handover2_v = $&handover2_v"
echo "handover3_v = $&handover3_v"
echo "handover4_v = $&handover4_v"
echo "end_margin_mv = $&end_margin_mv"
echo "tail_sum_ma = $&tail_sum_ma"
echo "ivctrl_min_ua = $&ivctrl_min_ua"
echo "ivctrl_max_ua = $&ivctrl_max_ua"

* interpolator junctions over the sweep
let vbc1 = vecmax(v(xdut.n1) - v(xdut.c1))
let vbc2 = vecmax(v(xdut.n2) - v(xdut.c2))
let vbc3 = vecmax(v(xdut.n3) - v(xdut.c3))
let vbc4 = vecmax(v(xdut.n4) - v(xdut.c4))
let vbc5 = vecmax(v(xdut.n5) - v(xdut.c5))
let interp_vbc_max_v = max(max(max(vbc1, vbc2), max(vbc3, vbc4)), vbc5)
let vce1 = vecmax(v(xdut.c1) - v(xdut.ve))
let vce2 = vecmax(v(xdut.c2) - v(xdut.ve))
let vce3 = vecmax(v(xdut.c3) - v(xdut.ve))
let vce4 = vecmax(v(xdut.c4) - v(xdut.ve))
let vce5 = vecmax(v(xdut.c5) - v(xdut.ve))
let interp_vce_max_v = max(max(max(vce1, vce2), max(vce3, vce4)), vce5)
let ve_min_v = vecmin(v(xdut.ve))
echo "interp_vbc_max_v = $&interp_vbc_max_v"
echo "interp_vce_max_v = $&interp_vce_max_v"
echo "ve_min_v = $&ve_min_v"

* gain law of an ideal 6 dB-per-tap array
let gain = db(t1 + t2/2 + t3/4 + t4/8 + t5/16)
meas dc gain_top find gain at=0.2
meas dc gain_bottom find gain at=1.2
let middle = (gain_top + gain_bottom)/2
let inside = (gain le middle + 9) and (gain ge middle - 9)
let x = vctrl
let count = mean(inside)*length(inside)
let sx = mean(inside*x)*length(inside)
let sy = mean(inside*gain)*length(inside)
let sxx = mean(inside*x*x)*length(inside)
let sxy = mean(inside*x*gain)*length(inside)
let slope = (count*sxy - sx*sy)/(count*sxx - sx*sx)
let offset = (sy - slope*sx)/count
let law_error_db = vecmax(inside*abs(gain - offset - slope*x))
let law_slope_db_per_v = slope
echo "law_error_db = $&law_error_db"
echo "law_slope_db_per_v = $&law_slope_db_per_v"

* tails at the slow_cold emitter level
alter vt1 dc=0.3
alter vt2 dc=0.3
alter vt3 dc=0.3
alter vt4 dc=0.3
alter vt5 dc=0.3
op
let tail_sum_low_ma = -1e3*(i(vt1) + i(vt2) + i(vt3) + i(vt4) + i(vt5))
echo "tail_sum_low_ma = $&tail_sum_low_ma"

* bias output compliance, 0.4 to 1.0 V at the pin
dc vbuf 0.4 1.0 0.05
let ib_buf_var_pct = 100*(vecmax(i(vbuf)) - vecmin(i(vbuf)))/vecmax(i(vbuf))
echo "ib_buf_var_pct = $&ib_buf_var_pct"
dc vdet 0.4 1.0 0.05
let ib_det_var_pct = 100*(vecmax(i(vdet)) - vecmin(i(vdet)))/vecmax(i(vdet))
echo "ib_det_var_pct = $&ib_det_var_pct"
dc vint 0.4 1.0 0.05
let ib_int_var_pct = 100*(vecmax(i(vint)) - vecmin(i(vint)))/vecmax(i(vint))
echo "ib_int_var_pct = $&ib_int_var_pct"
dc vvcm 0.4 1.0 0.05
let ib_vcm_var_pct = 100*(vecmax(i(vvcm)) - vecmin(i(vvcm)))/vecmax(i(vvcm))
echo "ib_vcm_var_pct = $&ib_vcm_var_pct"

.endc

.end
