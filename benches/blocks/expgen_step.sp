expgen block: speed of the vctrl to tail path

vdd vdd 0 {vdd}

iiref 0 iref dc 20u
riref iref 0 10meg
ciref iref 0 1p

* vctrl source with 100 ohm, 20 mV steps of 1 ns edge at 0.5 V and 0.9 V
vsrc vs 0 dc 0.5 ac 1 pwl(0 0.49 1u 0.49 1.001u 0.51 2u 0.51 2.001u 0.89 4u 0.89 4.001u 0.91 5u 0.91)
rsrc vs vctrl 100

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
save i(vt1) i(vt2) i(vt4) i(vt5)

* small-signal bandwidth of tail 2 at 0.5 V and of tail 4 at 0.9 V
op
ac dec 40 10k 1g
let h = abs(i(vt2))
let href = h[0]
meas ac bw_low when h=0.7071*href fall=1
set bw_low = "$&bw_low"
alter vsrc dc=0.9
op
ac dec 40 10k 1g
let h = abs(i(vt4))
let href = h[0]
meas ac bw_high when h=0.7071*href fall=1
let ctrl_bw_mhz = min($bw_low, bw_high)/1e6
let ctrl_bw_low_mhz = $bw_low/1e6
let ctrl_bw_high_mhz = bw_high/1e6
echo "ctrl_bw_mhz = $&ctrl_bw_mhz"
echo "ctrl_bw_low_mhz = $&ctrl_bw_low_mhz"
echo "ctrl_bw_high_mhz = $&ctrl_bw_high_mhz"

* steps, each settled from the previous level for 1 us
tran 0.2n 5u 0 0.5n

* 10-90 % of the change of tails 1 and 2 at 0.5 V and of tails 5 and 4 at 0.9 V,
* the pairs that carry the gain there
let rise = 0
let k = 0
repeat 2
  if k = 0
    let ts = 1u
    let t1 = -i(vt1)
    let t2 = -i(vt2)
  else
    let ts = 4u
    let t1 = -i(vt5)
    let t2 = -i(vt4)
  end
  meas tran a1 find t1 at=$&ts
  meas tran b1 find t1 at=$&ts+0.99u
  meas tran a2 find t2 at=$&ts
  meas tran b2 find t2 at=$&ts+0.99u
  let lo1 = a1 + 0.1*(b1 - a1)
  let hi1 = a1 + 0.9*(b1 - a1)
  let lo2 = a2 + 0.1*(b2 - a2)
  let hi2 = a2 + 0.9*(b2 - a2)
  meas tran p1 when t1=$&lo1 cross=1 from=$&ts
  meas tran q1 when t1=$&hi1 cross=1 from=$&ts
  meas tran p2 when t2=$&lo2 cross=1 from=$&ts
  meas tran q2 when t2=$&hi2 cross=1 from=$&ts
  let rise = max(rise, max(q1 - p1, q2 - p2))
  let k = k + 1
end
let step_rise_ns = rise*1e9
echo "step_rise_ns = $&step_rise_ns"
.endc

.end
