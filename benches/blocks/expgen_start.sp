expgen block: start-up from a supply ramp

* supply ramp from 0 V to the corner value in 1 us
vdd vdd 0 pwl(0 0 1u {vdd})

* reference current follows the supply, with a finite source impedance
iiref 0 iref pwl(0 0 1u 20u)
riref iref 0 10meg
ciref iref 0 1p

vctrl vctrl 0 dc 0.7

vt1 tail1 0 dc 0.45
vt2 tail2 0 dc 0.45
vt3 tail3 0 dc 0.45
vt4 tail4 0 dc 0.45
vt5 tail5 0 dc 0.45

vbuf ib_buf 0 dc 0.7
vdet ib_det 0 dc 0.7
vint ib_int 0 dc 0.7
vvcm ib_vcm 0 dc 0.7

xdut vctrl iref tail1 tail2 tail3 tail4 tail5 ib_buf ib_det ib_int ib_vcm vdd 0 expgen

.control
save i(vt1) i(vt2) i(vt3) i(vt4) i(vt5) i(vdd)
tran 2n 8u 0 5n uic
let tsum = -(i(vt1) + i(vt2) + i(vt3) + i(vt4) + i(vt5))
meas tran tail_final find tsum at=8u
let outside = abs(tsum - tail_final) gt 0.05*tail_final
* outside is 1 until the sum last enters the 5% band
meas tran settled when outside=0.5 fall=last
let startup_us = max(0, (settled - 1u)*1e6)
let tail_final_ma = tail_final*1e3
echo "startup_us = $&startup_us"
echo "tail_final_ma = $&tail_final_ma"
.endc

.end
